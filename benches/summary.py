# =============================================================================
# summary.py  Rows, limits and worst figures of a sign-off run
# =============================================================================
import tomllib
from pathlib import Path

from rf.sparams import ReaderError

ROOT = Path(__file__).resolve().parents[1]

# Command benches whose figures do not come from the simulated netlist
SOURCES = {"model": "model", "logic": "RTL and gates", "flow": "routed decoder"}


# ---- configuration ----------------------------------------------------------
def read_config(config):
    path = ROOT / config
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReaderError(f"{config}: {error}") from None


def includes(config):
    names = read_config(config).get("include", [])
    return [names] if isinstance(names, str) else names


def read_rows(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    rows = []
    for include in includes(config):
        rows += read_rows(include)
    return rows + read_config(config).get("spec", [])


def read_benches(config):
    benches = []
    for include in includes(config):
        benches += read_benches(include)
    return benches + read_config(config).get("bench", [])


def locked_rows(config):
    """Names of the rows that the configuration takes from its included files."""
    return {row["name"] for include in includes(config) for row in read_rows(include)}


def pending_rows(name):
    """Rows on signoff/pending under NAME:spec:ROW."""
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows.add(parts[2])
    return rows


# ---- judging ----------------------------------------------------------------
def limit_text(row):
    unit = row.get("unit", "")
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g} {unit}".strip())
    if "max" in row:
        bounds.append(f"<= {row['max']:g} {unit}".strip())
    return ", ".join(bounds)


def worst(row, figures):
    """The figure nearest its limit, and where it was taken."""
    if not figures:
        raise ReaderError(f"row {row.get('name', '?')} has no figure")
    if "min" in row and "max" not in row:
        return min(figures, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(figures, key=lambda item: item[1])
    return min(figures, key=lambda item: min(item[1] - row["min"], row["max"] - item[1]))


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def status(row, value, pending):
    text = "met" if met(row, value) else ("missed, pending" if row["name"] in pending else "missed")
    if row.get("stretch"):
        text += ", stretch"
    return text

