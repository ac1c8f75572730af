# =============================================================================
# summary.py  Datasheet summary table from a sign-off run
# =============================================================================
import sys
import tomllib
from pathlib import Path

from benches.pex import read_values
from rf.sparams import ReaderError

ROOT = Path(__file__).resolve().parents[1]


# ---- configuration ----------------------------------------------------------
def read_rows(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReaderError(f"{config}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_rows(include)
    return rows + data.get("spec", [])


def pending_rows(name):
    """Rows on signoff/pending under NAME:spec:ROW."""
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows.add(parts[2])
    return rows


# ---- table ------------------------------------------------------------------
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
    if "min" in row and "max" not in row:
        return min(figures, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(figures, key=lambda item: item[1])
    return min(figures, key=lambda item: min(item[1] - row["min"], row["max"] - item[1]))


# Command benches whose figures do not come from the simulated netlist
SOURCES = {"model": "model", "logic": "RTL and gates", "flow": "routed decoder"}


def summary(config, values_path, name, source):
    """Rows with their worst figures; source names the netlist of the simulated rows."""
    values = read_values(values_path)
    pending = pending_rows(name)
    lines = []
    for row in read_rows(config):
        figures = [(where, value) for (row_name, where), (value, _, _) in values.items()
                   if row_name == row["name"]]
        if not figures:
            lines.append((row["name"], limit_text(row), "not run", "", "", ""))
            continue
        where, value = worst(row, figures)
        bench = row["figure"].split(".", 1)[0]
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        status = "met" if met else ("missed, pending" if row["name"] in pending else "missed")
        if row.get("stretch"):
            status += ", stretch"
        lines.append((row["name"], limit_text(row), f"{value:.4g} {row.get('unit', '')}".strip(),
                      where, SOURCES.get(bench, source), status))
    return lines


def rst(lines):
    header = ("Row", "Limit", "Worst", "Corner", "Source", "Status")
    text = [".. list-table::", "   :header-rows: 1", "   :widths: 28 16 16 18 11 11", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m benches.summary CONFIG VALUES_CSV NAME SOURCE")
    config, values_path, name, source = sys.argv[1:]
    try:
        print(rst(summary(config, values_path, name, source)))
    except ReaderError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
