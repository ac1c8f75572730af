# =============================================================================
# source.py  Netlist source of each cell of a configuration
# =============================================================================
import sys
import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def read_tables(path, root):
    """The configuration and the files it includes, in include order."""
    path = root / path
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    includes = table.get("include", [])
    tables = [table]
    for include in [includes] if isinstance(includes, str) else includes:
        tables += read_tables(include, root)
    return tables


def cell_sources(path, root=Path(".")):
    """Each cell of [library] in order, with 'extracted' where its [[cell]] has a layout."""
    tables = read_tables(path, root)
    cells = [cell for table in tables for cell in table.get("library", {}).get("cells", [])]
    if not cells:
        raise ConfigError(f"{root / path}: [library] lists no cells")
    drawn = {entry["name"] for table in tables for entry in table.get("cell", [])
             if "layout" in entry}
    unknown = drawn - set(cells)
    if unknown:
        raise ConfigError(f"{root / path}: [[cell]] {', '.join(sorted(unknown))} is not in [library]")
    return {cell: "extracted" if cell in drawn else "schematic" for cell in cells}


def describe(sources):
    """'extracted (a, b), schematic (c)' in the order of the library."""
    parts = []
    for kind in ("extracted", "schematic"):
        cells = [cell for cell, source in sources.items() if source == kind]
        if cells:
            parts.append(f"{kind} ({', '.join(cells)})")
    return ", ".join(parts)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rf.source CONFIG")
    try:
        print(describe(cell_sources(argv[1])))
    except ConfigError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
