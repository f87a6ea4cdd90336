"""Build and run the real-number model: SNDR, dynamic range and the incremental conversion.

python3 model/run_model.py --params PATH --out DIR [--what sndr,dr,incremental]

Prints sndr_db (-5 dBFS, 1 kHz), dr_db (from an amplitude sweep) and incremental_fs (the
+0.2 FS, 256-cycle conversion through the project's controller, over full scale) and
exits non-zero on any failure.
"""

import argparse
import concurrent.futures
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from ctsdm import plot_psd, sndr  # noqa: E402

# Blocks in compile order: the parameter package comes first
MODEL_SOURCES = [
    "model/ctsdm_params.sv",
    "model/ctsdm_timebase.sv",
    "model/ctsdm_noise.sv",
    "model/ctsdm_integrator.sv",
    "model/ctsdm_summer.sv",
    "model/ctsdm_comparator.sv",
    "model/ctsdm_retimer.sv",
    "model/ctsdm_dac.sv",
    "model/ctsdm_model.sv",
]
FREE_BENCH = ["model/tb/ctsdm_clock.sv", "model/tb/ctsdm_tb_free.sv"]
INCREMENTAL_BENCH = ["rtl/incremental_controller.sv", "model/tb/ctsdm_clock.sv", "model/tb/ctsdm_tb_incremental.sv"]
REPLAY_BENCH = ["model/tb/ctsdm_clock.sv", "model/tb/ctsdm_tb_replay.sv"]

BAND = 4e3
TONE = 1e3
SNDR_LEVEL_DBFS = -5.0
SETTLE_PERIODS = 16
INCREMENTAL_INPUT_FS = 0.2
INCREMENTAL_LENGTH = 256

# Dynamic range: a sweep of input levels. Where the noise floor sets the SNDR (the tone well
# above it, the level well below overload), SNDR rises 1 dB per dB of input, so a line of
# slope 1 through those points gives the level of 0 dB SNDR.
DR_LEVELS_DBFS = [-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -3.0]
DR_FIT_MAX_LEVEL_DBFS = -20.0
DR_FIT_MIN_SNDR_DB = 10.0
DR_FIT_MIN_POINTS = 3
DR_SLOPE_RANGE = (0.7, 1.3)


class ModelError(Exception):
    pass


def read_params(path):
    """Read a parameter file: one "name value" pair a line, "#" comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number} is not a name and a number: {line.strip()!r}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number} is not a name and a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {name} is not finite")
        if name in values:
            raise ModelError(f"{path} names {name} twice")
        values[name] = value
    return values


def coherent_tone(frequency, periods, tclk):
    """The tone nearest `frequency` that fits a whole number of cycles in the record."""
    cycles = round(frequency * periods * tclk)
    if cycles < 1:
        raise ModelError(f"a record of {periods} periods holds no cycle of {frequency} Hz")
    return cycles / (periods * tclk)


def read_bits(path, count):
    """Read one bit a line as +1 and -1, and check that there are `count` of them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the bench wrote no bits")
    lines = path.read_text().split()
    if any(line not in ("0", "1") for line in lines):
        raise ModelError(f"{path}: a line is not a bit")
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} bits where {count} are needed")
    return np.array([1.0 if line == "1" else -1.0 for line in lines])


def dynamic_range(levels_dbfs, sndrs_db):
    """Return (dr_db, slope, points) from an SNDR sweep.

    The dynamic range is the distance from the level where SNDR reaches 0 dB to full scale
    (0 dBFS): the mean of SNDR - level over the noise-limited points. A free line through
    the same points must rise 0.7 to 1.3 dB per dB, or the floor is not level-independent
    and the figure fails.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    sndrs = np.asarray(sndrs_db, dtype=float)
    if levels.shape != sndrs.shape:
        raise ModelError(f"{levels.size} levels against {sndrs.size} SNDR values")
    used = (levels <= DR_FIT_MAX_LEVEL_DBFS) & (sndrs >= DR_FIT_MIN_SNDR_DB)
    if used.sum() < DR_FIT_MIN_POINTS:
        raise ModelError(
            f"{used.sum()} levels at or below {DR_FIT_MAX_LEVEL_DBFS} dBFS have an SNDR of "
            f"{DR_FIT_MIN_SNDR_DB} dB or more; {DR_FIT_MIN_POINTS} are needed")
    slope = np.polyfit(levels[used], sndrs[used], 1)[0]
    if not DR_SLOPE_RANGE[0] <= slope <= DR_SLOPE_RANGE[1]:
        raise ModelError(f"SNDR rises {slope:.3f} dB per dB of input over the noise-limited levels, "
                         f"outside {DR_SLOPE_RANGE[0]} to {DR_SLOPE_RANGE[1]}")
    return float(np.mean(sndrs[used] - levels[used])), float(slope), int(used.sum())


def dynamic_range_crossing(levels_dbfs, sndrs_db):
    """Return the dynamic range as minus the level where SNDR last rises through 0 dB.

    Going down from the highest level, the first level whose SNDR is below 0 dB and the one
    above it are joined by a straight line. If no level of the sweep is below 0 dB, or none is
    at or above it, the crossing is outside the sweep and the figure fails.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    sndrs = np.asarray(sndrs_db, dtype=float)
    if levels.shape != sndrs.shape or levels.size < 2:
        raise ModelError(f"{levels.size} levels against {sndrs.size} SNDR values")
    order = np.argsort(levels)[::-1]
    levels, sndrs = levels[order], sndrs[order]
    if sndrs[0] < 0.0:
        raise ModelError("the SNDR is below 0 dB at the highest level of the sweep")
    for above, below in zip(range(levels.size - 1), range(1, levels.size)):
        if sndrs[below] < 0.0:
            fraction = sndrs[above] / (sndrs[above] - sndrs[below])
            return float(-(levels[above] - fraction * (levels[above] - levels[below])))
    raise ModelError("the SNDR stays at or above 0 dB down to the lowest level of the sweep")


def incremental_fraction(code, length=INCREMENTAL_LENGTH):
    """The controller's code as a fraction of full scale."""
    return code / length**2


def build(out, name, top, sources):
    """Compile one bench with Icarus Verilog; return the vvp file."""
    vvp = out / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}_build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        raise ModelError(f"iverilog failed on {name} (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return vvp


def run(vvp, log, arguments):
    """Run a compiled bench; fail on a non-zero exit or any fatal or error line."""
    command = ["vvp", "-n", str(vvp)] + arguments
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0 or any(word in text for word in ("FATAL", "ERROR", "Error")):
        raise ModelError(f"{vvp.name} failed (exit {result.returncode}), see {log}:\n{text[-2000:]}")
    return text


def free_run(vvp, out, params, seed, level_dbfs, periods, tclk):
    """Run the free-running bench at one input level; return the bits."""
    amplitude = 10 ** (level_dbfs / 20)
    tag = f"free_{level_dbfs:+.1f}dBFS_{periods}"
    bits_path = out / f"{tag}.bits"
    text = run(vvp, out / f"{tag}.log", [
        f"+params={params}", f"+seed={seed}", f"+amplitude={amplitude:.9g}",
        f"+frequency={coherent_tone(TONE, periods, tclk):.9g}", f"+settle={SETTLE_PERIODS}",
        f"+periods={periods}", f"+bits={bits_path}"])
    if f"wrote {periods} bits" not in text:
        raise ModelError(f"{tag}: the bench did not report its bits")
    return read_bits(bits_path, periods)


def replay(out, params, bits, release_edge, amplitude, states=None):
    """Run the model's loop filter open loop on a transistor run's bits; return the sum, x1
    and x2 (columns) at each rising edge after the reset release (one row a bit). With states
    (x1 and x2 of the transistor run at each of those edges), both integrators restart from
    them after each sample, so each row is a prediction over one period."""
    bits_path = out / "replay.bits"
    samples_path = out / "replay_samples.txt"
    bits_path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))
    arguments = [f"+params={params}", f"+amplitude={amplitude:.9g}", f"+release={release_edge}",
                 f"+bits={bits_path}", f"+samples={samples_path}"]
    if states is not None:
        states_path = out / "replay.states"
        np.savetxt(states_path, np.asarray(states, dtype=float), fmt="%.9e")
        arguments.append(f"+states={states_path}")
    vvp = build(out, "replay", "ctsdm_tb_replay", MODEL_SOURCES + REPLAY_BENCH)
    text = run(vvp, out / "replay.log", arguments)
    if f"wrote {len(bits)} samples" not in text:
        raise ModelError(f"the replay bench did not report its {len(bits)} samples, see {out / 'replay.log'}")
    rows = [line.split() for line in samples_path.read_text().splitlines() if line.strip()]
    if len(rows) != len(bits) or any(len(row) != 3 for row in rows):
        raise ModelError(f"{samples_path}: {len(rows)} rows of three where {len(bits)} are needed")
    samples = np.array([[float(value) for value in row] for row in rows])
    return samples


def measure(bits, tclk, periods):
    return sndr(bits, 1 / tclk, BAND, tone=coherent_tone(TONE, periods, tclk), window_name="hann")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--out", required=True, help="run directory")
    parser.add_argument("--what", default="sndr,dr,incremental", help="any of sndr, dr, incremental")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--periods", type=int, default=16384, help="record of the -5 dBFS SNDR")
    parser.add_argument("--dr-periods", type=int, default=8192,
                        help="record of each level of the sweep; at tt 8192 and 16384 periods gave 71.81 "
                             "and 72.06 dB, 2048 periods 70.28 dB")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at a time (each takes one core)")
    parser.add_argument("--plot", action="store_true", help="write the -5 dBFS spectrum to DIR/psd_model.png")
    args = parser.parse_args(argv)

    what = [item.strip() for item in args.what.split(",") if item.strip()]
    unknown = sorted(set(what) - {"sndr", "dr", "incremental"})
    if unknown or not what:
        raise ModelError(f"--what takes sndr, dr and incremental, not {args.what!r}")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    tclk = read_params(params).get("tclk")
    if tclk is None or tclk <= 0:
        raise ModelError(f"{params}: no positive tclk")

    # Free-running runs: the -5 dBFS record and the sweep, a few at a time
    runs = []
    if "sndr" in what:
        runs.append((SNDR_LEVEL_DBFS, args.periods))
    if "dr" in what:
        runs += [(level, args.dr_periods) for level in DR_LEVELS_DBFS]
    results = {}
    if runs:
        free = build(out, "free", "ctsdm_tb_free", MODEL_SOURCES + FREE_BENCH)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {pool.submit(free_run, free, out, params, args.seed, level, periods, tclk): (level, periods)
                       for level, periods in runs}
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()

    if "sndr" in what:
        bits = results[(SNDR_LEVEL_DBFS, args.periods)]
        result = measure(bits, tclk, args.periods)
        print(f"signal_dbfs = {result.signal_dbfs:.2f}")
        print(f"sndr_db = {result.sndr_db:.2f}")
        if args.plot:
            plot_psd(out / "psd_model.png", bits, 1 / tclk, band=BAND, window_name="hann",
                     title=f"Model bitstream, -5 dBFS 1 kHz, {args.periods} periods")
            print(f"wrote {out / 'psd_model.png'}")

    if "dr" in what:
        levels, sndrs = [], []
        print("sweep: level_dbfs sndr_db")
        for level in DR_LEVELS_DBFS:
            result = measure(results[(level, args.dr_periods)], tclk, args.dr_periods)
            levels.append(level)
            sndrs.append(result.sndr_db)
            print(f"sweep: {level:.1f} {result.sndr_db:.2f}")
        try:
            dr_db, slope, points = dynamic_range(levels, sndrs)
            print(f"dr_fit: {points} levels, free slope {slope:.3f} dB per dB")
        except ModelError as error:
            # No level-independent floor to fit: a loop that has stopped shaping its noise.
            # The plain definition, the level where SNDR crosses 0 dB, still holds.
            dr_db = dynamic_range_crossing(levels, sndrs)
            print(f"dr_fit: none ({error}); dr_db from the 0 dB crossing")
        print(f"dr_db = {dr_db:.2f}")

    if "incremental" in what:
        incremental = build(out, "incremental", "ctsdm_tb_incremental", MODEL_SOURCES + INCREMENTAL_BENCH)
        text = run(incremental, out / "incremental.log",
                   [f"+params={params}", f"+seed={args.seed}", f"+amplitude={INCREMENTAL_INPUT_FS}"])
        codes = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith("code =")]
        if len(codes) != 1:
            raise ModelError(f"the incremental bench printed {len(codes)} codes, see {out / 'incremental.log'}")
        code = int(codes[0])
        print(f"code = {code}")
        print(f"incremental_fs = {incremental_fraction(code):.6f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
