# =============================================================================
# noise.py  Noise figure from ngspice .noise output
# =============================================================================
from pathlib import Path

import numpy as np

from rf.sparams import ReaderError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def read_inoise(path):
    """Frequency and input-referred noise density (V/sqrt(Hz)) written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such noise file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise ReaderError(f"{path}: file ends in the middle of a line (truncated)")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReaderError(f"{path}: line {number} is not numeric") from None
        if len(values) != 2:
            raise ReaderError(f"{path}: line {number} has {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < 1:
        raise ReaderError(f"{path}: no noise data")
    data = np.array(rows)
    if np.any(data[:, 1] < 0) or not np.all(np.isfinite(data)):
        raise ReaderError(f"{path}: negative or non-finite noise density")
    return data[:, 0], data[:, 1]


def nf_db(inoise, source_ohm=50.0):
    """Source and load silent in the run; the source's own noise is added at 290 K."""
    source = 4 * BOLTZMANN * T0 * source_ohm
    return 10 * np.log10(1 + np.asarray(inoise) ** 2 / source)


def density_at(path, frequency):
    """Input-referred density at one frequency, V or A per sqrt(Hz) as the run's source."""
    f, inoise = read_inoise(path)
    hits = np.flatnonzero(np.isclose(f, frequency, rtol=1e-6))
    if hits.size == 0:
        raise ReaderError(f"{path}: no noise point at {frequency / 1e9:g} GHz")
    return float(inoise[hits[0]])


def nf_at(path, frequency, source_ohm=50.0):
    return float(nf_db(density_at(path, frequency), source_ohm))
