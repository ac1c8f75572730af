# =============================================================================
# test_steps.py  Tests of the gain-step and gain-change figures
# =============================================================================
import numpy as np
import pytest

from benches import gain_change, steps
from rf import noise
from rf.report import BANDS
from rf.sparams import ReaderError

STATES = range(9)


# ---- synthetic steps run ----------------------------------------------------------
def density(nf_db):
    return np.sqrt((10 ** (nf_db / 10) - 1) * 4 * noise.BOLTZMANN * noise.T0 * 50)


def write_s2p(path, band, gain_db, phase_deg, s11_db):
    # S21 is right at band centre only, so a figure read elsewhere is caught
    plan = BANDS[band]
    f = sorted([1e9, 20e9, plan["edges"][0], plan["own"], plan["edges"][1], 45e9, 80e9])
    s21 = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    lines = ["!2-port S-parameter file\n# Hz S RI R 50\n"]
    for frequency in f:
        transmission = s21 if frequency == plan["own"] else 1.5 * s21 * 1j
        row = [10 ** (s11_db / 20), transmission, 1e-3, 0.1]
        fields = [f"{frequency:.6e}"]
        for value in row:
            value = complex(value)
            fields += [f"{value.real:.6e}", f"{value.imag:.6e}"]
        lines.append(" ".join(fields) + "\n")
    path.write_text("".join(lines))


def write_noise(path, band, nf_db):
    lines = []
    for frequency in (20e9, 28e9, 39e9, 50e9):
        value = density(nf_db) if frequency == BANDS[band]["own"] else density(nf_db + 10)
        lines.append(f" {frequency:.6e}  {value:.6e}\n")
    path.write_text("".join(lines))


def write_op(path, supply_ma, bases):
    # first column as ngspice writes it, the op plot's default scale
    names = ["vcc", "supply_ma"] + [f"b_{k}" for k in range(len(bases))]
    values = [1.5, supply_ma] + list(bases)
    path.write_text("".join(f" {name:<15}" for name in names) + "\n"
                    + "".join(f" {value:.8e}" for value in values) + "\n")


def nominal():
    return {
        "errors": [0.0] * 9,
        "phases": [30.0] * 9,
        "s11": [-15.0] * 9,
        "nf": [3.0 + 0.1 * n for n in STATES],
        "supply": [10.0] * 9,
        "bases": [[1.2, 1.2001, 0.9, 0.9005] for n in STATES],
    }


def write_run(folder, band="lb", **changes):
    run = nominal()
    run.update(changes)
    for n in STATES:
        gain = 20.0 - n + run["errors"][n]
        write_s2p(folder / f"steps_{band}_{n}.s2p", band, gain, run["phases"][n], run["s11"][n])
        write_noise(folder / f"noise_{band}_{n}.txt", band, run["nf"][n])
        write_op(folder / f"op_{band}_{n}.txt", run["supply"][n], run["bases"][n])
    return folder


def without_singlescale(text):
    """The same point as wrdata writes it with the scale before every vector."""
    names, values = (line.split() for line in text.splitlines())
    names = [field for name in names[1:] for field in (names[0], name)]
    values = [field for value in values[1:] for field in (values[0], value)]
    return " ".join(names) + "\n" + " ".join(values) + "\n"


def with_state(values, state, value):
    values = list(values)
    values[state] = value
    return values


# ---- steps figures ---------------------------------------------------------------
def test_known_figures(tmp_path):
    bases = nominal()["bases"]
    bases[5] = [1.2, 1.2004, 0.9, 0.92]
    write_run(tmp_path,
              errors=[0, 0.1, -0.05, 0, 0, 0, 0, 0, 0.3],
              phases=[30 + p for p in (0, 2, -3, 1, 0, 0, 0, 0, 4)],
              s11=with_state([-15.0] * 9, 4, -9.0),
              supply=with_state(with_state([10.0] * 9, 1, 10.1), 2, 9.95),
              bases=bases)
    values = steps.figures("lb", tmp_path)
    assert values["state_error_db"] == pytest.approx(0.3, abs=1e-4)
    assert values["state_error_signed_db"] == pytest.approx(0.3, abs=1e-4)
    assert values["gain_8_db"] == pytest.approx(12.3, abs=1e-4)
    assert values["phase_spread_deg"] == pytest.approx(7.0, abs=1e-3)
    assert values["phase_2_deg"] == pytest.approx(-3.0, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(-9.0, abs=1e-4)
    assert values["s11_4_db"] == pytest.approx(-9.0, abs=1e-4)
    assert values["nf_max_db"] == pytest.approx(3.8, abs=1e-4)
    assert values["nf_step_db"] == pytest.approx(0.8, abs=1e-4)
    assert values["nf_3_db"] == pytest.approx(3.3, abs=1e-4)
    assert values["supply_change_pct"] == pytest.approx(1.5, abs=1e-6)
    assert values["on_base_diff_mv"] == pytest.approx(0.4, abs=1e-6)


def test_high_band_read_at_39ghz(tmp_path):
    write_run(tmp_path, band="hb", errors=with_state([0.0] * 9, 6, -0.2))
    values = steps.figures("hb", tmp_path)
    assert values["gain_0_db"] == pytest.approx(20.0, abs=1e-4)
    assert values["state_error_signed_db"] == pytest.approx(-0.2, abs=1e-4)
    assert values["nf_0_db"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("first, last", [(-0.4, 0.2), (0.2, -0.4)])
def test_state_error_worst_in_either_order(tmp_path, first, last):
    write_run(tmp_path, errors=[0, first, 0, 0, 0, 0, 0, 0, last])
    values = steps.figures("lb", tmp_path)
    assert values["state_error_db"] == pytest.approx(0.4, abs=1e-4)
    assert values["state_error_signed_db"] == pytest.approx(-0.4, abs=1e-4)


@pytest.mark.parametrize("first, last", [(-8.0, -12.0), (-12.0, -8.0)])
def test_s11_worst_in_either_order(tmp_path, first, last):
    write_run(tmp_path, s11=with_state(with_state([-15.0] * 9, 0, first), 8, last))
    assert steps.figures("lb", tmp_path)["s11_max_db"] == pytest.approx(-8.0, abs=1e-4)


@pytest.mark.parametrize("first, last", [(5.0, 4.0), (4.0, 5.0)])
def test_nf_worst_and_step_sign(tmp_path, first, last):
    write_run(tmp_path, nf=with_state(with_state([3.0] * 9, 0, first), 8, last))
    values = steps.figures("lb", tmp_path)
    assert values["nf_max_db"] == pytest.approx(5.0, abs=1e-4)
    assert values["nf_step_db"] == pytest.approx(last - first, abs=1e-4)


@pytest.mark.parametrize("first, last", [(3.0, -2.0), (-2.0, 3.0)])
def test_phase_spread_in_either_order(tmp_path, first, last):
    write_run(tmp_path, phases=with_state(with_state([30.0] * 9, 1, 30 + first), 8, 30 + last))
    assert steps.figures("lb", tmp_path)["phase_spread_deg"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("reference", [175.0, -175.0])
def test_phase_wraps_across_180(tmp_path, reference):
    sign = 1 if reference > 0 else -1
    phases = [reference] * 9
    phases[3] = reference + sign * 7 - sign * 360
    phases[6] = reference - sign * 5
    write_run(tmp_path, phases=phases)
    values = steps.figures("lb", tmp_path)
    assert values["phase_spread_deg"] == pytest.approx(12.0, abs=1e-3)
    assert values["phase_3_deg"] == pytest.approx(sign * 7.0, abs=1e-3)


def test_wrap_keeps_plus_180():
    assert steps.wrap_deg(180.0) == 180.0
    assert steps.wrap_deg(-180.0) == 180.0
    assert steps.wrap_deg(190.0) == pytest.approx(-170.0)


@pytest.mark.parametrize("supply, expected", [
    ([10.0, 10.0, 10.0, 10.0, 9.9, 10.0, 10.0, 10.0, 10.3], 4.0),
    ([8.0, 9.0, 9.0, 9.0, 9.0, 9.0, 9.0, 9.0, 10.0], 25.0),
    ([10.0, 9.0, 9.0, 9.0, 9.0, 9.0, 9.0, 9.0, 8.0], 20.0),
])
def test_supply_change(tmp_path, supply, expected):
    write_run(tmp_path, supply=supply)
    assert steps.figures("lb", tmp_path)["supply_change_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, last", [(0.5, 0.2), (0.2, 0.5)])
def test_on_base_diff_in_either_order(tmp_path, first, last):
    bases = nominal()["bases"]
    bases[0] = [1.2, 1.2 + first / 1000, 0.9, 0.9]
    bases[8] = [1.2 + last / 1000, 1.2, 0.85, 0.9]
    write_run(tmp_path, bases=bases)
    assert steps.figures("lb", tmp_path)["on_base_diff_mv"] == pytest.approx(0.5, abs=1e-6)


# ---- broken steps runs ----------------------------------------------------------
@pytest.mark.parametrize("name", ["steps_lb_8.s2p", "noise_lb_0.txt", "op_lb_4.txt"])
def test_missing_state_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ReaderError, match="no such"):
        steps.figures("lb", tmp_path)


@pytest.mark.parametrize("name, change, message", [
    ("steps_lb_3.s2p", lambda text: text.replace("2.800000e+10", "2.8OOOOOe+1O"), "not numeric"),
    ("noise_lb_3.txt", lambda text: text.replace("2.800000e+10", "two"), "not numeric"),
    ("op_lb_3.txt", lambda text: text.replace("1.50000000e+00", "1.5O"), "not numeric"),
    ("op_lb_3.txt", lambda text: text.replace("b_", "v_"), "no steering base"),
    ("op_lb_3.txt", lambda text: text + text.splitlines()[1].replace("1.5", "1.6", 1) + "\n",
     "not one"),
    ("op_lb_3.txt", lambda text: text.replace("supply_ma", "supply"), "no supply_ma"),
    ("op_lb_3.txt", lambda text: text.replace("b_2", "b_1"), "repeated"),
    ("op_lb_3.txt", lambda text: without_singlescale(text), "repeated"),
    ("op_lb_3.txt", lambda text: text[:-5], "truncated"),
])
def test_garbled_file_fails(tmp_path, name, change, message):
    write_run(tmp_path)
    path = tmp_path / name
    path.write_text(change(path.read_text()))
    with pytest.raises(ReaderError, match=message):
        steps.figures("lb", tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps.main(["steps", "lb"])
    lines = capsys.readouterr().out.splitlines()
    assert "state_error_db = 0.0000" in lines
    assert len(lines) == 8 + 4 * 9


def test_main_fails_silently_on_missing_state(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "op_lb_8.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        steps.main(["steps", "lb"])
    assert exit_.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


# ---- synthetic gain change --------------------------------------------------------
def stepped_tone(frequency, tau_down, tau_up, end=gain_change.T_END, step=2e-12, drift_db=0.0,
                 dip=None):
    """State 8 at 0.4 from the start, state 0 at 1 after T_UP, state 8 again after T_DOWN."""
    t = np.linspace(0.0, end, int(round(end / step)) + 1)
    amplitude = np.full_like(t, 0.4) * 10 ** (drift_db * t / gain_change.T_UP / 20)
    up = (t >= gain_change.T_UP) & (t < gain_change.T_DOWN)
    amplitude[up] = 1.0 - 0.6 * np.exp(-(t[up] - gain_change.T_UP) / tau_up)
    down = t >= gain_change.T_DOWN
    amplitude[down] = 0.4 + 0.6 * np.exp(-(t[down] - gain_change.T_DOWN) / tau_down)
    if dip is not None:
        amplitude[(t >= dip[0]) & (t < dip[1])] *= 0.95
    return t, 0.5 + 0.1 * amplitude * np.sin(2 * np.pi * frequency * t)


def write_tran(path, t, v):
    rows = "".join(f" {a:.8e}  {b:.8e}\n" for a, b in zip(t, v))
    path.write_text(" time            out            \n" + rows)


def band_crossings(tau_down, tau_up):
    """Time after each edge when the amplitude enters the 0.1 dB band by hand."""
    margin = 10 ** (gain_change.BAND_DB / 20)
    down = tau_down * np.log(0.6 / (0.4 * (margin - 1)))
    up = tau_up * np.log(0.6 / (1 - 1 / margin))
    return down, up


@pytest.mark.parametrize("tau_down, tau_up", [(2e-9, 1e-9), (1e-9, 0.5e-9), (3e-9, 0.8e-9)])
def test_settling_of_known_exponentials(tau_down, tau_up):
    frequency = BANDS["lb"]["own"]
    t, v = stepped_tone(frequency, tau_down, tau_up)
    values = gain_change.figures({"time": t, "out": v}, frequency)
    down, up = band_crossings(tau_down, tau_up)
    step_ns = gain_change.STEP * 1e9
    assert values["gain_drop_db"] == pytest.approx(20 * np.log10(1 / 0.4), abs=0.01)
    assert values["settle_down_ns"] == pytest.approx(down * 1e9, abs=step_ns)
    assert values["settle_up_ns"] == pytest.approx(up * 1e9, abs=step_ns)
    assert values["settle_ns"] == pytest.approx(max(down, up) * 1e9, abs=step_ns)


# state 0 opens its window at 10.5 ns
@pytest.mark.parametrize("tau_down, tau_up, drift_db, dip, message", [
    (5e-9, 1e-9, 0.0, None, "not settled by the end"),
    (1e-9, 3e-9, 0.0, None, "state 0 drifts"),
    (1e-9, 0.5e-9, 0.0, (10.55e-9, 10.6e-9), "read before the change"),
    (1e-9, 1e-9, 0.05, None, "state 8 at the start drifts"),
])
def test_unsettled_gain_change_is_void(tau_down, tau_up, drift_db, dip, message):
    frequency = BANDS["hb"]["own"]
    t, v = stepped_tone(frequency, tau_down, tau_up, step=4e-12, drift_db=drift_db, dip=dip)
    with pytest.raises(ReaderError, match=message):
        gain_change.figures({"time": t, "out": v}, frequency)


def test_main_reads_high_band_file(tmp_path, monkeypatch, capsys):
    frequency = BANDS["hb"]["own"]
    t, v = stepped_tone(frequency, 1e-9, 0.5e-9, step=4e-12)
    write_tran(tmp_path / "gain_change_hb.txt", t, v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gain_change.main(["gain_change", "hb"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "gain_drop_db = 7.9588"
    assert len(lines) == 4


@pytest.mark.parametrize("end, change, message", [
    (gain_change.T_END - 8e-9, None, "before"),
    (gain_change.T_END, lambda text: text.replace("5.0", "5.O", 1), "not numeric"),
    (gain_change.T_END, lambda text: text.replace(" out ", " vout"), "no column"),
])
def test_broken_gain_change_file_fails(tmp_path, monkeypatch, capsys, end, change, message):
    frequency = BANDS["lb"]["own"]
    t, v = stepped_tone(frequency, 1e-9, 1e-9, end=end, step=4e-12)
    path = tmp_path / "gain_change_lb.txt"
    write_tran(path, t, v)
    if change:
        path.write_text(change(path.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        gain_change.main(["gain_change", "lb"])
    assert message in str(exit_.value.code)
    assert "=" not in capsys.readouterr().out


def test_bases_of_the_other_band_are_left_out():
    assert steps.is_base("b_0", "lb")
    assert steps.is_base("xfixture.xdut.xcas_lb.xarray.b_f", "lb")
    assert not steps.is_base("xfixture.xdut.xcas_hb.xarray.b_f", "lb")
    assert not steps.is_base("xfixture.xdut.xcas_lb.xarray.xqf1.b", "lb")
    assert not steps.is_base("xfixture.xdut.xcas_lb.mid", "lb")
