# =============================================================================
# blocks.py  Block results written by the model benches
# =============================================================================
import numpy as np

from rf import tone
from rf.sparams import ReaderError

TWO_PORT_COLUMNS = ["y11_re", "y11_im", "y12_re", "y12_im",
                    "y21_re", "y21_im", "y22_re", "y22_im"]


class ModelError(Exception):
    pass


# ---- wrdata text ------------------------------------------------------------
def read_table(path):
    """Column names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return tone.read_table(path)
    except ReaderError as error:
        raise ModelError(str(error)) from None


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
