# =============================================================================
# blocks.py  Block results written by the model benches
# =============================================================================
from pathlib import Path

import numpy as np

TWO_PORT_COLUMNS = ["y11_re", "y11_im", "y12_re", "y12_im",
                    "y21_re", "y21_im", "y22_re", "y22_im"]


class ModelError(Exception):
    pass


# ---- wrdata text ------------------------------------------------------------
def read_table(path):
    """Column names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such block result")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise ModelError(f"{path}: file ends in the middle of a line (truncated)")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ModelError(f"{path}: empty file, no column names")
    names = lines[0][1]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ModelError(f"{path}: line {number} has {len(fields)} fields, "
                             f"not {len(names)} as named on line 1")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the scale {names[0]} does not rise")
    return names, data


def read_columns(path, names):
    """Scale (first column) and a dict of the named columns."""
    if isinstance(names, str):
        names = [names]
    header, data = read_table(path)
    columns = {}
    for name in names:
        hits = [index for index, found in enumerate(header) if found.lower() == name.lower()]
        if not hits:
            raise ModelError(f"{path}: no column {name} (columns are {' '.join(header)})")
        # wrdata names a complex vector twice, once over each part
        if len(hits) > 1:
            raise ModelError(f"{path}: column {name} appears {len(hits)} times; "
                             f"write real and imaginary parts under their own names")
        columns[name] = data[:, hits[0]]
    return data[:, 0], columns


# ---- two-port admittance ----------------------------------------------------
def read_two_port(path):
    """Frequencies (Hz) and Y (S), shape (n, 2, 2), of an AC block result."""
    f, columns = read_columns(path, TWO_PORT_COLUMNS)
    parts = [columns[name] for name in TWO_PORT_COLUMNS]
    values = [real + 1j * imag for real, imag in zip(parts[0::2], parts[1::2])]
    y = np.stack(values, axis=-1).reshape(len(f), 2, 2)
    return f, y
