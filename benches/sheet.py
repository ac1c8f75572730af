# =============================================================================
# sheet.py  Datasheet and README tables from one sign-off run
# =============================================================================
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import budget, summary
from benches.pex import read_values
from benches.table import read_figures
from rf import source as cell_source
from rf import sparams
from rf.report import BANDS, SWEEP_RANGE
from rf.sparams import ReaderError

ROOT          = summary.ROOT
CONFIG        = "signoff/erraband.toml"
NAME          = "erraband"
CORNER_FILE   = "signoff/corners.limits.toml"
TABLES        = ROOT / "doc" / "tables"
README        = ROOT / "README.md"
README_BEGIN  = ("<!-- results: written by make datasheet, "
                 "edit benches/sheet.py rather than this table -->")
README_END    = "<!-- end of results -->"
STATES        = range(9)
STATE_CORNERS = ("typ", "slow")
MODEL_CORNER  = "slow"
CODES_CORNER  = "typ"
FLOW_CORNER   = "typ"
BUDGET_CORNER = "slow"


# ---- run folder ---------------------------------------------------------------
def read_printed(path):
    """Every "name = number" line of a bench log; anything else under a name is an error."""
    if not path.is_file():
        raise ReaderError(f"{path}: no such log")
    figures = {}
    for name, text in read_figures(path).items():
        try:
            value = float(text)
        except ValueError:
            raise ReaderError(f"{path}: {name} = {text!r} is not a figure") from None
        if not math.isfinite(value):
            raise ReaderError(f"{path}: {name} = {text!r} is not a finite figure")
        figures[name] = value
    if not figures:
        raise ReaderError(f"{path}: no figure in it")
    return figures


def read_signoff_table(path):
    """Rows of signoff's table.md by their about text: worst, where and status."""
    if not path.is_file():
        raise ReaderError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if header[:8] != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise ReaderError(f"{path}: not a table of signoff")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReaderError(f"{path}: line {number} has {len(cells)} cells, not {len(header)}")
        try:
            worst = float(cells[2])
        except ValueError:
            raise ReaderError(f"{path}: line {number}: worst {cells[2]!r} is not a figure") from None
        rows[cells[0]] = {"worst": worst, "where": cells[4], "status": cells[7]}
    return rows


def read_corners(path=CORNER_FILE):
    corners = summary.read_config(path).get("corner", [])
    if not corners:
        raise ReaderError(f"{path}: no corner")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise ReaderError(f"{path}: {len(typical)} corners of process tt, not one")
    return [corner["name"] for corner in corners], typical[0]


class Run:
    """One run folder of signoff run (or signoff sim) on the configuration."""

    def __init__(self, folder, commit, config=CONFIG, name=NAME):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise ReaderError(f"{self.spec}: no run folder (signoff run {config} leaves it)")
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
            raise ReaderError(f"commit {commit!r} is not a short or full hash")
        self.commit = commit
        self.config = config
        self.rows = summary.read_rows(config)
        self.locked = summary.locked_rows(config)
        self.benches = {bench["name"]: bench for bench in summary.read_benches(config)}
        self.pending = summary.pending_rows(name)
        self.corners, self.typical = read_corners()
        self.drawn = {cell for cell, kind in cell_source.cell_sources(config, ROOT).items()
                      if kind == "extracted"}
        self._values = None
        self._table = None
        self._logs = {}
        self._sources = {}

    # ---- names of the run ----
    def verdict(self):
        """Last line of signoff run from report.json, or None for a signoff sim folder."""
        path = self.folder / "report.json"
        if not path.is_file():
            return None
        try:
            verdict = json.loads(path.read_text())["verdict"]
        except (ValueError, KeyError, TypeError):
            raise ReaderError(f"{path}: no verdict in it") from None
        if verdict not in ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"):
            raise ReaderError(f"{path}: verdict {verdict!r} is not one of signoff's")
        return f"SIGNOFF {verdict}"

    def title(self):
        verdict = self.verdict()
        kind = {None: "simulation run (signoff sim)",
                "SIGNOFF PARTIAL": "partial sign-off run"}.get(verdict, "sign-off run")
        return f"{kind} of commit {self.commit}"

    def header(self):
        """Lines that open every generated file: the command and the run."""
        verdict = self.verdict() or "no verdict, as signoff sim gives none"
        return ["Generated by make datasheet (python3 -m benches.sheet). Edit the generator, "
                "not this text.",
                f"Run: {self.folder}, the {self.title()}, {verdict}."]

    # ---- figures ----
    def values(self):
        if self._values is None:
            self._values = read_values(self.spec / "values.csv")
        return self._values

    def expected_wheres(self, row):
        corners = row.get("corners", self.corners if "samples" not in row else [self.typical])
        if "samples" in row:
            return [f"{corner} sample {k}" for corner in corners for k in range(1, row["samples"] + 1)]
        return list(corners)

    def row_figures(self, row):
        """(where, value) of one row at every corner and sample that it must hold at."""
        found = {where: value for (name, where), (value, _, _) in self.values().items()
                 if name == row["name"]}
        expected = self.expected_wheres(row)
        missing = [where for where in expected if where not in found]
        if missing:
            shown = ", ".join(missing[:3])
            if len(missing) > 3:
                shown += f" and {len(missing) - 3} more"
            raise ReaderError(f"{self.spec / 'values.csv'}: no figure of row {row['name']} at {shown}")
        extra = sorted(set(found) - set(expected))
        if extra:
            raise ReaderError(f"{self.spec / 'values.csv'}: row {row['name']} has figures at "
                              f"{', '.join(extra)}, which it does not hold at")
        return [(where, found[where]) for where in expected]

    def signoff_table(self):
        if self._table is None:
            self._table = read_signoff_table(self.spec / "table.md")
        return self._table

    def judged(self, row):
        """Worst figure, where it was taken and its status, checked against table.md."""
        figures = self.row_figures(row)
        where, value = summary.worst(row, figures)
        entry = self.signoff_table().get(row.get("about", row["name"]))
        path = self.spec / "table.md"
        if entry is None:
            raise ReaderError(f"{path}: no row {row['name']}")
        if not math.isclose(entry["worst"], value, rel_tol=2e-4, abs_tol=2e-4):
            raise ReaderError(f"{path}: row {row['name']} reads {entry['worst']:g} at worst, "
                              f"values.csv {value:g}")
        if entry["where"] != where:
            tie = dict(figures).get(entry["where"])
            if tie is None or tie != value:
                raise ReaderError(f"{path}: row {row['name']} is worst at {entry['where']}, "
                                  f"values.csv at {where}")
            where = entry["where"]
        if entry["status"].startswith("met") != summary.met(row, value):
            raise ReaderError(f"{path}: row {row['name']} is {entry['status']!r}, "
                              f"but {value:g} against {summary.limit_text(row)}")
        return value, where, summary.status(row, value, self.pending)

    def bench(self, name):
        if name not in self.benches:
            raise ReaderError(f"{self.config}: no bench {name}")
        return self.benches[name]

    def folder_of(self, bench, corner):
        self.bench(bench)
        path = self.spec / bench / corner
        if not path.is_dir():
            raise ReaderError(f"{path}: no run of bench {bench} at {corner}")
        return path

    def file(self, bench, corner, name):
        path = self.folder_of(bench, corner) / name
        if not path.is_file():
            raise ReaderError(f"{path}: no such file")
        return path

    def log(self, bench, corner):
        """Path and figures of what the bench printed at one corner."""
        key = (bench, corner)
        if key not in self._logs:
            name = "command.log" if "command" in self.bench(bench) else "post.log"
            path = self.folder_of(bench, corner) / name
            self._logs[key] = (path, read_printed(path))
        return self._logs[key]

    def figure(self, bench, corner, name):
        path, figures = self.log(bench, corner)
        if name not in figures:
            raise ReaderError(f"{path}: no figure {name}")
        return figures[name]

    def network(self, bench, corner, name=None):
        path = self.file(bench, corner, name or f"{bench}.s2p")
        return sparams.check_forward(sparams.read_touchstone(path))

    def source(self, bench):
        """'extracted IP' where every drawn cell in the bench's netlist came from its layout."""
        if bench in summary.SOURCES:
            return summary.SOURCES[bench]
        if bench not in self._sources:
            path = self.file(bench, self.typical, "cells.spice")
            marks = dict(re.findall(r"^\* (\w+)(, extracted by Magic)?\s*$", path.read_text(),
                                    flags=re.M))
            drawn = [cell for cell in marks if cell in self.drawn]
            if not drawn:
                raise ReaderError(f"{path}: names none of the drawn cells")
            extracted = all(marks[cell] for cell in drawn)
            self._sources[bench] = "extracted IP" if extracted else "schematic"
        return self._sources[bench]

    def simulated_source(self):
        """The one netlist source of every simulated bench of the configuration."""
        kinds = {self.source(bench) for bench in self.benches if bench not in summary.SOURCES}
        if len(kinds) != 1:
            raise ReaderError(f"{self.spec}: benches simulated from {', '.join(sorted(kinds))}")
        return kinds.pop()


# ---- formatting ---------------------------------------------------------------
def fixed(value, digits, sign=False):
    if not math.isfinite(value):
        raise ReaderError(f"{value!r} is not a finite figure")
    if round(value, digits) == 0:
        value = 0.0
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def list_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        if len(cells) != len(header) or any(not str(cell).strip() for cell in cells):
            raise ReaderError(f"table row {cells[0]!r} has a blank or missing cell")
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text)


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in rows:
        if len(cells) != len(header) or any(not str(cell).strip() for cell in cells):
            raise ReaderError(f"table row {cells[0]!r} has a blank or missing cell")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def worst_text(row, value):
    return f"{value:.4g} {row.get('unit', '')}".strip()


# ---- tables -------------------------------------------------------------------
# Each table is one function that takes the run and returns its reStructuredText,
# written to doc/tables/NAME.rst. A new table is one more function here and one
# include in the datasheet. Run.file() finds any other file a bench wrote.
WRITERS = {}


def table(name):
    def register(function):
        WRITERS[name] = function
        return function
    return register


@table("run")
def run_names(run):
    return "\n".join([f".. |run| replace:: {run.title()}",
                      f".. |source| replace:: {run.simulated_source()}"])


@table("summary")
def summary_table(run):
    rows = []
    for row in run.rows:
        value, where, status = run.judged(row)
        bench = row["figure"].split(".", 1)[0]
        rows.append((row["name"], summary.limit_text(row) or "none", worst_text(row, value), where,
                     run.source(bench), status))
    return list_table(("Row", "Limit", "Worst", "Corner", "Source", "Status"), rows,
                      (28, 16, 16, 18, 11, 11))


# band_lb, band_hb, mode
BAND_CODES = [
    ("1", "0", "Low band: Q2 and the LB cascode on"),
    ("0", "1", "High band: Q3 and the HB cascode on"),
    ("0", "0", "Standby: Q1's replica off, both split bases high, both arrays held on with "
               "their dividers off"),
    ("1", "1", "Both paths on, each with about half of Q1's current"),
]


@table("band_codes")
def band_code_table(run):
    rows = []
    for band_lb, band_hb, mode in BAND_CODES:
        code = band_lb + band_hb
        currents = [run.figure("codes", CODES_CORNER, f"supply_{code}{suffix}_ma")
                    for suffix in ("", "_s8")]
        rows.append((band_lb, band_hb, mode, " / ".join(f"{value:.4g}" for value in currents) + " mA"))
    return list_table(("band_lb", "band_hb", "Mode",
                       f"Supply current, state 0 / 8 ({CODES_CORNER}, codes bench)"),
                      rows, (12, 12, 40, 36))


@table("gain_states")
def gain_state_table(run):
    columns = [(band, corner) for band in BANDS for corner in STATE_CORNERS]
    rows = []
    for n in STATES:
        cells = [str(n)]
        for band, corner in columns:
            bench = f"steps_{band}"
            gain = run.figure(bench, corner, f"gain_{n}_db")
            phase = run.figure(bench, corner, f"phase_{n}_deg")
            nf = run.figure(bench, corner, f"nf_{n}_db")
            if n == 0:
                cells.append(f"{fixed(gain, 2)} dB, {fixed(phase, 2)} deg, {fixed(nf, 2)} dB")
            else:
                error = gain - (run.figure(bench, corner, "gain_0_db") - n)
                cells.append(f"{fixed(gain, 2)} ({fixed(error, 2, True)}), {fixed(phase, 2, True)}, "
                             f"{fixed(nf, 2)}")
        rows.append(cells)
    header = ["State"] + [f"{band.upper()} {corner}: gain (error), phase, NF"
                          for band, corner in columns]
    return list_table(header, rows, (8, 23, 23, 23, 23))


# Rows of the gain states, by name less the band
STATE_ROWS = {
    "state_error":          "State error, states 1 to 8",
    "state_error_mismatch": "State error, {samples} mismatch samples at typ",
    "phase_spread":         "Phase spread over the states",
    "s11_states":           "Highest S11 in any state",
    "nf_states":            "Highest NF in any state",
    "nf_margin":            "Highest NF in any state, 0.4 dB margin",
    "supply_states":        "Supply current change over the states",
    "gain_change":          "Output settling after a change between states 0 and 8",
    "model_states":         "Model gain against the transistors over the states",
}
DIGITS = {"dB": 2, "deg": 2, "%": 4, "ns": 1}


def is_state_row(row):
    bench, figure = row["figure"].split(".", 1)
    return bench.startswith(("steps_", "gain_change_")) or figure.startswith("state_")


def state_pairs(run):
    """Gain-state rows as (name less the band, LB row, HB row), in the configuration's order."""
    pairs = {}
    for row in filter(is_state_row, run.rows):
        match = re.fullmatch(r"(.+)_(lb|hb)(_.+)?", row["name"])
        if not match:
            raise ReaderError(f"{run.config}: gain-state row {row['name']} names no band")
        base = match.group(1) + (match.group(3) or "")
        if base not in STATE_ROWS:
            raise ReaderError(f"benches/sheet.py: no label for gain-state row {row['name']}")
        pairs.setdefault(base, {})[match.group(2)] = row
    for base, bands in pairs.items():
        if set(bands) != set(BANDS):
            raise ReaderError(f"{run.config}: gain-state row {base} lacks a band")
    return [(base, bands["lb"], bands["hb"]) for base, bands in pairs.items()]


def state_cell(run, row):
    value, where, status = run.judged(row)
    unit = row.get("unit", "")
    text = f"{fixed(value, DIGITS.get(unit, 3))} {unit}".strip() + f" ({where}"
    if row["figure"].split(".", 1)[1] == "nf_max_db":
        bench = row["figure"].split(".", 1)[0]
        nf = [run.figure(bench, where, f"nf_{n}_db") for n in STATES]
        text += f", state {int(np.argmax(nf))}"
    text += ")"
    return text if status.startswith("met") else f"{text}, {status}"


@table("gain_state_rows")
def gain_state_rows_table(run):
    rows = []
    for base, lb, hb in state_pairs(run):
        limits = [summary.limit_text(row) for row in (lb, hb)]
        limit = limits[0] if limits[0] == limits[1] else " / ".join(limits)
        label = STATE_ROWS[base].format(samples=lb.get("samples", ""))
        rows.append((label, limit, state_cell(run, lb), state_cell(run, hb)))
    return list_table(("Row", "Limit", "Worst LB", "Worst HB"), rows, (36, 16, 24, 24))


def band_db(network, i, j, low, high):
    """|S_ij| in dB at every sweep point within [low, high] and at both edges."""
    f = network.f
    if not f[0] <= low < high <= f[-1]:
        raise ReaderError(f"{low / 1e9:g} to {high / 1e9:g} GHz lies outside the sweep")
    s = network.s[:, i, j]
    edges = [np.interp(x, f, s.real) + 1j * np.interp(x, f, s.imag) for x in (low, high)]
    return sparams.db(np.concatenate([s[(f >= low) & (f <= high)], edges]))


def pair(run, corner, bench, name, digits):
    return " / ".join(fixed(run.figure(bench.format(band=band), corner, name), digits)
                      for band in BANDS)


def pair_of(values, digits):
    return " / ".join(fixed(value, digits) for value in values)


@table("corners")
def corner_table(run):
    def s12(corner, whole):
        values = []
        for band in BANDS:
            network = run.network(f"sp_{band}", corner)
            low, high = SWEEP_RANGE if whole else BANDS[band]["edges"]
            values.append(float(np.max(band_db(network, 0, 1, low, high))))
        return pair_of(values, 1)

    def mu_prime(corner):
        return " / ".join(f"{fixed(run.figure(f'sp_{band}', corner, 'mu_prime_min'), 2)} at "
                          f"{run.figure(f'sp_{band}', corner, 'mu_prime_min_ghz'):g}"
                          for band in BANDS)

    def function(corner, names, digits):
        return pair_of([run.figure("function", corner, name) for name in names], digits)

    figures = [
        ("Gain LB / HB (dB)", lambda c: pair(run, c, "sp_{band}", "gain_db", 2)),
        ("Gain peak LB / HB (GHz)", lambda c: pair(run, c, "sp_{band}", "gain_peak_ghz", 2)),
        ("NF LB / HB (dB)", lambda c: pair(run, c, "sp_{band}", "nf_db", 2)),
        ("Highest S11 in band LB / HB (dB)", lambda c: pair(run, c, "sp_{band}", "s11_max_db", 1)),
        ("Highest S22 in band LB / HB (dB)", lambda c: pair(run, c, "sp_{band}", "s22_max_db", 1)),
        ("Highest S12 in band LB / HB (dB)", lambda c: s12(c, False)),
        ("Highest S12, 1 to 80 GHz, LB / HB (dB)", lambda c: s12(c, True)),
        ("Rejection LB / HB (dB)", lambda c: pair(run, c, "sp_{band}", "rejection_db", 1)),
        ("Lowest mu LB / HB", lambda c: pair(run, c, "sp_{band}", "mu_min", 4)),
        ("Lowest mu' LB / HB, and where (GHz)", mu_prime),
        ("Input P1dB LB / HB (dBm)", lambda c: pair(run, c, "p1db_{band}", "ip1db_dbm", 1)),
        ("Supply power LB / HB (mW)", lambda c: function(c, ("power_lb_mw", "power_hb_mw"), 2)),
        ("Settling, power-up / band change (ns)",
         lambda c: function(c, ("startup_ns", "switch_ns"), 1)),
    ]
    rows = [(label, *[cell(corner) for corner in run.corners]) for label, cell in figures]
    return list_table(("Figure", *run.corners), rows, (28, *[18] * len(run.corners)))


@table("band_response")
def band_response_table(run):
    rows = []
    for band, plan in BANDS.items():
        low, high = plan["edges"]
        for corner in run.corners:
            bench = f"sp_{band}"
            network = run.network(bench, corner)
            s21 = band_db(network, 1, 0, low, high)
            s22 = float(np.max(band_db(network, 1, 1, low, high)))

            # the post script read the same file, so its S22 must agree
            printed = run.figure(bench, corner, "s22_max_db")
            if abs(printed - s22) > 1e-3:
                raise ReaderError(f"{run.folder_of(bench, corner)}: S22 reads {s22:.4f} dB from "
                                  f"{bench}.s2p but {printed:.4f} dB in post.log")
            rows.append((f"{band.upper()}, {low / 1e9:g} to {high / 1e9:g} GHz", corner,
                         fixed(float(np.min(s21)), 2), fixed(float(np.max(s21)), 2), fixed(s22, 2)))
    return list_table(("Band", "Corner", "Lowest S21 (dB)", "Highest S21 (dB)", "Highest S22 (dB)"),
                      rows, (28, 18, 18, 18, 18))


@table("noise_budget")
def noise_budget_table(run):
    """Shares of the noise factor by element, states 0 and 8 at the slow corner."""
    columns = []
    for band in BANDS:
        for state in budget.STATES:
            path = run.file(f"steps_{band}", BUDGET_CORNER, f"budget_{band}_{state}.txt")
            factor, shares = budget.shares(path, band)
            nf = run.figure(f"steps_{band}", BUDGET_CORNER, f"nf_{state}_db")
            if abs(10 * math.log10(factor) - nf) > 0.01:
                raise ReaderError(f"{path}: NF {10 * math.log10(factor):.3f} dB against "
                                  f"{nf:.3f} dB printed by the bench")
            columns.append((factor, shares))
    header = ("Contributor", *[f"{band.upper()} state {state}" for band in BANDS
                               for state in budget.STATES])
    rows = [("F (NF in dB)", *[f"{factor:.2f} ({10 * math.log10(factor):.2f})"
                               for factor, _ in columns])]
    rows += [(name, *[fixed(shares[name], 3) for _, shares in columns])
             for name in budget.GROUPS]
    return list_table(header, rows, (32, 17, 17, 17, 17))


@table("model")
def model_table(run):
    def both(corner, names, digits):
        return pair_of([run.figure("model", corner, name) for name in names], digits)

    def bands(corner, name, digits):
        return both(corner, [name.format(band=band) for band in BANDS], digits)

    def poles(corner, band, order):
        names = [f"pole_{mode}_{band}_ghz" for mode in order] + [f"zero_{band}_ghz"]
        low, high, zero = (run.figure("model", corner, name) for name in names)
        return f"{fixed(low, 1)} / {fixed(high, 1)}, {fixed(zero, 1)}"

    figures = [
        ("Gain LB, model / transistors (dB)",
         lambda c: both(c, ("gain_model_lb_db", "gain_transistor_lb_db"), 2)),
        ("Gain HB, model / transistors (dB)",
         lambda c: both(c, ("gain_model_hb_db", "gain_transistor_hb_db"), 2)),
        ("Gain error LB / HB (dB)", lambda c: bands(c, "gain_error_{band}_db", 3)),
        ("LB poles even / odd, zero (GHz)", lambda c: poles(c, "lb", ("even", "odd"))),
        ("HB poles odd / even, zero (GHz)", lambda c: poles(c, "hb", ("odd", "even"))),
        ("Notch depth LB / HB (dB)", lambda c: bands(c, "notch_{band}_db", 1)),
        ("IIP3 LB / HB (dBm)", lambda c: bands(c, "iip3_{band}_dbm", 1)),
        ("NF LB, model / transistors (dB)",
         lambda c: both(c, ("nf_model_lb_db", "nf_transistor_lb_db"), 2)),
        ("NF HB, model / transistors (dB)",
         lambda c: both(c, ("nf_model_hb_db", "nf_transistor_hb_db"), 2)),
        ("NF error LB / HB (dB)", lambda c: bands(c, "nf_error_{band}_db", 3)),
        ("Largest state gain error LB / HB (dB)",
         lambda c: bands(c, "state_gain_error_{band}_db", 3)),
        ("Largest state NF error LB / HB (dB)",
         lambda c: bands(c, "state_nf_error_{band}_db", 3)),
    ]
    rows = [(label, *[cell(corner) for corner in run.corners]) for label, cell in figures]
    return list_table(("Figure", *run.corners), rows, (32, *[17] * len(run.corners)))


@table("model_states")
def model_state_table(run):
    rows = []
    for n in STATES:
        cells = [str(n)]
        for band in BANDS:
            for quantity in ("gain", "nf"):
                names = [f"{quantity}_{kind}_{band}_s{n}_db" for kind in ("model", "transistor")]
                cells.append(pair_of([run.figure("model", MODEL_CORNER, name)
                                      for name in names], 2))
        rows.append(cells)
    header = ["State"] + [f"{band.upper()} {quantity}, model / transistors (dB)"
                          for band in BANDS for quantity in ("gain", "NF")]
    return list_table(header, rows, (10, 22, 22, 22, 22))


@table("flow")
def flow_table(run):
    def corners(name, digits, unit):
        return [f"{fixed(run.figure('flow', FLOW_CORNER, name.format(corner=corner)), digits)} {unit}"
                .strip() for corner in ("slow", "fast")]

    def once(name):
        value = run.figure("flow", FLOW_CORNER, name)
        if value != int(value):
            raise ReaderError(f"{run.log('flow', FLOW_CORNER)[0]}: {name} = {value:g} is not a count")
        return [str(int(value))] * 2

    rows = [
        ("Setup slack, 5% derate", *corners("setup_slack_{corner}_ns", 3, "ns")),
        ("Hold slack, 5% derate", *corners("hold_slack_{corner}_ns", 3, "ns")),
        ("DRC violations after routing", *once("drc_violations")),
        ("Antenna violations", *once("antenna_violations")),
        ("Standard cells (fill excluded)", *once("cells")),
    ]
    return list_table(("Figure", "Slow (1.35 V, 125 C)", "Fast (1.65 V, -40 C)"), rows, (50, 25, 25))


# ---- README -------------------------------------------------------------------
def readme_rows(run):
    """Binding rows of the specification, then its stretch rows, then the gain-state rows."""
    binding = [row for row in run.rows if row["name"] in run.locked and not row.get("stretch")]
    stretch = [row for row in run.rows if row.get("stretch")]
    states = [row for row in run.rows if is_state_row(row) and not row.get("stretch")
              and row["name"] not in run.locked]
    return [("binding", row) for row in binding] + [("stretch", row) for row in stretch] + \
           [("gain state", row) for row in states]


def readme_table(run):
    rows = []
    for kind, row in readme_rows(run):
        value, where, status = run.judged(row)
        bench = row["figure"].split(".", 1)[0]
        rows.append((row["name"], kind, summary.limit_text(row) or "none", worst_text(row, value),
                     where, run.source(bench), status, run.commit))
    verdict = run.verdict()
    ending = (f"It ended {verdict}." if verdict else
              "A simulation run gives no verdict, so nothing in it is signed off.")
    lines = ["<!-- " + "\n     ".join(run.header()) + " -->", "",
             f"The figures below come from the {run.title()}. {ending}", "",
             markdown_table(("Row", "Kind", "Limit", "Worst", "Corner", "Source", "Status", "Run"),
                            rows)]
    return "\n".join(lines)


def replace_between(text, begin, end, body, path):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReaderError(f"{path}: needs exactly one pair of results markers, {begin} then {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


# ---- writing ------------------------------------------------------------------
def render(run, names, tables, readme):
    """Text of every chosen file, all made before any is written, and every failure."""
    files, errors = {}, []
    for name in names:
        try:
            if name == "readme":
                if not readme.is_file():
                    raise ReaderError(f"{readme}: no such file")
                files[readme] = replace_between(readme.read_text(), README_BEGIN, README_END,
                                                readme_table(run), readme)
            else:
                comment = ".. " + "\n   ".join(run.header())
                files[tables / f"{name}.rst"] = f"{comment}\n\n{WRITERS[name](run)}\n"
        except ReaderError as error:
            errors.append(f"error: {name}: {error}")
    return files, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.sheet")
    parser.add_argument("run", help="run folder, such as build/signoff/erraband")
    parser.add_argument("commit", help="commit that the run was made on")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the table files")
    parser.add_argument("--readme", type=Path, default=README, help="README with the markers")
    parser.add_argument("--only", help="while developing: these alone, with commas between them "
                        f"({', '.join(WRITERS)}, readme)")
    arguments = parser.parse_args(argv)
    names = [*WRITERS, "readme"]
    if arguments.only:
        names = arguments.only.split(",")
        unknown = [name for name in names if name not in WRITERS and name != "readme"]
        if unknown:
            parser.error(f"no table {', '.join(unknown)}")
    try:
        run = Run(arguments.run, arguments.commit)
    except ReaderError as error:
        sys.exit(f"error: {error}")
    files, errors = render(run, names, arguments.tables, arguments.readme)
    if errors:
        total = f"error: nothing written, {len(errors)} of the {len(names)} files could not be made"
        sys.exit("\n".join(errors + [total]))

    arguments.tables.mkdir(parents=True, exist_ok=True)
    for path, text in files.items():
        path.write_text(text)
        print(f"wrote {path}")
    if arguments.only:
        print(f"note: --only wrote {', '.join(names)} and left every other table as it was")


if __name__ == "__main__":
    main()
