# =============================================================================
# network.py  Coupled interstage network of one band
# =============================================================================
from typing import NamedTuple

import numpy as np
from scipy.linalg import eigh

from model.blocks import ModelError


class Pole(NamedTuple):
    frequency: float            # Hz
    mode: str                   # even, odd or mixed
    voltages: np.ndarray        # hot-end voltages (port 1, port 2)


# ---- coils ------------------------------------------------------------------
def coil_resistance(inductance, fc, q=10.0):
    """Series R (ohm) giving quality factor q at fc (Hz)."""
    return 2 * np.pi * fc * inductance / q


def hot_mutual(lp, ls, k):
    """Mutual inductance (H) seen from the hot ends, positive for k < 0."""
    if not -1 < k < 1:
        raise ModelError(f"coupling k = {k:g} lies outside (-1, 1)")
    return -k * np.sqrt(lp * ls)


def coil_impedance(f, lp, ls, k, rp=0.0, rs=0.0):
    """Z (ohm), shape (n, 2, 2), seen from the hot ends with the cold ends grounded."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    mh = hot_mutual(lp, ls, k)
    z = np.empty((jw.size, 2, 2), dtype=complex)
    z[:, 0, 0] = rp + jw * lp
    z[:, 0, 1] = jw * mh
    z[:, 1, 0] = jw * mh
    z[:, 1, 1] = rs + jw * ls
    return z


def coil_admittance(f, lp, ls, k, rp=0.0, rs=0.0):
    """Y (S), shape (n, 2, 2), of the coupled coils alone."""
    return np.linalg.inv(coil_impedance(f, lp, ls, k, rp, rs))


# ---- whole network ----------------------------------------------------------
def network_admittance(f, lp, ls, k, cp, rp=0.0, rs=0.0, c1=0.0, c2=0.0,
                       g1=0.0, g2=0.0, y1=0.0, y2=0.0):
    """Y (S) of the coils, Cp between the hot ends and the shunts at each hot end.

    c1, g1, y1 load port 1 (collector), c2, g2, y2 port 2 (cascode base);
    y1 and y2 may be complex arrays over f.
    """
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    y = coil_admittance(f, lp, ls, k, rp, rs)

    # coupling capacitor
    y[:, 0, 0] += jw * cp
    y[:, 1, 1] += jw * cp
    y[:, 0, 1] -= jw * cp
    y[:, 1, 0] -= jw * cp

    # hot-end shunts
    y[:, 0, 0] += g1 + jw * c1 + y1
    y[:, 1, 1] += g2 + jw * c2 + y2
    return y


def transimpedance(f, lp, ls, k, cp, **shunts):
    """Z21 (ohm): port-2 voltage per ampere into port 1."""
    return np.linalg.inv(network_admittance(f, lp, ls, k, cp, **shunts))[:, 1, 0]


# ---- transmission zero ------------------------------------------------------
def bridge_inductance(lp, ls, k):
    """Lb (H) of the pi equivalent, or None for k >= 0 (no inductive bridge)."""
    mh = hot_mutual(lp, ls, k)
    if mh <= 0:
        return None
    return lp * ls * (1 - k ** 2) / mh


def zero_frequency(lp, ls, k, cp):
    """Lossless transmission zero (Hz), where Lb resonates with Cp; None for k >= 0."""
    lb = bridge_inductance(lp, ls, k)
    if lb is None or cp <= 0:
        return None
    return 1 / (2 * np.pi * np.sqrt(lb * cp))


def notch_depth_db(f_low, f_high, lp, ls, k, cp, points=2001, **shunts):
    """|Z21| at its passband peak over |Z21| at the lossless zero, in dB."""
    fz = zero_frequency(lp, ls, k, cp)
    if fz is None:
        raise ModelError(f"no transmission zero with k = {k:g} and Cp = {cp:g} F")
    if not 0 < f_low < f_high:
        raise ModelError(f"passband {f_low:g} to {f_high:g} Hz is out of order")
    passband = np.linspace(f_low, f_high, points)
    peak = np.max(np.abs(transimpedance(passband, lp, ls, k, cp, **shunts)))
    floor = np.abs(transimpedance([fz], lp, ls, k, cp, **shunts)[0])
    if floor == 0:
        return float("inf")
    return float(20 * np.log10(peak / floor))


# ---- natural frequencies ----------------------------------------------------
def natural_frequencies(lp, ls, k, c1, c2, cp):
    """The two lossless poles with the hot ends open, lowest first.

    Gamma v = w^2 C v, Gamma the inverse inductance matrix, C the nodal one.
    """
    if c1 <= 0 or c2 <= 0:
        raise ModelError("node capacitances c1 and c2 must be positive")
    mh = hot_mutual(lp, ls, k)
    gamma = np.linalg.inv([[lp, mh], [mh, ls]])
    capacitance = np.array([[c1 + cp, -cp], [-cp, c2 + cp]])
    w2, vectors = eigh(gamma, capacitance)

    # Unequal coils or nodes can make both modes swing in phase, when the zero
    # falls between the two uncoupled node resonances; neither is odd then.
    in_phase = [vectors[0, i] * vectors[1, i] > 0 for i in range(2)]
    if all(in_phase):
        modes = ["mixed", "mixed"]
    else:
        modes = ["even" if phase else "odd" for phase in in_phase]
    poles = []
    for i in range(2):
        voltages = vectors[:, i] / np.max(np.abs(vectors[:, i]))
        poles.append(Pole(float(np.sqrt(w2[i]) / (2 * np.pi)), modes[i], voltages))
    return poles
