# =============================================================================
# table.py  Bench figures by corner from a signoff run folder
# =============================================================================
import sys
from pathlib import Path

CORNERS = ["typ", "slow", "slow_cold", "fast"]


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = value.strip()
    return figures


def table(folder, bench):
    runs = {corner: folder / bench / corner / "post.log" for corner in CORNERS}
    missing = [corner for corner, path in runs.items() if not path.is_file()]
    if missing:
        raise SystemExit(f"error: no {bench} run at {', '.join(missing)} in {folder}")
    figures = {corner: read_figures(path) for corner, path in runs.items()}
    names = list(figures["typ"])
    lines = [f"{bench:<20}" + "".join(f"{corner:>12}" for corner in CORNERS)]
    for name in names:
        lines.append(f"{name:<20}" + "".join(f"{figures[c].get(name, '-'):>12}" for c in CORNERS))
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m benches.table RUN_FOLDER BENCH [BENCH ...]")
    folder = Path(argv[1])
    print("\n\n".join(table(folder, bench) for bench in argv[2:]))


if __name__ == "__main__":
    main(sys.argv)
