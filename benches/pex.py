# =============================================================================
# pex.py  Schematic and extracted figures side by side
# =============================================================================
import csv
import sys
from pathlib import Path

from benches.table import read_figures
from rf.sparams import ReaderError


def read_values(path):
    """Row and corner to (value, netlist) from a values.csv left by signoff."""
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ReaderError(f"{path}: not a values file of signoff")
    values = {}
    for row in rows:
        if row["value"] == "":
            continue
        try:
            values[(row["row"], row["where"])] = (float(row["value"]), row["unit"], row["netlist"])
        except ValueError:
            raise ReaderError(f"{path}: value {row['value']!r} of {row['row']} is not a number") from None
    if not values:
        raise ReaderError(f"{path}: no figure in it")
    return values


def compare(schematic, extracted):
    """Lines of a table of the figures that both runs measured."""
    shared = [key for key in schematic if key in extracted]
    if not shared:
        raise ReaderError("the two runs share no figure")
    missing = sorted(set(schematic) ^ set(extracted))
    if missing:
        raise ReaderError(f"only one run has {', '.join(f'{row} at {where}' for row, where in missing)}")
    lines = [f"{'row':<20} {'corner':<10} {'schematic':>10} {'extracted':>10} {'change':>8}  unit"]
    for key in shared:
        before, unit, _ = schematic[key]
        after, _, _ = extracted[key]
        lines.append(f"{key[0]:<20} {key[1]:<10} {before:>10.4f} {after:>10.4f} {after - before:>+8.4f}  {unit}")
    return lines


def read_printed(path):
    """Figures printed as "name = number" by a bench's post script."""
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such log")
    figures = {}
    for name, value in read_figures(path).items():
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReaderError(f"{path}: {name} = {value!r} is not a figure") from None
    if not figures:
        raise ReaderError(f"{path}: no figure in it")
    return figures


def compare_states(schematic, extracted, states=(0, 8)):
    """Lines of gain, phase, NF and S11 of some gain states from the steps benches, both bands."""
    lines = [f"{'state figure':<20} {'band':<10} {'schematic':>10} {'extracted':>10} {'change':>8}  unit"]
    for band in ("lb", "hb"):
        before = read_printed(Path(schematic) / f"steps_{band}" / "typ" / "post.log")
        after = read_printed(Path(extracted) / f"steps_{band}" / "typ" / "post.log")
        for state in states:
            for figure, unit in (("gain", "dB"), ("phase", "deg"), ("nf", "dB"), ("s11", "dB")):
                name = f"{figure}_{state}_{unit.lower()}"
                if name not in before or name not in after:
                    raise ReaderError(f"steps_{band}: {name} was not printed by both runs")
                lines.append(f"{name:<20} {band:<10} {before[name]:>10.4f} {after[name]:>10.4f} "
                             f"{after[name] - before[name]:>+8.4f}  {unit}")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.pex SCHEMATIC_SPEC_DIR EXTRACTED_SPEC_DIR")
    schematic, extracted = (Path(folder) for folder in sys.argv[1:])
    try:
        lines = compare(read_values(schematic / "values.csv"), read_values(extracted / "values.csv"))
        lines += [""] + compare_states(schematic, extracted)
    except ReaderError as error:
        sys.exit(f"error: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
