# =============================================================================
# test_benches.py  Tests of the bench figures
# =============================================================================
import numpy as np
import pytest

from benches import codes, function, pex
from rf.sparams import ReaderError


def supply(tau, start, final=10.0, ripple=0.3):
    t = np.arange(0, function.WINDOWS["lb"][1] + 1e-12, 1e-12)
    rise = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    return t, final * rise + ripple * np.sin(2 * np.pi * 28e9 * t)


def startup(t, current, final=10.0):
    return function.settling_time(t, current, function.RAMP_END, function.WINDOWS["lb"][1], final)


@pytest.mark.parametrize("tau", [1e-9, 3e-9])
def test_settling_time_of_an_exponential(tau):
    # within 2% after tau * ln(50), ripple at 28 GHz averaged out
    t, current = supply(tau, function.RAMP_END)
    assert startup(t, current) == pytest.approx(tau * np.log(50), abs=0.1e-9)


def test_settling_time_counts_a_late_dip():
    t, current = supply(1e-9, function.RAMP_END)
    current[(t > 20e-9) & (t < 21e-9)] *= 0.5
    assert startup(t, current) == pytest.approx(16e-9, abs=0.3e-9)


def test_settling_time_beyond_the_limit_is_measured():
    # 28 ns, past the 20 ns row, is timed before the window opens
    tau = 28e-9 / np.log(50)
    t, current = supply(tau, function.RAMP_END)
    found = startup(t, current)
    assert found == pytest.approx(28e-9, abs=0.1e-9)
    assert function.unsettled(settled(startup_ns=found * 1e9)) == []


def test_settling_time_against_the_rest():
    # a reference read 1.5% high on a slow tail cuts the settling short
    t, current = supply(1e-9, function.RAMP_END)
    tail = np.exp(-np.clip(t - function.RAMP_END, 0, None) / 10e-9)
    current = current * (1 + 0.05 * tail)
    assert startup(t, current) == pytest.approx(10e-9 * np.log(2.5), abs=0.3e-9)
    assert startup(t, current, final=10.15) < startup(t, current) - 3e-9


def settled(**changes):
    values = {"startup_ns": 14.0, "switch_ns": 4.0, "rest_lb_pct": 0.05, "rest_hb_pct": -0.05}
    values.update(changes)
    return values


def test_window_before_settling_is_flagged():
    late = function.unsettled(settled(startup_ns=58.0))
    assert len(late) == 1 and "start-up" in late[0]
    late = function.unsettled(settled(switch_ns=49.0))
    assert len(late) == 1 and "band change" in late[0]
    assert function.unsettled(settled()) == []


@pytest.mark.parametrize("band", ["lb", "hb"])
def test_window_off_the_operating_point_is_flagged(band):
    late = function.unsettled(settled(**{f"rest_{band}_pct": 0.5}))
    assert len(late) == 1 and band.upper() in late[0]


def test_operating_points_are_read(tmp_path):
    names = " supply supply_ma ic_q1_ma ilo_lb ilo_hb\n"
    (tmp_path / "op_lb.txt").write_text(names + " 1.5 11.06 4.917 4.308 0.0\n")
    (tmp_path / "op_hb.txt").write_text(" supply supply_ma ic_q1_ma ilo_lb\n 1.5 12.11 4.917 0.0\n")
    with pytest.raises(ReaderError, match="ilo_hb"):
        function.read_points(tmp_path)
    (tmp_path / "op_hb.txt").write_text(names + " 1.5 12.11 4.917 0.0 5.345\n")
    points = function.read_points(tmp_path)
    assert points["lb"]["supply_ma"] == 11.06 and points["hb"]["ilo_hb"] == 5.345


# ---- codes bench ----
def operating_point(**overrides):
    """Nodes of an LB-mode point at state 0: Q3 off at 0.9 V, the HB Q4 off at 1.2 V."""
    nodes = {"split": 0.6, "emit1": 0.003, "pri_lb": 1.47, "pri_hb": 1.5, "emit4_lb": 0.02,
             "coll_lb": 1.48, "xcas_lb.mid": 0.66, "xcas_lb.dump": 1.47, "emit4_hb": 0.0,
             "coll_hb": 1.5, "xcas_hb.mid": 1.2, "xcas_hb.dump": 1.49}
    nodes.update(overrides)
    return {f"xfixture.xdut.{name}": value for name, value in nodes.items()}


def write_op(path, point):
    names = ["scale"] + list(point)
    values = [0.0] + list(point.values())
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.6e}" for v in values) + "\n")


def transient(supply=10.0):
    t = np.linspace(0, 205e-9, 2051)
    return {"time": t, "supply_ma": np.full_like(t, supply), "vcc": np.full_like(t, 1.5),
            "source": np.full_like(t, 1.5)}


def reverse(volts=0.2):
    return {name: (volts, "xq1") for name in codes.WINDOWS}


def test_operating_point_round_trip(tmp_path):
    write_op(tmp_path / "op.txt", operating_point())
    point = codes.read_op(tmp_path / "op.txt")
    vce = codes.collector_emitter(point, ["q3", "q4_hb", "array_out_hb", "array_dump_lb"])
    assert vce["q3"] == pytest.approx(0.9)
    assert vce["q4_hb"] == pytest.approx(1.2)
    assert vce["array_out_hb"] == pytest.approx(0.3)
    assert vce["array_dump_lb"] == pytest.approx(0.81)


def test_off_devices_follow_code_and_state():
    assert "array_dump_lb" in codes.off_devices("10", 0)
    assert "array_out_lb" not in codes.off_devices("10", 0)
    assert "array_out_lb" in codes.off_devices("10", 8)
    assert {"q1", "q2", "q3", "q4_lb", "q4_hb"} <= set(codes.off_devices("00", 8))
    assert "q1" not in codes.off_devices("01", 0) and "q2" in codes.off_devices("01", 0)


@pytest.mark.parametrize("high, low", [("q3", "q4_hb"), ("q4_hb", "q3")])
def test_highest_off_voltage_in_either_order(high, low):
    # 1.3 V on one off device and 1.1 V on another, both ways round
    point = operating_point(**{"pri_hb": 0.6 + (1.3 if high == "q3" else 1.1),
                               "xcas_hb.mid": 1.3 if high == "q4_hb" else 1.1,
                               "coll_hb": 1.5, "xcas_hb.dump": 1.3})
    points = {name: operating_point() for name in codes.WINDOWS}
    points["10_0"] = point
    values = codes.figures(transient(), points, reverse())
    assert values["vce_off_max_10_0_v"] == pytest.approx(1.3)
    assert values["vce_off_max_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("worst", ["00_0", "00_8"])
def test_largest_reverse_veb_in_either_order(worst):
    found = reverse(0.2)
    found[worst] = (0.7, "xq5")
    points = {name: operating_point() for name in codes.WINDOWS}
    values = codes.figures(transient(), points, found)
    assert values["reverse_veb_max_v"] == pytest.approx(0.7)
    assert values[f"reverse_veb_{worst}_v"] == pytest.approx(0.7)


def test_overshoot_and_standby_current():
    data = transient()
    t = data["time"]
    data["vcc"] = np.where((t > 5e-9) & (t < 6e-9), 1.54, 1.5)
    data["supply_ma"] = np.where(t < 31e-9, 0.08, np.where(t > 181e-9, 0.09, 10.0))
    values = codes.figures(data, {name: operating_point() for name in codes.WINDOWS}, reverse())
    assert values["vcc_overshoot_mv"] == pytest.approx(40.0)
    assert values["supply_00_ma"] == pytest.approx(0.08)
    assert values["supply_00_s8_ma"] == pytest.approx(0.09)
    assert values["supply_10_ma"] == pytest.approx(10.0)


@pytest.mark.parametrize("text", ["", "scale v(a)\n1.5\n", "scale v(a)\n1.5 nan? x\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(ReaderError):
        codes.read_op(tmp_path / "op.txt")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(ReaderError):
        codes.read_op(tmp_path / "op_00_0.txt")


def test_operating_point_lacking_a_node_fails():
    point = operating_point()
    del point["xfixture.xdut.split"]
    with pytest.raises(ReaderError):
        codes.collector_emitter(point, ["q1"])


# ---- schematic against extracted figures ----
HEADER = "row,where,value,unit,netlist\n"


def write_values(path, rows):
    path.write_text(HEADER + "".join(f"{r},{w},{v},dB,{n}\n" for r, w, v, n in rows))
    return path


def test_extracted_change_has_its_sign(tmp_path):
    schematic = write_values(tmp_path / "s.csv", [("gain_lb", "typ", 21.0, "schematic"),
                                                  ("s11_lb", "typ", -9.0, "schematic")])
    extracted = write_values(tmp_path / "e.csv", [("gain_lb", "typ", 19.5, "extracted"),
                                                  ("s11_lb", "typ", -8.0, "extracted")])
    lines = pex.compare(pex.read_values(schematic), pex.read_values(extracted))
    assert "-1.5000" in lines[1] and lines[1].startswith("gain_lb")
    assert "+1.0000" in lines[2] and lines[2].startswith("s11_lb")


def test_runs_with_no_common_figure_fail(tmp_path):
    schematic = write_values(tmp_path / "s.csv", [("gain_lb", "typ", 21.0, "schematic")])
    extracted = write_values(tmp_path / "e.csv", [("gain_hb", "typ", 18.0, "schematic")])
    with pytest.raises(ReaderError):
        pex.compare(pex.read_values(schematic), pex.read_values(extracted))


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", HEADER + "gain_lb,typ,twenty,dB,extracted\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "v.csv").write_text(text)
    with pytest.raises(ReaderError):
        pex.read_values(tmp_path / "v.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReaderError):
        pex.read_values(tmp_path / "none.csv")


def write_steps(root, gain_8):
    for band in ("lb", "hb"):
        folder = root / f"steps_{band}" / "typ"
        folder.mkdir(parents=True)
        figures = {"gain_0_dB": 19.0, "gain_8_dB": gain_8, "phase_0_deg": 0.0, "phase_8_deg": 1.5,
                   "nf_0_dB": 2.9, "nf_8_dB": 3.9, "s11_0_dB": -13.7, "s11_8_dB": -13.3}
        text = "".join(f"{name.replace('_dB', '_db')} = {value}\n" for name, value in figures.items())
        (folder / "post.log").write_text(text)


def test_states_zero_and_eight_are_compared_in_both_bands(tmp_path):
    write_steps(tmp_path / "s", 11.0)
    write_steps(tmp_path / "e", 10.8)
    lines = pex.compare_states(tmp_path / "s", tmp_path / "e")
    assert len(lines) == 1 + 2 * 2 * 4
    assert any(line.startswith("gain_8_db") and "-0.2000" in line for line in lines)


def test_a_state_figure_missing_from_one_run_fails(tmp_path):
    write_steps(tmp_path / "s", 11.0)
    write_steps(tmp_path / "e", 10.8)
    log = tmp_path / "e" / "steps_hb" / "typ" / "post.log"
    log.write_text(log.read_text().replace("nf_8_db", "nf_9_db"))
    with pytest.raises(ReaderError):
        pex.compare_states(tmp_path / "s", tmp_path / "e")


def test_a_row_that_only_one_run_printed_fails(tmp_path):
    schematic = write_values(tmp_path / "s.csv", [("gain_lb", "typ", 21.0, "schematic"),
                                                  ("nf_lb", "typ", 2.9, "schematic")])
    extracted = write_values(tmp_path / "e.csv", [("gain_lb", "typ", 19.5, "extracted")])
    with pytest.raises(ReaderError):
        pex.compare(pex.read_values(schematic), pex.read_values(extracted))
