# =============================================================================
# test_model.py  Tests of the network, cascade and block-result model
# =============================================================================
import os
import shutil
import subprocess

import numpy as np
import pytest

from model import blocks, cascade, decks, network
from model.blocks import ModelError
from rf import noise
from rf.sparams import ReaderError

# symmetric pairs: L (H), k, C (F), Cp (F)
PAIRS = [
    (290e-12, -0.5,  80e-15, 36e-15),
    (380e-12, -0.41, 60e-15, 25e-15),
]


def poles_closed_form(inductance, k, capacitance, cp):
    """Even and odd poles (Hz) of a symmetric pair, for either sign of k."""
    mh = -k * inductance
    even = 1 / (2 * np.pi * np.sqrt((inductance + mh) * capacitance))
    odd = 1 / (2 * np.pi * np.sqrt((inductance - mh) * (capacitance + 2 * cp)))
    return even, odd


# ---- coupled pair -----------------------------------------------------------
@pytest.mark.parametrize("inductance, k, capacitance, cp", PAIRS)
def test_poles_of_symmetric_pair(inductance, k, capacitance, cp):
    # k < 0: fe = 1/(2 pi sqrt(L (1+|k|) C)), fo = 1/(2 pi sqrt(L (1-|k|) (C + 2 Cp)))
    fe = 1 / (2 * np.pi * np.sqrt(inductance * (1 + abs(k)) * capacitance))
    fo = 1 / (2 * np.pi * np.sqrt(inductance * (1 - abs(k)) * (capacitance + 2 * cp)))
    poles = network.natural_frequencies(inductance, inductance, k, capacitance, capacitance, cp)
    found = {pole.mode: pole.frequency for pole in poles}
    assert found["even"] == pytest.approx(fe, rel=1e-3)
    assert found["odd"] == pytest.approx(fo, rel=1e-3)
    assert poles[0].frequency < poles[1].frequency


def test_poles_with_positive_k_trade_places():
    # with k > 0 the even mode sees L (1 - k) and the odd mode L (1 + k)
    inductance, k, capacitance, cp = PAIRS[0]
    poles = network.natural_frequencies(inductance, inductance, -k, capacitance, capacitance, cp)
    fe, fo = poles_closed_form(inductance, -k, capacitance, cp)
    assert [pole.mode for pole in poles] == ["odd", "even"]
    assert poles[0].frequency == pytest.approx(fo, rel=1e-3)
    assert poles[1].frequency == pytest.approx(fe, rel=1e-3)
    assert fe == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * 0.5 * capacitance)))


@pytest.mark.parametrize("lp, ls, k, c1, c2, cp", [
    (290e-12, 290e-12, -0.5, 80e-15, 80e-15, 36e-15),
    (400e-12, 330e-12, -0.3, 80e-15, 80e-15, 10e-15),
    (400e-12, 330e-12, -0.3, 80e-15, 80e-15, 35e-15),
    (400e-12, 330e-12, 0.3, 50e-15, 90e-15, 35e-15),
])
def test_poles_make_admittance_singular(lp, ls, k, c1, c2, cp):
    for pole in network.natural_frequencies(lp, ls, k, c1, c2, cp):
        y = network.network_admittance([pole.frequency], lp, ls, k, cp, c1=c1, c2=c2)[0]
        assert abs(np.linalg.det(y)) < 1e-9 * abs(y[0, 0] * y[1, 1])


def test_unequal_pair_labels():
    # small Cp: in phase below, anti-phase above
    poles = network.natural_frequencies(400e-12, 330e-12, -0.3, 80e-15, 80e-15, 10e-15)
    assert [pole.mode for pole in poles] == ["even", "odd"]

    # the zero (25.6 GHz) lies between the node resonances: both modes in phase
    poles = network.natural_frequencies(400e-12, 330e-12, -0.3, 80e-15, 80e-15, 35e-15)
    assert [pole.mode for pole in poles] == ["mixed", "mixed"]
    assert all(pole.voltages[0] * pole.voltages[1] > 0 for pole in poles)


@pytest.mark.parametrize("inductance, k, capacitance, cp", PAIRS)
def test_zero_of_symmetric_pair(inductance, k, capacitance, cp):
    lb = inductance ** 2 * (1 - k ** 2) / (-k * inductance)
    assert network.bridge_inductance(inductance, inductance, k) == pytest.approx(lb, rel=1e-12)
    fz = network.zero_frequency(inductance, inductance, k, cp)
    assert fz == pytest.approx(1 / (2 * np.pi * np.sqrt(lb * cp)), rel=1e-12)

    # lossless coils: |Z21| vanishes at fz and nowhere else in 10 to 70 GHz
    f = np.linspace(10e9, 70e9, 60001)
    z21 = np.abs(network.transimpedance(f, inductance, inductance, k, cp,
                                        c1=capacitance, c2=capacitance))
    assert f[np.argmin(z21)] == pytest.approx(fz, rel=1e-3)
    at_zero = network.transimpedance([fz], inductance, inductance, k, cp,
                                     c1=capacitance, c2=capacitance)[0]
    assert abs(at_zero) < 1e-6


@pytest.mark.parametrize("inductance, k, capacitance, cp", PAIRS)
def test_zero_gone_with_positive_k(inductance, k, capacitance, cp):
    fz = network.zero_frequency(inductance, inductance, k, cp)
    assert network.zero_frequency(inductance, inductance, -k, cp) is None
    assert network.bridge_inductance(inductance, inductance, -k) is None
    assert network.zero_frequency(inductance, inductance, 0.0, cp) is None

    # no dip within 10% of the old zero, and |Z21| stays far above the notch
    f = np.linspace(0.9 * fz, 1.1 * fz, 2001)
    z21 = np.abs(network.transimpedance(f, inductance, inductance, -k, cp,
                                        c1=capacitance, c2=capacitance))
    inner = z21[1:-1]
    assert not np.any((inner < z21[:-2]) & (inner < z21[2:]))
    assert z21.min() > 10.0


def test_notch_depth():
    inductance, k, capacitance, cp = PAIRS[0]
    loss = network.coil_resistance(inductance, 28e9)
    assert loss == pytest.approx(2 * np.pi * 28e9 * inductance / 10)
    values = dict(c1=capacitance, c2=capacitance)
    lossy = network.notch_depth_db(24.25e9, 29.5e9, inductance, inductance, k, cp,
                                   rp=loss, rs=loss, **values)
    lossless = network.notch_depth_db(24.25e9, 29.5e9, inductance, inductance, k, cp, **values)
    assert 20 < lossy < 50
    assert lossless > 100
    with pytest.raises(ModelError, match="no transmission zero"):
        network.notch_depth_db(24.25e9, 29.5e9, inductance, inductance, -k, cp, **values)


def test_coil_admittance_inverts_impedance():
    # hot-end mutual is +|M| for k < 0: Z12 = +j w |M|
    z = network.coil_impedance([28e9], 400e-12, 330e-12, -0.3, 7.0, 5.8)[0]
    w = 2 * np.pi * 28e9
    assert z[0, 1] == pytest.approx(1j * w * 0.3 * np.sqrt(400e-12 * 330e-12))
    y = network.coil_admittance([28e9], 400e-12, 330e-12, -0.3, 7.0, 5.8)[0]
    assert y @ z == pytest.approx(np.eye(2), abs=1e-12)


# ---- two-port forms ---------------------------------------------------------
def test_y_abcd_round_trip():
    rng = np.random.default_rng(3)
    y = rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))
    assert cascade.abcd_to_y(cascade.y_to_abcd(y)) == pytest.approx(y, rel=1e-12)
    z = 20 + 35j
    series = cascade.abcd_to_y(cascade.series_impedance(z))[0]
    assert series == pytest.approx(np.array([[1, -1], [-1, 1]]) / z)


def test_matched_pad():
    # pi pad with K = 2 (6.02 dB): shunt Z0 (K+1)/(K-1), series Z0 (K^2-1)/(2K)
    shunt, series = 150.0, 37.5
    y = np.array([[[1 / shunt + 1 / series, -1 / series],
                   [-1 / series, 1 / shunt + 1 / series]]])
    s = cascade.abcd_to_s(cascade.y_to_abcd(y))[0]
    assert s[1, 0] == pytest.approx(0.5, abs=1e-12)
    assert s[0, 1] == pytest.approx(0.5, abs=1e-12)
    assert abs(s[0, 0]) < 1e-12 and abs(s[1, 1]) < 1e-12
    assert cascade.s21(cascade.y_to_abcd(y))[0] == pytest.approx(0.5, abs=1e-12)


def test_series_impedance_s21():
    z = np.array([50.0, 100j])
    s = cascade.abcd_to_s(cascade.series_impedance(z))
    assert s[:, 1, 0] == pytest.approx(100 / (100 + z))
    assert s[:, 0, 0] == pytest.approx(z / (100 + z))
    assert cascade.s21(cascade.series_impedance(z), z0=25.0) == pytest.approx(50 / (50 + z))


# 50 ohm series and 50 ohm shunt between 50 ohm ends
SERIES, SHUNT = cascade.series_impedance(50.0), cascade.shunt_admittance(1 / 50.0)


@pytest.mark.parametrize("stages, s11, s22, z_out", [
    ((SERIES, SHUNT), 0.2, -0.2, 100 / 3),
    ((SHUNT, SERIES), -0.2, 0.2, 75.0),
])
def test_l_pad_in_both_orders(stages, s11, s22, z_out):
    abcd = cascade.chain(*stages)
    s = cascade.abcd_to_s(abcd)[0]
    assert s[0, 0] == pytest.approx(s11)
    assert s[1, 1] == pytest.approx(s22)
    assert s[1, 0] == pytest.approx(0.4)
    assert cascade.voltage_gain(abcd, 50.0, 50.0)[0] == pytest.approx(0.2)
    assert cascade.transducer_gain(abcd, 50.0, 50.0)[0] == pytest.approx(0.16)
    assert cascade.output_impedance(abcd, 50.0)[0] == pytest.approx(z_out)
    assert cascade.available_gain(abcd, 50.0)[0] == pytest.approx(1 / 6)


def test_chain_over_frequency():
    f = np.array([24e9, 28e9, 39e9])
    line = cascade.series_impedance(2j * np.pi * f * 100e-12)
    both = cascade.chain(line, line)
    assert both[:, 0, 1] == pytest.approx(2j * np.pi * f * 200e-12)


# ---- noise ------------------------------------------------------------------
@pytest.mark.parametrize("stages, nf_db", [
    # F = 1.585 + (10 - 1) / 31.62 = 1.870
    ([(2.0, 15.0), (10.0, 15.0)], 2.7173),
    # F = 10 + (1.585 - 1) / 31.62 = 10.018
    ([(10.0, 15.0), (2.0, 15.0)], 10.0080),
    # F = 1.585 + 9 / 31.62 + (3.981 - 1) / 316.2 = 1.879
    ([(2.0, 15.0), (10.0, 10.0), (6.0, 0.0)], 2.7391),
])
def test_friis(stages, nf_db):
    assert cascade.friis_noise_figure_db(stages) == pytest.approx(nf_db, abs=1e-4)


def test_friis_single_stage():
    assert cascade.friis_noise_factor([(1.5, 100.0)]) == 1.5


# transconductor: matched input, gm = 0.1 S, so 0.05 A per volt of EMF into a short
TRANSCONDUCTOR = np.array([[[1 / 50, 0.0], [0.1, 2e-3]]])


def test_series_resistor_seen_from_both_ends():
    y = np.array([[[1 / 150, -1 / 150], [-1 / 150, 1 / 150]]])
    assert cascade.port_output_admittance(y)[0] == pytest.approx(1 / 200)
    assert cascade.short_circuit_transfer(y)[0] == pytest.approx(1 / 200)


def test_transconductor_inverts():
    assert cascade.short_circuit_transfer(TRANSCONDUCTOR)[0] == pytest.approx(-0.05)
    assert cascade.port_output_admittance(TRANSCONDUCTOR)[0] == pytest.approx(2e-3)


@pytest.mark.parametrize("output", [2e-3, -2e-3])
def test_junction_noise_against_friis(output):
    # an 80 ohm shunt at the junction adds 1 / (80 * 0.05^2 * 50) = 0.1, with
    # G1 = |H|^2 Z0 / G and F2 = 1 + (1/80) / G taken as exchangeable for G < 0
    transfer, shunt = 0.05, 80.0
    current = np.sqrt(4 * cascade.BOLTZMANN * cascade.T0 / shunt)
    found = cascade.junction_noise_factor(2.0, current, transfer)
    assert found == pytest.approx(2.1, rel=1e-9)
    gain = transfer ** 2 * 50 / output
    assert cascade.friis_noise_factor([(2.0, gain), (1 + 1 / (shunt * output), 1.0)]) \
        == pytest.approx(found, rel=1e-9)


# ---- split cascade through ngspice ------------------------------------------
# A matched transconductor (F1 = 2, H = 0.05 A/V) drives a junction of
# negative output conductance, where an 80 ohm shunt adds 0.1: F = 2.1.
CASCADE = """* {title}
.option temp=16.85
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0
rin     in 0 50
gfront  junction 0 in 0 {gm}
{junction}
gback   out 0 junction 0 0.05
rload   out 0 50 noisy=0
.control
set wr_singlescale
noise v({output}) {reference} lin 2 28e9 28.001e9
setplot noise1
wrdata {title}.txt inoise_spectrum
.endc
.end
"""
BACK = "gout junction 0 junction 0 -2e-3\ncout junction 0 50f\nrshunt junction 0 80"


def noise_run(folder, title, **fields):
    (folder / f"{title}.cir").write_text(CASCADE.format(title=title, **fields))
    run = subprocess.run(["ngspice", "-b", f"{title}.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=120, env={**os.environ, "HOME": str(folder)})
    assert run.returncode == 0, run.stdout + run.stderr
    return noise.density_at(folder / f"{title}.txt", 28e9)


def test_split_cascade_matches_whole(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    whole = noise_run(tmp_path, "whole", gm=0.1, junction=BACK, output="out",
                      reference="vsource")
    front = noise_run(tmp_path, "front", gm=0.1, junction="rsense junction 0 1e-3 noisy=0",
                      output="junction", reference="vsource")
    back = noise_run(tmp_path, "back", gm=0.0, junction=BACK + "\nisource 0 junction dc 0 ac 1",
                     output="out", reference="isource")
    assert noise.nf_db(front) == pytest.approx(10 * np.log10(2), abs=1e-3)
    assert back == pytest.approx(np.sqrt(4 * cascade.BOLTZMANN * cascade.T0 / 80), rel=1e-3)
    split = cascade.junction_noise_factor(cascade.db_to_ratio(noise.nf_db(front)), back, 0.05)
    assert cascade.ratio_to_db(split) == pytest.approx(noise.nf_db(whole), abs=1e-3)
    assert noise.nf_db(whole) == pytest.approx(10 * np.log10(2.1), abs=1e-3)


def test_noise_point_missing_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 2.800000e+10  1.5e-09\n")
    assert noise.density_at(path, 28e9) == 1.5e-09
    with pytest.raises(ReaderError, match="no noise point at 39 GHz"):
        noise.density_at(path, 39e9)


# ---- third-order intercept --------------------------------------------------
@pytest.mark.parametrize("stages, iip3_dbm", [
    # 1/IIP3 = 1/0.1 + 10/1 per mW
    ([(-10.0, 10.0), (0.0, 0.0)], -13.0103),
    # 1/IIP3 = 1/1 + 10/0.1 per mW
    ([(0.0, 10.0), (-10.0, 0.0)], -20.0432),
])
def test_iip3_cascade(stages, iip3_dbm):
    assert cascade.cascade_iip3_dbm(stages) == pytest.approx(iip3_dbm, abs=1e-4)


def test_intercept_of_exact_cubic():
    g0, g1, g2, g3 = 2.0, 0.05, 0.3, -0.7
    bias = 0.8
    x = np.linspace(0.5, 1.1, 301)
    u = x - bias
    y = g0 + g1 * u + g2 * u ** 2 + g3 * u ** 3
    assert cascade.cubic_fit(x, y, bias, 0.2) == pytest.approx((g0, g1, g2, g3), rel=1e-9)
    assert cascade.fitted_iip3_amplitude(x, y, bias, 0.2) == pytest.approx(0.308607, rel=1e-5)
    assert cascade.iip3_amplitude(g1, g3) == pytest.approx(np.sqrt(4 / 3 * 0.05 / 0.7))


def test_intercept_of_differential_pair():
    # tanh(x) = x - x^3/3 with x = v/(2 Vt): g1 = 1/(2 Vt), g3 = -1/(24 Vt^3),
    # so A^2 = 4/3 * 12 Vt^2 and A_IIP3 = 4 Vt
    vt = 0.025852
    v = np.linspace(-0.05, 0.05, 2001)
    amplitude = cascade.fitted_iip3_amplitude(v, np.tanh(v / (2 * vt)), 0.0, 5e-3)
    assert amplitude == pytest.approx(4 * vt, rel=5e-3)


def test_intercept_of_single_transistor():
    # exp(v/Vt): g1 = 1/Vt, g3 = 1/(6 Vt^3) relative to the bias current,
    # so A^2 = 4/3 * 6 Vt^2 and A_IIP3 = sqrt(8) Vt
    vt = 0.025852
    v = np.linspace(0.7, 0.9, 2001)
    amplitude = cascade.fitted_iip3_amplitude(v, 1e-16 * np.exp(v / vt), 0.8, 5e-3)
    assert amplitude == pytest.approx(np.sqrt(8) * vt, rel=5e-3)


def test_fit_window_checks():
    x = np.linspace(0, 1, 101)
    with pytest.raises(ModelError, match="outside"):
        cascade.cubic_fit(x, x ** 3, 0.9, 0.2)
    with pytest.raises(ModelError, match="points"):
        cascade.cubic_fit(x, x ** 3, 0.5, 0.02)


def test_dbm_helpers():
    assert cascade.amplitude_to_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert cascade.watt_to_dbm(1e-3) == pytest.approx(0.0)
    assert cascade.dbm_to_watt(-30.0) == pytest.approx(1e-6)


# ---- block results ----------------------------------------------------------
AC_HEADER = " frequency y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im\n"
AC_ROWS = (" 2.8e+10 1 2 3 4 5 6 7 8\n"
           " 3.9e+10 1.5 2 3 4 5 6 7 -8\n")
DC_TEXT = (" v-sweep  i(vout)  v(mid)\n"
           " 0.70  1.0e-4  1.20\n"
           " 0.75  2.0e-4  1.10\n"
           " 0.80  4.0e-4  0.90\n")


def test_two_port_read(tmp_path):
    path = tmp_path / "block.txt"
    path.write_text(AC_HEADER + AC_ROWS)
    f, y = blocks.read_two_port(path)
    assert f == pytest.approx([28e9, 39e9])
    assert y.shape == (2, 2, 2)
    assert y[0, 0, 1] == 3 + 4j
    assert y[0, 1, 0] == 5 + 6j
    assert y[1, 1, 1] == 7 - 8j


def test_columns_read(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(DC_TEXT)
    v, columns = blocks.read_columns(path, ["i(vout)"])
    assert v == pytest.approx([0.70, 0.75, 0.80])
    assert columns["i(vout)"] == pytest.approx([1e-4, 2e-4, 4e-4])


@pytest.mark.parametrize("text, message", [
    (None, "no such"),
    ("", "empty"),
    (AC_HEADER, "no data rows"),
    (AC_HEADER + AC_ROWS[:40], "truncated"),
    (AC_HEADER + AC_ROWS + " 4.3e+10 1 2 3\n", "4 fields, not 9"),
    (AC_HEADER + AC_ROWS.replace("5 6 7 -8", "5 six 7 -8"), "not numeric"),
    (AC_HEADER + AC_ROWS.replace("3.9e+10", "2.0e+10"), "does not rise"),
    (AC_HEADER + AC_ROWS.replace("5 6 7 -8", "5 nan 7 -8"), "not finite"),
    (AC_HEADER.replace("y21_im", "y21_imag") + AC_ROWS, "no column y21_im"),
])
def test_broken_two_port_fails(tmp_path, text, message):
    path = tmp_path / "block.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message) as error:
        blocks.read_two_port(path)
    assert str(path) in str(error.value)


def test_missing_and_complex_columns_fail(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(DC_TEXT)
    with pytest.raises(ModelError, match="no column i\\(vin\\)"):
        blocks.read_columns(path, ["i(vin)"])
    path.write_text(" frequency out out\n 1e9 0.1 0.2\n 2e9 0.1 0.2\n")
    with pytest.raises(ModelError, match="appears 2 times"):
        blocks.read_columns(path, ["out"])


# ---- model decks ------------------------------------------------------------
def test_cut_dut_follows_the_harness():
    whole = decks.fixture("lb").splitlines()[-1].split()
    cut = decks.fixture("hb", cut=True).splitlines()[-1].split()
    header = next(line.split() for line in decks.cut_top_level("hb").splitlines()
                  if line.startswith(".subckt erraband_cut"))
    assert whole[0] == "xdut" and whole[-1] == "erraband"
    assert cut[:len(whole) - 1] == whole[:-1]
    assert cut[-1] == "erraband_cut" and len(cut) == len(header)


def test_harness_without_dut_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "harness.inc").write_text(
        ".subckt erraband_fixture rfin supply\nr1 rfin supply 50\n.ends erraband_fixture\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(decks.DeckError, match="one xdut line"):
        decks.fixture("lb")


def test_top_level_header_on_two_lines_fails(monkeypatch):
    # the cut's ports are appended to the header line, so a continued header
    # would shift every pin after it
    header = (".subckt erraband rfin rfout_lb iref vcc\n+ vss_in vss\n"
              "xsplit split pri_lb pri_hb en_lb en_hb vss_in vss lna_split\n"
              "xcas_lb pri_lb sec_lb vb4_lb emit4_lb coll_lb rfout_lb cascode_lb\n"
              ".ends erraband")
    monkeypatch.setattr(decks, "top_level", lambda: header)
    with pytest.raises(decks.DeckError, match="one line"):
        decks.cut_top_level("lb")
