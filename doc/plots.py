"""Datasheet curves that come from a whole sign-off run and from the model.

python3 doc/plots.py --run build/signoff

Writes, each as a small PNG in doc/:
- psd_tt.png: the transistor bitstream's spectrum at tt, as the tran run drew it;
- psd_model_tt.png: the model's spectrum at tt (16384 periods), from the parameters that the
  model bench measured at tt in the same run;
- wakeup.png: the vdda current and both output CMs through the whole macro's wake-up bench at ss_cold.
SNDR against input amplitude is drawn by model/sweep.py (doc/model_sweep.png) and the layout
by layout/picture.py (doc/integrator_core.png). A missing run file fails.
"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from ctsdm import plot_psd, read_wrdata  # noqa: E402

SAMPLE_RATE = 512e3
BAND = 4e3
# Instants of the wake-up deck where pd falls (see benches/wakeup_post.py)
PD_FALLS_US = (30.0, 130.0)


def need(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return path


def transistor_psd(run, out):
    # the tran bench's post script draws it from the same record that gives sndr_db
    shutil.copyfile(need(run / "modulator" / "spec" / "tran" / "tt" / "psd.png"), out / "psd_tt.png")


def model_psd(run, out):
    params = need(run / "modulator" / "spec" / "model" / "tt" / "params.txt")
    work = ROOT / "build" / "plots" / "model"
    work.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(params),
                    "--out", str(work), "--what", "sndr", "--plot"], check=True)
    (work / "psd_model.png").replace(out / "psd_model_tt.png")


def wakeup(run, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    waveforms = read_wrdata(need(run / "macro" / "spec" / "wakeup" / "ss_cold" / "wake.txt"))
    time = 1e6 * waveforms.time
    current, reference, cm1, cm2 = (waveforms.column(index) for index in range(4))
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5))
    top.plot(time, 1e6 * current, linewidth=0.8, label="vdda")
    top.plot(time, 1e6 * reference, linewidth=0.8, label="never powered down")
    top.set_ylabel("Supply current (uA)")
    top.set_ylim(0, 2 * 1e6 * reference.max())
    top.legend(loc="upper right")
    bottom.plot(time, 1e3 * cm1, linewidth=0.8, label="integrator 1")
    bottom.plot(time, 1e3 * cm2, linewidth=0.8, label="integrator 2")
    bottom.axhspan(-10, 10, color="grey", alpha=0.2, label="10 mV band")
    bottom.set_ylim(-50, 50)
    bottom.set_ylabel("Output CM - vcm (mV)")
    bottom.set_xlabel("Time (us); pd falls at 30 us after a supply ramp and at 130 us while running")
    bottom.legend(loc="upper right")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        for fall in PD_FALLS_US:
            axes.axvline(fall, color="black", linewidth=0.5, linestyle=":")
    top.set_title("Wake-up of the whole macro extracted, ss_cold (1.62 V, 0 C)")
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff",
                        help="the build/signoff folder of a whole sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    transistor_psd(args.run, args.out)
    model_psd(args.run, args.out)
    wakeup(args.run, args.out)
    print(f"wrote psd_tt.png, psd_model_tt.png and wakeup.png in {args.out}")


if __name__ == "__main__":
    main()
