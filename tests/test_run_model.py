"""Tests of the model runner's Python pieces, and one conversion of the model itself."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from run_model import (ModelError, coherent_tone, dynamic_range, dynamic_range_crossing,  # noqa: E402
                       incremental_fraction, read_bits,
                       read_params)

TCLK = 1.953125e-6
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"


def test_read_params_skips_comments_and_blanks(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# header\n\ntclk 1.953125e-6  # clock\n  duty 0.5\n")
    assert read_params(path) == {"tclk": 1.953125e-6, "duty": 0.5}


@pytest.mark.parametrize("text", ["tclk\n", "tclk 1 2\n", "tclk one\n", "tclk nan\n", "tclk 1\ntclk 2\n"])
def test_read_params_refuses_bad_lines(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_params(path)


def test_ideal_parameter_file_reads():
    values = read_params(IDEAL)
    assert values["tclk"] == TCLK
    assert values["r1"] * values["c1"] == pytest.approx(1.2 * TCLK / 0.3, rel=0.01)  # RC at 1.2 T / c1
    assert values["r2"] * values["c2"] == pytest.approx(1.2 * TCLK / 0.5, rel=0.01)
    assert values["d1"] + values["d2"] + values["d0"] == pytest.approx(1.0, abs=1e-4)


def test_coherent_tone():
    assert coherent_tone(1e3, 16384, TCLK) == pytest.approx(1e3, rel=1e-12)
    assert coherent_tone(1e3, 2048, TCLK) == pytest.approx(1e3, rel=1e-12)
    # 3000 periods hold 5.86 cycles of 1 kHz; six cycles make 1024 Hz
    assert coherent_tone(1e3, 3000, TCLK) == pytest.approx(6 / (3000 * TCLK), rel=1e-12)


def test_read_bits(tmp_path):
    path = tmp_path / "bits"
    path.write_text("1\n0\n1\n1\n")
    assert list(read_bits(path, 4)) == [1.0, -1.0, 1.0, 1.0]
    with pytest.raises(ModelError):
        read_bits(path, 5)
    path.write_text("1\n0\nx\n1\n")
    with pytest.raises(ModelError):
        read_bits(path, 4)


def test_dynamic_range_of_a_noise_floor():
    # A floor 80 dB below full scale, and overload above -10 dBFS
    levels = np.arange(-90.0, 1.0, 10.0)
    sndrs = np.minimum(levels + 80.0, 65.0)
    sndrs[levels > -10] = 40.0
    dr_db, slope, points = dynamic_range(levels, sndrs)
    assert dr_db == pytest.approx(80.0)
    assert slope == pytest.approx(1.0)
    assert points == 6  # -70 to -20 dBFS


def test_dynamic_range_refuses_a_curve_that_is_not_a_floor():
    levels = np.arange(-60.0, -10.0, 10.0)
    with pytest.raises(ModelError):
        dynamic_range(levels, np.full(levels.shape, 30.0))
    with pytest.raises(ModelError):
        dynamic_range(levels, levels + 25.0)  # only two points reach 10 dB


def test_dynamic_range_from_the_zero_crossing():
    # SNDR of 2.93 dB at -30 dBFS and -8.66 dB at -40 dBFS cross 0 dB at -32.53 dBFS
    levels = [-3.0, -10.0, -20.0, -30.0, -40.0, -50.0]
    sndrs = [22.2, 34.6, 25.1, 2.93, -8.66, -8.66]
    assert dynamic_range_crossing(levels, sndrs) == pytest.approx(32.528, abs=0.01)
    # the same sweep in the other order
    assert dynamic_range_crossing(levels[::-1], sndrs[::-1]) == pytest.approx(32.528, abs=0.01)
    with pytest.raises(ModelError):
        dynamic_range_crossing(levels, [s + 20.0 for s in sndrs])  # never below 0 dB
    with pytest.raises(ModelError):
        dynamic_range_crossing(levels, [-1.0] * 6)  # below 0 dB at the top


def test_incremental_fraction():
    assert incremental_fraction(13107) == pytest.approx(0.2, abs=1 / 65536)
    assert incremental_fraction(-65536) == -1.0


def test_ideal_model_converts_a_fifth_of_full_scale(tmp_path, capsys):
    run_model.main(["--params", str(IDEAL), "--out", str(tmp_path), "--what", "incremental"])
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("incremental_fs = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(0.2, abs=0.001)
