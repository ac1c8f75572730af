# =============================================================================
# cascade.py  Two-port chains, noise and intercept cascades
# =============================================================================
import numpy as np

from model.blocks import ModelError
from rf.noise import BOLTZMANN, T0

Z0 = 50.0


# ---- matrix forms -----------------------------------------------------------
# Every two-port is an array of shape (n, 2, 2) over the frequency axis.
def _matrix(m11, m12, m21, m22):
    m11, m12, m21, m22 = np.broadcast_arrays(*map(np.atleast_1d, (m11, m12, m21, m22)))
    rows = [np.stack([m11, m12], axis=-1), np.stack([m21, m22], axis=-1)]
    return np.stack(rows, axis=-2).astype(complex)


def _elements(m):
    return m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]


def y_to_abcd(y):
    y11, y12, y21, y22 = _elements(y)
    det = y11 * y22 - y12 * y21
    return _matrix(-y22 / y21, -1 / y21, -det / y21, -y11 / y21)


def abcd_to_y(abcd):
    a, b, c, d = _elements(abcd)
    det = a * d - b * c
    return _matrix(d / b, -det / b, -1 / b, a / b)


def series_impedance(z):
    return _matrix(1, z, 0, 1)


def shunt_admittance(y):
    return _matrix(1, 0, y, 1)


def chain(*stages):
    """ABCD of stages in signal order, first at the source."""
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


# ---- S-parameters -----------------------------------------------------------
def abcd_to_s(abcd, z0=Z0):
    a, b, c, d = _elements(abcd)
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return _matrix(s11, s12, s21, s22)


def s21(abcd, z0=Z0):
    return abcd_to_s(abcd, z0)[:, 1, 0]


# ---- terminated gains -------------------------------------------------------
def voltage_gain(abcd, z_source, z_load):
    """V(load) / EMF of the source."""
    a, b, c, d = _elements(abcd)
    return z_load / (a * z_load + b + z_source * (c * z_load + d))


def transducer_gain(abcd, z_source, z_load):
    """Power into the load over the power available from the source, linear."""
    av = voltage_gain(abcd, z_source, z_load)
    return 4 * np.real(z_source) * np.real(1 / z_load) * np.abs(av) ** 2


def output_impedance(abcd, z_source):
    """Impedance (ohm) seen back into port 2 with the source at port 1."""
    a, b, c, d = _elements(abcd)
    return (d * z_source + b) / (c * z_source + a)


def available_gain(abcd, z_source):
    """Power available at port 2 over the power available from the source, linear."""
    a, _, c, _ = _elements(abcd)
    open_circuit = 1 / (a + z_source * c)
    z_out = output_impedance(abcd, z_source)
    return np.abs(open_circuit) ** 2 * np.real(z_source) / np.real(z_out)


# ---- noise ------------------------------------------------------------------
def db_to_ratio(value_db):
    return 10 ** (np.asarray(value_db) / 10)


def ratio_to_db(ratio):
    return 10 * np.log10(ratio)


def friis_noise_factor(stages):
    """Noise factor of (noise factor, available gain) pairs in signal order, linear."""
    (total, gain), rest = stages[0], stages[1:]
    for factor, stage_gain in rest:
        total += (factor - 1) / gain
        gain *= stage_gain
    return total


def friis_noise_figure_db(stages_db):
    """Noise figure (dB) of (NF dB, gain dB) pairs in signal order."""
    stages = [(db_to_ratio(nf), db_to_ratio(gain)) for nf, gain in stages_db]
    return float(ratio_to_db(friis_noise_factor(stages)))


def port_output_admittance(y, z_source=Z0):
    """Admittance (S) seen back into port 2 of a Y two-port with the source at port 1."""
    y11, y12, y21, y22 = _elements(y)
    return y22 - y12 * y21 / (y11 + 1 / z_source)


def short_circuit_transfer(y, z_source=Z0):
    """Current (A) into a short at port 2 per volt of source EMF."""
    y11, _, y21, _ = _elements(y)
    return -y21 / (1 + z_source * y11)


def junction_noise_factor(first, current, transfer, z_source=Z0):
    """Noise factor of two stages, the second's own noise a current at their junction.

    F = F1 + i2^2 / (4 k T0 Rs |H|^2), with i2 the second stage's input noise
    current (A/sqrt(Hz)) while the first stage's output admittance terminates
    it, and H the first stage's short-circuit current per volt of source EMF.
    This is Friis's F1 + (F2 - 1) / G1 with the first stage's exchangeable
    gain, so it also holds where that stage's output conductance is negative.
    """
    source = 4 * BOLTZMANN * T0 * np.real(z_source)
    return first + np.abs(current) ** 2 / (source * np.abs(transfer) ** 2)


# ---- third-order intercept --------------------------------------------------
def iip3_amplitude(g1, g3):
    """Input amplitude (peak, per tone) where the IM3 products reach the fundamental."""
    if g3 == 0:
        raise ModelError("g3 is zero: no third-order intercept")
    return float(np.sqrt(4 / 3 * abs(g1 / g3)))


def cubic_fit(x, y, bias, half_width):
    """g0..g3 of y = g0 + g1*u + g2*u^2 + g3*u^3, u = x - bias, fitted over |u| <= half_width."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not (x.min() <= bias - half_width and bias + half_width <= x.max()):
        raise ModelError(f"fit window {bias - half_width:g} to {bias + half_width:g} "
                         f"lies outside the sweep ({x.min():g} to {x.max():g})")
    u = x - bias
    inside = np.abs(u) <= half_width
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"only {np.count_nonzero(inside)} points inside the fit window, "
                         f"at least 8 are needed")
    g3, g2, g1, g0 = np.polyfit(u[inside], y[inside], 3)
    return g0, g1, g2, g3


def fitted_iip3_amplitude(x, y, bias, half_width):
    """Intercept amplitude of a transfer curve from its cubic fit around the bias."""
    _, g1, _, g3 = cubic_fit(x, y, bias, half_width)
    return iip3_amplitude(g1, g3)


def cascade_iip3(stages):
    """IIP3 (W) of (IIP3 W, power gain) pairs in signal order; the last gain is unused."""
    inverse, gain = 0.0, 1.0
    for intercept, stage_gain in stages:
        inverse += gain / intercept
        gain *= stage_gain
    return 1 / inverse


def amplitude_to_dbm(amplitude, resistance=Z0):
    """Power (dBm) of a sine of peak amplitude (V) in a resistance (ohm)."""
    return watt_to_dbm(amplitude ** 2 / (2 * resistance))


def watt_to_dbm(power):
    return 10 * np.log10(np.asarray(power) / 1e-3)


def dbm_to_watt(power_dbm):
    return 1e-3 * 10 ** (np.asarray(power_dbm) / 10)


def cascade_iip3_dbm(stages_dbm):
    """IIP3 (dBm) of (IIP3 dBm, gain dB) pairs in signal order."""
    stages = [(dbm_to_watt(intercept), db_to_ratio(gain)) for intercept, gain in stages_dbm]
    return float(watt_to_dbm(cascade_iip3(stages)))
