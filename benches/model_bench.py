"""Model bench: block parameters, model figures and agreement."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "model"))

from ctsdm import (DECISION_WINDOW, crossings, incremental_code, latch_changes, ota_transfer,  # noqa: E402
                   read_wrdata, sample_bits)
from run_model import INCREMENTAL_INPUT_FS, ModelError, replay  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"

# Parameter file read by the model (the parameter-file contract between the characterisation
# and the model): every name below is required, in SI units
PARAMETERS = [
    "tclk", "duty", "fs_peak",
    "r1", "rdac", "c1", "r2", "c2",
    "a1", "p1", "vmax1", "k3_1", "vos1",
    "a2", "p2", "vmax2", "k3_2", "vos2",
    "d1", "d2", "d0", "step_half", "tau_sum",
    "cmp_offset", "cmp_delay", "dac_delay", "vdac",
    "noise_in_rms",
]

# Bench constants, as in the bench fixture
PERIOD = 1.953125e-6
DUTY = 0.5
FS_PEAK = 0.3335
CONSTANTS = {"tclk": PERIOD, "duty": DUTY, "fs_peak": FS_PEAK}

# Incremental conversion; pd falls at 10 us in its deck
LENGTH = 256
PD_RELEASE = 10e-6

# The clock ramp starts 2.5 ns before its mid-swing crossing, and the strobe kicks the sum at once
KICK_LEAD = 3e-9

# Band of the input-referred noise
NOISE_LOW = 1.0
NOISE_HIGH = 4e3
BOLTZMANN = 1.380649e-23

# Settings of every ngspice run, as signoff gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|.*\bfailed\b|.*\bnot found\b|.*timestep too small|.*singular matrix)", re.I)


class BenchError(Exception):
    pass


def write_deck(name, run, parameters=None):
    """Write a template as a runnable deck: the corner's header and netlist, then the template."""
    lines = (TEMPLATES / f"{name}.sp").read_text().splitlines()
    title, body = lines[0], lines[1:]
    deck = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for key, value in (parameters or {}).items():
        deck.append(f".param {key} = {value:.9g}")
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {ROOT / words[1]}"
        deck.append(line.replace("$ROOT", str(ROOT)))
    path = run / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(name, run, parameters=None, wanted=()):
    """Run one deck in ngspice and return the figures that it echoes."""
    deck = write_deck(name, run, parameters)
    log = run / f"{name}.log"
    print(f"simulating {name}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace").splitlines()
    problems = [line.strip() for line in text if FAILURE.match(line)]
    if status != 0 or problems:
        detail = problems[0] if problems else f"exit status {status}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {log}")
    figures = {}
    for line in text:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)} in {log}")
    bad = [key for key in wanted if not math.isfinite(figures[key])]
    if bad:
        raise BenchError(f"{name}: {', '.join(bad)} not finite in {log}")
    return figures


def read_transfer(run, names):
    """Join the DC sweeps that a deck wrote into one transfer a column."""
    tables = [read_wrdata(run / name) for name in names]
    vin = np.concatenate([table.time for table in tables])
    return vin, [np.concatenate([table.column(index) for table in tables]) for index in range(tables[0].values.shape[1])]


def noise_rms(path, low, high):
    """Integrate an input-referred density (V/rtHz) from low to high Hz."""
    table = read_wrdata(path)
    frequency, density = table.time, table.column(0)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 10 or frequency[band][0] > low * 1.01 or frequency[band][-1] < high * 0.99:
        raise BenchError(f"{path}: the density does not cover {low} to {high} Hz")
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


def characterise(run):
    """Measure every parameter of the model at the corner."""
    params = dict(CONSTANTS)
    notes = {}

    # Measure the passives and the summer
    passives = simulate("passives", run, wanted=("r1", "rdac", "c1", "r2", "c2", "d1", "d2", "d0",
                                                   "rf1", "rf2", "r0", "rx", "tau_sum"))
    for key in ("r1", "rdac", "c1", "r2", "c2", "d1", "d2", "d0", "tau_sum"):
        params[key] = passives[key]

    # Measure both OTAs, loaded as in the loop
    ota = simulate("ota", run, wanted=("a1", "p1", "a2", "p2", "ugf1", "ugf2", "cm1_mv", "cm2_mv"))
    vin, (out1, out2) = read_transfer(run, ["transfer_low.txt", "transfer_mid.txt", "transfer_high.txt"])
    for stage, out in ((1, out1), (2, out2)):
        gain = ota[f"a{stage}"]
        transfer = ota_transfer(vin, out, gain)
        params[f"a{stage}"] = gain
        params[f"p{stage}"] = ota[f"p{stage}"]
        params[f"vmax{stage}"] = transfer.limit
        params[f"k3_{stage}"] = transfer.cubic
        params[f"vos{stage}"] = transfer.offset
        notes[f"ugf{stage}"] = ota[f"ugf{stage}"]
        notes[f"cm{stage}_mv"] = ota[f"cm{stage}_mv"]

    # Measure the direct-path step and the DAC
    step = simulate("summer_step", run, wanted=("step_half", "dac_delay", "vdac"))
    for key in ("step_half", "dac_delay", "vdac"):
        params[key] = step[key]

    # Find the comparator's offset and its decision time
    comparator = simulate("comparator", run, wanted=("cmp_offset", "cmp_memory", "servo_spread", "delay_pos", "delay_neg"))
    if comparator["servo_spread"] > 20e-6:
        raise BenchError(f"comparator: an offset search still moved {comparator['servo_spread'] * 1e6:.1f} uV in its last tests")
    params["cmp_offset"] = comparator["cmp_offset"]
    params["cmp_delay"] = max(comparator["delay_pos"], comparator["delay_neg"])
    notes["cmp_memory"] = comparator["cmp_memory"]

    # Check that the kit's poly resistors make thermal noise in ngspice
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    resistors = simulate("resistor_noise", run, wanted=("r_high", "r_xhigh", "vn_high", "vn_xhigh"))
    for kind in ("high", "xhigh"):
        notes[f"{kind}_po_noise_ratio"] = resistors[f"vn_{kind}"] ** 2 / (4 * BOLTZMANN * kelvin * resistors[f"r_{kind}"])
    if not 0.9 < notes["high_po_noise_ratio"] < 1.1:
        raise BenchError(f"res_high_po makes {notes['high_po_noise_ratio']:.3g} of 4kTR in ngspice, and R1, Rdac and R2 rely on it")
    if notes["xhigh_po_noise_ratio"] < 0.1:
        xhigh_noise = 1
    elif 0.9 < notes["xhigh_po_noise_ratio"] < 1.1:
        xhigh_noise = 0
    else:
        raise BenchError(f"res_xhigh_po makes {notes['xhigh_po_noise_ratio']:.3g} of 4kTR in ngspice")

    # Integrate the input-referred noise in band, with 4kT/R added where res_xhigh_po is silent
    noise_values = {key: passives[key] for key in ("rf1", "rf2", "r0", "rx")}
    noise_values["xhigh_noise"] = xhigh_noise
    notes["xhigh_noise_added"] = xhigh_noise
    noise = simulate("noise", run, noise_values, wanted=("x1_mv", "x2_mv"))
    for key in ("x1_mv", "x2_mv"):
        if abs(noise[key]) > 50:
            raise BenchError(f"noise: the open loop's operating point is off balance, {key} = {noise[key]:.1f}")
    params["noise_in_rms"] = noise_rms(run / "noise_density.txt", NOISE_LOW, NOISE_HIGH)
    return params, notes


def write_params(path, params, corner, xhigh_noise_added):
    """Write the parameter file, every name of the contract in its order."""
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# Model parameters at {corner}, from block simulations through signoff's netlist",
             "# Voltages are differential. vos is the OTA input at which its loaded output is zero; d1, d2",
             "# and d0 are the sum node's shares of x1, x2 and the DAC level; the comparator decides 1",
             "# when sump - sumn is above cmp_offset, the middle of its thresholds after a 1 and after a 0;",
             "# cmp_delay is from the clock pin at 100 uV.",
             f"# noise_in_rms is from .noise, {NOISE_LOW:g} Hz to {NOISE_HIGH:g} Hz"
             + (", with 4kT/R added for the summer's res_xhigh_po, silent in ngspice." if xhigh_noise_added else ".")]
    lines += [f"{key} {params[key]:.9g}" for key in PARAMETERS]
    if "dac1_lag" in params:
        lines += ["# dac1_lag is fitted to the transistor conversion's periods (model bench)",
                  f"dac1_lag {params['dac1_lag']:.9g}"]
    path.write_text("\n".join(lines) + "\n")


def run_model(run, params_path):
    """Run the model at these parameters and return its figures."""
    out = run / "model_run"
    log = run / "model_run.log"
    print("running the model", flush=True)
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(params_path), "--out", str(out)]
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=run, stdout=output, stderr=subprocess.STDOUT).returncode
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if status != 0:
        raise BenchError(f"the model run failed (exit status {status}); see {log}")
    missing = [key for key in ("sndr_db", "dr_db", "incremental_fs") if key not in figures]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}; see {log}")
    return figures


def transistor_conversion(run, vdd):
    """Run the +0.2 FS conversion on transistors. Return its result over full scale, the latch
    changes outside the decision windows, and for the replay its bits, the falling clock edge
    at which the internal reset falls, and the sum, x1 and x2 (columns) at each strobe of the
    window."""
    simulate("conversion", run)
    waveforms = read_wrdata(run / "conversion.txt")
    time = waveforms.time
    bit, clock, reset, latch, sump, sumn, x1p, x1n, x2p, x2n = (waveforms.column(index) for index in range(10))

    # Window opens where the internal reset falls
    releases = crossings(time, reset, vdd / 2, "falling")
    if releases.size != 1:
        raise BenchError(f"conversion: the internal reset fell {releases.size} times, once is expected")
    start = releases[0]
    falls = crossings(time, clock, vdd / 2, "falling")
    release_edge = int(np.count_nonzero(falls < start)) - 1
    if release_edge < 0 or start - falls[release_edge] > 0.1 * PERIOD:
        raise BenchError(f"conversion: the internal reset falls {(start - falls[release_edge]) * 1e9:.1f} ns "
                         "after the last falling clock edge, not at one")

    # Each bit is sampled on the rising edge in the middle of its pulse
    edges = crossings(time, clock, vdd / 2, "rising")
    edges = edges[edges > start]
    if edges.size < LENGTH:
        raise BenchError(f"conversion: {edges.size} rising edges after the reset, {LENGTH} are needed")
    if not 0.4 * PERIOD < edges[0] - start < 0.6 * PERIOD:
        raise BenchError(f"conversion: the first sample is {(edges[0] - start) * 1e9:.1f} ns after the reset falls")
    bits = sample_bits(time, bit, edges[:LENGTH], vdd)
    changes = latch_changes(time, latch, clock, vdd, DECISION_WINDOW, start=PD_RELEASE)

    # Sample the sum and both integrator outputs where the clock edge starts, ahead of the
    # strobe's kick
    instants = edges[:LENGTH] - KICK_LEAD
    def sampled(positive, negative):
        return np.interp(instants, time, positive) - np.interp(instants, time, negative)
    states = np.column_stack([sampled(sump, sumn), sampled(x1p, x1n), sampled(x2p, x2n)])
    return incremental_code(bits) / LENGTH**2, changes, bits, release_edge, states


def increments(bits, start, end):
    """Fit x1's change over each period to its constant part and the two DAC levels it spans:
    the second half of pulse k and the first half of pulse k + 1. Returns the weights (V)."""
    bits = np.asarray(bits, dtype=float)
    terms = np.column_stack([np.ones(bits.size - 1), bits[:-1], bits[1:]])
    weights, *_ = np.linalg.lstsq(terms, np.asarray(end) - np.asarray(start), rcond=None)
    return weights


def replay_periods(out, params_path, bits, release_edge, states):
    """The model's loop filter over each period of the transistor conversion: both integrators
    restart from the transistor outputs at every strobe. Returns the sum, x1 and x2 (columns)."""
    return replay(out, params_path, bits, release_edge, INCREMENTAL_INPUT_FS, states=states[:, 1:])


def fit_dac_lag(bits, states, model):
    """The delay of the DAC level into integrator 1 that moves the model's split of x1's change
    between the two pulses of a period (model, from replay_periods without a lag) to the
    transistor run's."""
    _, late_transistor, _ = increments(bits, states[:-1, 1], states[1:, 1])
    _, late_model, early_model = increments(bits, states[:-1, 1], model[1:, 1])
    return PERIOD * (late_transistor - late_model) / (late_model + early_model)


def dynamic_agreement(out, params, states, model):
    """The model's prediction of the sampled sum over one period (model, from replay_periods)
    against the transistor run's: the rms and the largest difference, in % of the direct path's
    DAC step at the sum node."""
    step = 2 * params["d0"] * params["vdac"]
    difference = (model[1:, 0] - states[1:, 0]) / step
    np.savetxt(out / "sums.txt", np.column_stack([states[1:, 0], model[1:, 0]]), header="transistor_v model_v")
    return 100 * float(np.sqrt(np.mean(difference**2))), 100 * float(np.max(np.abs(difference)))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)

    # Characterise the blocks
    params, notes = characterise(run)

    # Run the +0.2 FS conversion on transistors
    result, changes, bits, release_edge, states = transistor_conversion(run, vdd)
    print(f"transistor_result_fs = {result:.6f}")
    print(f"latch_changes = {changes}")

    # Fit the DAC's delay into integrator 1 from the conversion, one period at a time
    replay_folder = run / "replay"
    replay_folder.mkdir(exist_ok=True)
    params_path = run / "params.txt"
    write_params(params_path, params, corner, notes["xhigh_noise_added"])
    unlagged_model = replay_periods(replay_folder, params_path, bits, release_edge, states)
    unlagged, _ = dynamic_agreement(replay_folder, params, states, unlagged_model)
    print(f"dynamic_agreement_unlagged_pct_step = {unlagged:.3f}")
    lag = fit_dac_lag(bits, states, unlagged_model)
    print(f"dac1_lag_fit = {lag:.4g}")
    params["dac1_lag"] = max(lag, 0.0)

    # Write the parameters
    write_params(params_path, params, corner, notes["xhigh_noise_added"])
    print(f"wrote {params_path}")
    for key in PARAMETERS + ["dac1_lag"]:
        if key not in CONSTANTS:
            print(f"{key} = {params[key]:.6g}")
    for key, value in notes.items():
        print(f"{key} = {value:.6g}")

    # Run the model and compare
    model = run_model(run, params_path)
    print(f"sndr_db = {model['sndr_db']:.2f}")
    print(f"dr_db = {model['dr_db']:.2f}")
    print(f"model_result_fs = {model['incremental_fs']:.6f}")
    print(f"agreement_pct_fs = {100 * abs(model['incremental_fs'] - result):.4f}")

    # Replay the transistor run's periods through the model's loop filter
    model_periods = replay_periods(replay_folder, params_path, bits, release_edge, states)
    rms, largest = dynamic_agreement(replay_folder, params, states, model_periods)
    print(f"dynamic_agreement_pct_step = {rms:.3f}")
    print(f"dynamic_largest_pct_step = {largest:.3f}")

    # Report the CPU time of every simulation and of the model
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, ValueError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
