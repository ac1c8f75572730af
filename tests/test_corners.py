# =============================================================================
# test_corners.py  Tests of the datasheet plots' readers
# =============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import datasheet
from rf.sparams import ReaderError

CASES   = Path(__file__).parent / "cases"
CORNERS = {"typ": "tt", "slow": "ss", "slow_cold": "ss", "fast": "ff"}
NOISE   = " 2.000000e+10  1.0e-09\n 2.800000e+10  1.2e-09\n 5.000000e+10  2.0e-09\n"


@pytest.fixture
def spec(tmp_path):
    """A signoff sim --out spec folder with the forward amplifier at every corner."""
    for corner in CORNERS:
        folder = tmp_path / "sp_lb" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "amplifier.s2p", folder / "sp_lb.s2p")
        (folder / "noise_lb.txt").write_text(NOISE)
    return tmp_path


# ---- corners ----------------------------------------------------------------------
def test_project_corners_in_order():
    corners = datasheet.read_corners()
    assert list(corners) == list(CORNERS)
    assert corners["slow_cold"] == "ss, 1.35 V, -40 °C"


def test_every_corner_read(spec):
    runs = datasheet.read_sp_runs(spec, "lb", CORNERS)
    network, f_noise, nf = runs["fast"]
    assert network.nports == 2
    assert f_noise[-1] == 50e9
    assert np.all(np.diff(nf) > 0)


def test_missing_corner_fails(spec):
    shutil.rmtree(spec / "sp_lb" / "slow_cold")
    with pytest.raises(ReaderError, match="no run folder for corner slow_cold"):
        datasheet.read_sp_runs(spec, "lb", CORNERS)


@pytest.mark.parametrize("name, message", [
    ("sp_lb.s2p", "no such Touchstone file"),
    ("noise_lb.txt", "no such noise file"),
])
def test_run_lacking_a_file_fails(spec, name, message):
    (spec / "sp_lb" / "fast" / name).unlink()
    with pytest.raises(ReaderError, match=message):
        datasheet.read_sp_runs(spec, "lb", CORNERS)


def test_swapped_ports_at_one_corner_refused(spec):
    shutil.copy(CASES / "amplifier_swapped.s2p", spec / "sp_lb" / "slow" / "sp_lb.s2p")
    with pytest.raises(ReaderError, match="swapped"):
        datasheet.read_sp_runs(spec, "lb", CORNERS)


def test_corner_plot_written(spec, tmp_path):
    out = tmp_path / "sp_lb_corners.png"
    datasheet.plot_corners(spec, "lb", out, CORNERS)
    assert out.stat().st_size > 10_000


# ---- function run -----------------------------------------------------------------
def test_function_run_lacking_an_output_fails(tmp_path):
    (tmp_path / "function.txt").write_text(
        " time supply_ma out_lb\n 0.0 0.0 0.0\n 1.0e-12 1.0 0.1\n 2.0e-12 2.0 -0.1\n")
    with pytest.raises(ReaderError, match="no column out_hb"):
        datasheet.read_function_run(tmp_path)


def test_envelope_holds_each_step_extremes():
    t = np.arange(0, 1e-9, 1e-12)
    v = 0.01 * np.sin(2 * np.pi * 28e9 * t) * (t > 0.5e-9)
    centre, low, high = datasheet.envelope(t, v, step=0.25e-9)
    assert len(centre) == 4
    assert high[:2] == pytest.approx([0, 0])
    assert high[2:] == pytest.approx([0.01, 0.01], rel=1e-3)
    assert low[2:] == pytest.approx([-0.01, -0.01], rel=1e-3)
