# =============================================================================
# test_sheet.py  Tests of the datasheet and README tables
# =============================================================================
import shutil
from pathlib import Path

import pytest

from benches import sheet

CASE = Path(__file__).parent / "cases" / "sheet_run"
COMMIT = "abc1234"


def cells(text):
    """Rows of a list-table as tuples of cell texts, header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return [tuple(row) for row in rows]


def by_first(text):
    return {row[0]: row[1:] for row in cells(text)}


@pytest.fixture(scope="module")
def run():
    return sheet.Run(CASE, COMMIT)


@pytest.fixture
def copy(tmp_path):
    """A copy of the case run, a README with markers and an output folder."""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n## Results\n\nHand-written.\n\n{sheet.README_BEGIN}\nold\n"
                      f"{sheet.README_END}\n\n## Use\n")
    return folder, readme, tmp_path / "tables"


def generate(folder, readme, tables):
    sheet.main([str(folder), COMMIT, "--tables", str(tables), "--readme", str(readme)])


def failure(folder, readme, tables):
    with pytest.raises(SystemExit) as stop:
        generate(folder, readme, tables)
    assert not tables.exists(), "a failed run must write no table"
    assert "old" in readme.read_text()
    return str(stop.value.code)


# ---- figures in their cells ----------------------------------------------------
def test_noise_budget_shares(run):
    rows = by_first(sheet.WRITERS["noise_budget"](run))
    excess = 10 ** (run.figure("steps_lb", "slow", "nf_0_db") / 10) - 1
    weights = [weight for _, weight in make_weights()]
    assert float(rows["Q1"][0]) == pytest.approx(0.68 / sum(weights) * excess, abs=0.001)
    assert len(rows) == 2 + len(sheet.budget.GROUPS)


def test_missing_budget_fails(copy):
    folder, readme, tables = copy
    (folder / "spec" / "steps_hb" / "slow" / "budget_hb_8.txt").unlink()
    assert "budget_hb_8.txt" in failure(folder, readme, tables)


def make_weights():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_sheet_run", CASE.parent / "make_sheet_run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.BUDGET_WEIGHTS


def test_summary_rows_carry_worst_corner_source_and_status(run):
    rows = by_first(sheet.WRITERS["summary"](run))
    assert rows["gain_hb"] == (">= 10 dB", "12.48 dB", "slow", "extracted IP", "met")
    assert rows["s11_lb"] == ("<= -6 dB", "-10.09 dB", "fast", "extracted IP", "met")
    assert rows["gain_lb_mismatch"][2] == "typ sample 9"
    assert rows["model_hb"][3] == "model"
    assert rows["ip1db_lb_target"][4] == "missed, pending"
    assert rows["ip1db_hb"][4] == "missed, stretch"
    assert len(rows) - 1 == len(run.rows)


def test_corner_table_puts_each_band_and_corner_in_place(run):
    header, *_ = cells(sheet.WRITERS["corners"](run))
    rows = by_first(sheet.WRITERS["corners"](run))
    column = {corner: header.index(corner) - 1 for corner in run.corners}
    assert rows["Gain LB / HB (dB)"][column["slow_cold"]] == "18.10 / 16.40"
    assert rows["Highest S22 in band LB / HB (dB)"][column["slow"]] == "-4.5 / -2.6"
    assert rows["Highest S12 in band LB / HB (dB)"][column["fast"]] == "-50.5 / -47.5"
    assert rows["Highest S12, 1 to 80 GHz, LB / HB (dB)"][column["typ"]] == "-49.6 / -47.6"
    assert rows["Lowest mu' LB / HB, and where (GHz)"][column["typ"]] == \
        "1.16 at 73.25 / 1.17 at 72.75"
    assert rows["Input P1dB LB / HB (dBm)"][column["fast"]] == "-21.2 / -21.6"


def test_band_response_reads_the_touchstone_files(run):
    rows = {row[:2]: row[2:] for row in cells(sheet.WRITERS["band_response"](run))}
    assert rows[("HB, 37 to 43.5 GHz", "slow")] == ("10.38", "12.48", "-2.59")
    assert rows[("LB, 24.25 to 29.5 GHz", "typ")] == ("16.94", "18.44", "-5.49")


def test_gain_states_give_error_phase_and_nf(run):
    header, *rows = cells(sheet.WRITERS["gain_states"](run))
    assert header[2] == "LB slow: gain (error), phase, NF"
    assert rows[0][2] == "14.85 dB, 0.00 deg, 4.02 dB"
    assert rows[3][1] == "15.72 (+0.28), +0.60, 3.33"


def test_gain_state_rows_name_the_state_of_the_highest_nf(run):
    rows = by_first(sheet.WRITERS["gain_state_rows"](run))
    assert rows["Highest NF in any state"] == ("<= 5.5 dB / <= 6 dB", "5.35 dB (slow, state 7)",
                                                "5.93 dB (slow, state 7)")
    assert rows["State error, 10 mismatch samples at typ"][1] == "0.38 dB (typ sample 10)"


def test_model_and_flow_tables(run):
    model = by_first(sheet.WRITERS["model"](run))
    assert model["Gain HB, model / transistors (dB)"][1] == "12.13 / 12.48"
    assert model["HB poles odd / even, zero (GHz)"][0] == "34.7 / 44.9, 29.8"
    flow = by_first(sheet.WRITERS["flow"](run))
    assert flow["Hold slack, 5% derate"] == ("0.063 ns", "0.030 ns")
    assert flow["Standard cells (fill excluded)"] == ("21", "21")


def test_files_name_the_command_and_the_run(copy):
    folder, readme, tables = copy
    generate(folder, readme, tables)
    for path in tables.glob("*.rst"):
        first, second = path.read_text().splitlines()[:2]
        assert first.startswith(".. Generated by make datasheet")
        assert str(folder) in second and COMMIT in second and "SIGNOFF OPEN" in second
    assert ".. |run| replace:: sign-off run of commit abc1234" in (tables / "run.rst").read_text()
    text = "\n".join(path.read_text() for path in tables.glob("*.rst"))
    assert "n/a" not in text and "not run" not in text


def test_readme_table_replaces_only_the_marked_text(copy):
    folder, readme, tables = copy
    generate(folder, readme, tables)
    text = readme.read_text()
    assert text.startswith("# Title\n\n## Results\n\nHand-written.\n\n")
    assert text.endswith(f"{sheet.README_END}\n\n## Use\n")
    assert "\nold\n" not in text
    assert "| gain_hb | binding | >= 10 dB | 12.48 dB | slow | extracted IP | met | abc1234 |" in text
    assert "| iip3_hb | stretch |" in text and "| nf_states_hb | gain state |" in text
    assert "| startup |" not in text
    assert "It ended SIGNOFF OPEN." in text


# ---- failures ---------------------------------------------------------------------
def test_a_missing_figure_fails(copy):
    folder, readme, tables = copy
    log = folder / "spec" / "sp_hb" / "slow" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("gain_db ")))
    message = failure(folder, readme, tables)
    assert str(log) in message and "gain_db" in message


@pytest.mark.parametrize("garbled", ["12.4.8", "nan", ""])
def test_a_garbled_figure_fails(copy, garbled):
    folder, readme, tables = copy
    log = folder / "spec" / "steps_lb" / "typ" / "post.log"
    log.write_text(log.read_text().replace("gain_3_db = 15.7200", f"gain_3_db = {garbled}"))
    message = failure(folder, readme, tables)
    assert str(log) in message and "gain_3_db" in message


def test_a_missing_corner_fails(copy):
    folder, readme, tables = copy
    shutil.rmtree(folder / "spec" / "p1db_hb" / "fast")
    assert "p1db_hb at fast" in failure(folder, readme, tables)


def test_a_missing_sample_fails(copy):
    folder, readme, tables = copy
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("s11_hb_mismatch,fast sample 4,")))
    message = failure(folder, readme, tables)
    assert "s11_hb_mismatch" in message and "fast sample 4" in message


def test_a_garbled_value_in_values_csv_fails(copy):
    folder, readme, tables = copy
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain_lb,slow,14.85,", "gain_lb,slow,14.8x5,"))
    assert "values.csv" in failure(folder, readme, tables)


def test_a_worst_figure_that_signoff_did_not_print_fails(copy):
    folder, readme, tables = copy
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 12.48 | dB | slow |", "| 12.58 | dB | slow |"))
    message = failure(folder, readme, tables)
    assert "table.md" in message and "gain_hb" in message


def test_a_missing_run_folder_fails(copy, tmp_path):
    _, readme, tables = copy
    assert "no run folder" in failure(tmp_path / "nowhere", readme, tables)


def test_a_bench_run_on_the_schematics_is_named_so(copy):
    folder, readme, tables = copy
    netlist = folder / "spec" / "sp_lb" / "typ" / "cells.spice"
    netlist.write_text(netlist.read_text().replace(", extracted by Magic", ""))
    rows = by_first(sheet.WRITERS["summary"](sheet.Run(folder, COMMIT)))
    assert rows["gain_lb"][3] == "schematic" and rows["gain_hb"][3] == "extracted IP"
    assert "extracted IP, schematic" in failure(folder, readme, tables)
