# =============================================================================
# test_hbt_bias.py  Tests of the HBT reverse emitter-base reader
# =============================================================================
import os
import shutil
import subprocess

import pytest

from benches import hbt_bias
from rf.sparams import ReaderError

# ---- hand-written hierarchy ----------------------------------------------------
DECK = """\
* toy deck, two levels under the fixture
.include cells.spice
vsupply supply 0 1.5
vtop_base base_top 0 0.85
XQtop supply base_top 0 0 NPN13G2 Nx=2
xFixture supply emit_top Cascode_Toy params: gain=2
.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt all
.endc
.end
"""

CELLS = """\
* npn13G2 stands in for the kit's device so that ngspice can run the deck
.subckt npn13G2 c b e s nx=1
rbe b e 1meg
rbc b c 1meg
.ends npn13G2

.subckt steer_unit emit out
+ vss
XQf1 out b_f emit vss npn13G2 Nx=1
vb_f b_f vss 0.2
.ends steer_unit

.subckt CASCODE_TOY top EMIT gain=1
vemit EMIT 0 0.9
vmid Mid 0 0.3
XQ4 top mid emit gnd npn13G2
+ Nx=6
xArray EMIT top 0
+ STEER_UNIT
.ends
"""

NODES = {
    "xqtop": ("base_top", "0"),
    "xfixture.xq4": ("xfixture.mid", "emit_top"),
    "xfixture.xarray.xqf1": ("xfixture.xarray.b_f", "emit_top"),
}


def test_node_names():
    devices = hbt_bias.flatten(DECK, CELLS)
    assert {device.name: (device.base, device.emitter) for device in devices} == NODES


def test_unknown_cell_fails():
    with pytest.raises(ReaderError, match="missing_cell"):
        hbt_bias.flatten(DECK + "xextra a b missing_cell\n", CELLS)


def test_pin_count_fails():
    with pytest.raises(ReaderError, match="pins"):
        hbt_bias.flatten(DECK.replace("emit_top Cascode", "Cascode"), CELLS)


# ---- worst device ---------------------------------------------------------------
def device(name, base, emitter):
    return hbt_bias.Device(name, base, emitter)


def test_reversed_and_forward_sign():
    point = {"b": 0.1, "e": 0.8, "b2": 0.85}
    reversed_junction = [device("xq1", "b", "e")]
    forward_junction = [device("xq2", "b2", "0")]
    assert hbt_bias.reverse_veb(reversed_junction, point) == pytest.approx((0.7, "xq1"))
    assert hbt_bias.reverse_veb(forward_junction, point) == pytest.approx((-0.85, "xq2"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    point = {"b1": 0.2, "e1": 0.5, "b2": 0.0, "e2": 0.9, "b3": 0.8, "e3": 0.0}
    devices = [device("xq2", "b2", "e2"), device("xq1", "b1", "e1"), device("xq3", "b3", "e3")]
    assert hbt_bias.reverse_veb(devices[::order], point) == pytest.approx((0.9, "xq2"))


def test_missing_node_fails():
    with pytest.raises(ReaderError, match="xq1"):
        hbt_bias.reverse_veb([device("xq1", "b", "e")], {"b": 0.1})


def test_no_devices_fail():
    with pytest.raises(ReaderError):
        hbt_bias.reverse_veb([], {"b": 0.1})
    with pytest.raises(ReaderError):
        hbt_bias.reverse_veb(hbt_bias.flatten("* title\nr1 a 0 1k\n", ""), {"a": 0.0})


# ---- op file ------------------------------------------------------------------
def test_op_file(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" supply  supply  v(xdut.mid)  v.xdut.vref#branch\n"
                    " 1.5e+00  1.5e+00  7.0e-01  -1.0e-04\n")
    point = hbt_bias.read_op(path)
    assert point["supply"] == 1.5
    assert point["xdut.mid"] == 0.7


@pytest.mark.parametrize("text", [
    " supply mid\n 1.5 0.7\n 1.6 0.8\n",
    " supply mid mid\n 1.5 0.7 0.7\n",
    " supply mid\n 1.5 oops\n",
    " supply mid\n 1.5\n",
    " supply mid\n",
    " supply mid\n 1.5 0.7",
])
def test_garbled_op_file_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ReaderError):
        hbt_bias.read_op(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReaderError, match="run.sp"):
        hbt_bias.worst_reverse_veb(tmp_path, tmp_path / "op.txt")


# ---- names as ngspice writes them ---------------------------------------------
def test_names_match_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                         text=True, env={**os.environ, "HOME": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr

    point = hbt_bias.read_op(tmp_path / "op.txt")
    for base, emitter in NODES.values():
        assert {base, emitter} - {"0"} <= set(point)
    assert hbt_bias.worst_reverse_veb(tmp_path, tmp_path / "op.txt") == pytest.approx(
        (0.7, "xfixture.xarray.xqf1"), abs=1e-6)
