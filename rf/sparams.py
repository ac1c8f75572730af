# =============================================================================
# sparams.py  Touchstone reader and two-port figures
# =============================================================================
from pathlib import Path

import numpy as np
import skrf


class ReaderError(Exception):
    pass


# ---- reading ----------------------------------------------------------------
def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such Touchstone file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise ReaderError(f"{path}: file ends in the middle of a line (truncated)")

    # every data line must hold a frequency and four complex pairs
    rows = [line.split("!")[0].split() for line in text.splitlines()]
    rows = [row for row in rows if row and not row[0].startswith("#")]
    for number, row in enumerate(rows, 1):
        if len(row) != 9:
            raise ReaderError(f"{path}: data line {number} has {len(row)} fields, not 9")
        try:
            [float(field) for field in row]
        except ValueError:
            raise ReaderError(f"{path}: data line {number} is not numeric") from None
    if len(rows) < 2:
        raise ReaderError(f"{path}: fewer than two frequency points")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ReaderError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2:
        raise ReaderError(f"{path}: {network.nports} ports, a two-port is expected")
    if np.any(np.diff(network.f) <= 0):
        raise ReaderError(f"{path}: frequencies do not rise")
    return network


def check_forward(network):
    """Refuse a file whose reverse transmission exceeds its forward one."""
    forward = np.median(np.abs(network.s[:, 1, 0]))
    reverse = np.median(np.abs(network.s[:, 0, 1]))
    if reverse > forward * (1 + 1e-9):
        raise ReaderError(
            f"|S12| ({reverse:.3g}) exceeds |S21| ({forward:.3g}): ports look swapped")
    return network


# ---- values at a frequency and over a band ----------------------------------
def _at(network, frequency, i, j):
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise ReaderError(f"{frequency / 1e9:g} GHz lies outside the sweep "
                          f"({f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz)")
    s = network.s[:, i, j]
    return np.interp(frequency, f, s.real) + 1j * np.interp(frequency, f, s.imag)


def _band(network, f_low, f_high):
    """Indices inside [f_low, f_high] and the two band edges."""
    if f_low >= f_high:
        raise ReaderError("band edges out of order")
    _at(network, f_low, 0, 0)
    _at(network, f_high, 0, 0)
    inside = (network.f >= f_low) & (network.f <= f_high)
    return np.flatnonzero(inside)


def db(value):
    return 20 * np.log10(np.abs(value))


def gain_db(network, frequency):
    return float(db(_at(network, frequency, 1, 0)))


def rejection_db(network, f_own, f_other):
    return gain_db(network, f_own) - gain_db(network, f_other)


def _max_db(network, i, j, f_low, f_high):
    edges = [_at(network, f, i, j) for f in (f_low, f_high)]
    inside = network.s[_band(network, f_low, f_high), i, j]
    return float(np.max(db(np.concatenate([inside, edges]))))


def s11_max_db(network, f_low, f_high):
    return _max_db(network, 0, 0, f_low, f_high)


def s22_max_db(network, f_low, f_high):
    return _max_db(network, 1, 1, f_low, f_high)


def gain_peak_ghz(network, f_low, f_high):
    """Sweep point of the highest |S21| within [f_low, f_high], in GHz."""
    inside = _band(network, f_low, f_high)
    peak = inside[np.argmax(np.abs(network.s[inside, 1, 0]))]
    return float(network.f[peak] / 1e9)


def mu(network):
    """Edwards-Sinsky mu, one value a frequency.

    It is the distance from the centre of the load plane's Smith chart to the
    nearest unstable load, and is the mu of the specification's stability row.
    """
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_prime(network):
    """Edwards-Sinsky mu', the same distance in the source plane."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + np.abs(s12 * s21))


def lowest(network, values, f_low, f_high):
    """Lowest of one value a sweep point within [f_low, f_high], and its frequency in GHz."""
    inside = _band(network, f_low, f_high)
    if not np.all(np.isfinite(values[inside])):
        raise ReaderError("the sweep holds a value that is not finite")
    worst = inside[np.argmin(values[inside])]
    return float(values[worst]), float(network.f[worst] / 1e9)


def mu_min(network, f_low, f_high):
    return lowest(network, mu(network), f_low, f_high)[0]


def mu_min_ghz(network, f_low, f_high):
    return lowest(network, mu(network), f_low, f_high)[1]


def mu_prime_min(network, f_low, f_high):
    return lowest(network, mu_prime(network), f_low, f_high)[0]


def mu_prime_min_ghz(network, f_low, f_high):
    return lowest(network, mu_prime(network), f_low, f_high)[1]
