# =============================================================================
# test_readers.py  Tests of the S-parameter and noise-figure readers
# =============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import budget
from rf import noise, report, source, sparams
from rf.sparams import ReaderError

CASES = Path(__file__).parent / "cases"


# ---- matched 6 dB pad through ngspice ----------------------------------------
@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("pad")
    shutil.copy(CASES / "pad6db.cir", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "pad6db.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=120, env={**os.environ, "HOME": str(folder)})
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_pad_gain(pad):
    network = sparams.check_forward(sparams.read_touchstone(pad / "pad6db.s2p"))
    assert sparams.gain_db(network, 28e9) == pytest.approx(-6.02, abs=0.005)
    assert sparams.s11_max_db(network, 24.25e9, 29.5e9) < -60


def test_pad_noise_figure(pad):
    assert noise.nf_at(pad / "pad6db_noise.txt", 28e9) == pytest.approx(6.02, abs=0.01)


def test_pad_budget(pad):
    """Each resistor's share of F, r1 beside the source's 50 ohm and r2, r3 four times it."""
    factor, devices = budget.device_shares(budget.read_budget(pad / "pad6db_budget.txt"))
    assert factor == pytest.approx(4.0, abs=0.01)
    assert devices == pytest.approx({"r1": 1 / 3, "r2": 4 / 3, "r3": 4 / 3}, abs=0.005)


def test_budget_groups_add_up(pad):
    factor, groups = budget.shares(pad / "pad6db_budget.txt", "lb")
    assert sum(groups.values()) == pytest.approx(factor - 1, abs=0.01)
    assert groups["Bias, ground network and the other band"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "not a header and one point"),
    (lambda lines: [lines[0], lines[1].rsplit(maxsplit=1)[0]], "names but"),
    (lambda lines: [lines[0], lines[1].replace("e-10", "e-1O", 1)], "not numeric"),
    (lambda lines: [lines[0].replace("onoise_spectrum", "onoise_total"), lines[1]],
     "no onoise_spectrum"),
])
def test_broken_budget_refused(pad, tmp_path, edit, message):
    lines = (pad / "pad6db_budget.txt").read_text().splitlines()
    broken = tmp_path / "budget.txt"
    broken.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ReaderError, match=message):
        budget.read_budget(broken)


def test_budget_names_with_blanks(tmp_path):
    """OSDI parts carry blanks in their names, and the frequency comes twice."""
    path = tmp_path / "budget.txt"
    path.write_text(" frequency frequency inoise_spectrum onoise_n.x1.nr1 onoise_n.x1.nr1_body "
                    "thermal noise onoise_spectrum\n 2.8e10 2.8e10 1e-9 3e-10 3e-10 4e-10\n")
    point = budget.read_budget(path)
    assert budget.device_totals(point) == {"n.x1.nr1": 3e-10}


def test_nf_of_source_alone_is_zero():
    assert noise.nf_db(0.0) == 0.0
    # a noise density equal to the source's own doubles the noise power
    source = (4 * noise.BOLTZMANN * 290 * 50) ** 0.5
    assert noise.nf_db(source) == pytest.approx(3.0103, abs=1e-3)


# ---- port order ---------------------------------------------------------------
def test_forward_amplifier_read_right():
    network = sparams.check_forward(sparams.read_touchstone(CASES / "amplifier.s2p"))
    assert sparams.gain_db(network, 28e9) == pytest.approx(10.0, abs=1e-3)
    assert sparams.s11_max_db(network, 24.25e9, 29.5e9) == pytest.approx(-13.98, abs=0.01)


def test_swapped_ports_refused():
    network = sparams.read_touchstone(CASES / "amplifier_swapped.s2p")
    with pytest.raises(ReaderError, match="swapped"):
        sparams.check_forward(network)


def test_rejection_sign():
    network = sparams.read_touchstone(CASES / "amplifier.s2p")
    assert sparams.gain_db(network, 39e9) == pytest.approx(4.0, abs=1e-3)
    assert sparams.rejection_db(network, 28e9, 39e9) == pytest.approx(6.0, abs=1e-3)
    assert sparams.rejection_db(network, 39e9, 28e9) == pytest.approx(-6.0, abs=1e-3)


# ---- broken inputs --------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("truncated.s2p", "truncated"),
    ("garbled.s2p", "not numeric"),
    ("no_such_file.s2p", "no such"),
])
def test_broken_touchstone_fails(name, message):
    with pytest.raises(ReaderError, match=message):
        sparams.read_touchstone(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "not numeric"),
    ("no_such_noise.txt", "no such"),
])
def test_broken_noise_file_fails(name, message):
    with pytest.raises(ReaderError, match=message):
        noise.nf_at(CASES / name, 28e9)


def test_frequency_outside_sweep_fails():
    network = sparams.read_touchstone(CASES / "amplifier.s2p")
    with pytest.raises(ReaderError, match="outside"):
        sparams.gain_db(network, 90e9)


# ---- worst picks in both orders -------------------------------------------------
@pytest.mark.parametrize("name", ["s11_worst_first.s2p", "s11_worst_last.s2p"])
def test_highest_s11_found(name):
    network = sparams.read_touchstone(CASES / name)
    assert sparams.s11_max_db(network, 24.25e9, 29.5e9) == pytest.approx(-5.0, abs=1e-3)


@pytest.mark.parametrize("name", ["mu_worst_first.s2p", "mu_worst_last.s2p"])
def test_lowest_mu_found(name):
    network = sparams.read_touchstone(CASES / name)
    assert sparams.mu_min(network, 1e9, 80e9) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("name, ghz", [("mu_worst_first.s2p", 1.0), ("mu_worst_last.s2p", 80.0)])
def test_frequency_of_lowest_mu(name, ghz):
    network = sparams.read_touchstone(CASES / name)
    assert sparams.mu_min_ghz(network, 1e9, 80e9) == ghz


@pytest.mark.parametrize("name, prime_ghz, mu_ghz", [
    ("mu_prime_worst_first.s2p", 1.0, 80.0),
    ("mu_prime_worst_last.s2p", 80.0, 1.0),
])
def test_lowest_mu_prime_found(name, prime_ghz, mu_ghz):
    network = sparams.read_touchstone(CASES / name)
    assert sparams.mu_prime_min(network, 1e9, 80e9) == pytest.approx(0.8, abs=1e-6)
    assert sparams.mu_prime_min_ghz(network, 1e9, 80e9) == prime_ghz
    assert sparams.mu_min(network, 1e9, 80e9) == pytest.approx(0.6, abs=1e-6)
    assert sparams.mu_min_ghz(network, 1e9, 80e9) == mu_ghz


def test_mu_and_mu_prime_by_hand():
    # S11 = 0.3 + 0.4j, S21 = 2, S12 = 0.1j, S22 = 0.6, so delta = 0.18 + 0.04j
    # mu' = 0.64 / (|0.192 + 0.376j| + 0.2),  mu = 0.75 / (|0.53 + 0.06j| + 0.2)
    network = sparams.read_touchstone(CASES / "mu_by_hand.s2p")
    assert sparams.mu_prime(network)[0] == pytest.approx(0.64 / (0.17824 ** 0.5 + 0.2), rel=1e-6)
    assert sparams.mu(network)[0] == pytest.approx(0.75 / (0.2845 ** 0.5 + 0.2), rel=1e-6)
    assert sparams.mu_prime_min(network, 1e9, 80e9) == pytest.approx(1.02863, abs=1e-5)
    assert sparams.mu_min(network, 1e9, 80e9) == pytest.approx(1.02266, abs=1e-5)


def test_mu_of_a_value_not_finite_fails():
    network = sparams.read_touchstone(CASES / "mu_not_finite.s2p")
    with pytest.raises(ReaderError, match="not finite"):
        sparams.mu_prime_min(network, 1e9, 80e9)
    with pytest.raises(ReaderError, match="not finite"):
        sparams.mu_min_ghz(network, 1e9, 80e9)


@pytest.mark.parametrize("name", ["s22_worst_first.s2p", "s22_worst_last.s2p"])
def test_highest_s22_found(name):
    network = sparams.read_touchstone(CASES / name)
    assert sparams.s22_max_db(network, 24.25e9, 29.5e9) == pytest.approx(-7.0, abs=1e-3)
    assert sparams.s11_max_db(network, 24.25e9, 29.5e9) == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("name, peak", [
    ("gain_peak_first.s2p", 1.0),
    ("gain_peak_last.s2p", 80.0),
    ("gain_peak_48ghz.s2p", 48.0),
])
def test_gain_peak_found(name, peak):
    network = sparams.read_touchstone(CASES / name)
    assert sparams.gain_peak_ghz(network, 1e9, 80e9) == peak


# ---- sp bench figures -------------------------------------------------------------
@pytest.mark.parametrize("band, s22, rejection", [("lb", -7.0, 12.0), ("hb", -3.0, -12.0)])
def test_report_figures(tmp_path, band, s22, rejection):
    shutil.copy(CASES / "sp_wide.s2p", tmp_path / f"sp_{band}.s2p")
    shutil.copy(CASES / "noise_wide.txt", tmp_path / f"noise_{band}.txt")
    values = report.figures(band, tmp_path)
    assert values["s22_max_db"] == pytest.approx(s22, abs=1e-3)
    assert values["gain_peak_ghz"] == 48.0
    assert values["rejection_db"] == pytest.approx(rejection, abs=1e-3)
    network = sparams.read_touchstone(CASES / "sp_wide.s2p")
    assert values["mu_prime_min"] == sparams.mu_prime_min(network, 1e9, 80e9)
    assert values["mu_prime_min_ghz"] == sparams.mu_prime_min_ghz(network, 1e9, 80e9)
    assert values["mu_min_ghz"] == sparams.mu_min_ghz(network, 1e9, 80e9)


def test_report_without_touchstone_fails(tmp_path):
    shutil.copy(CASES / "noise_wide.txt", tmp_path / "noise_lb.txt")
    with pytest.raises(ReaderError, match="no such"):
        report.figures("lb", tmp_path)


# ---- netlist source of a configuration ---------------------------------------------
def write_config(folder, cells):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "top.toml").write_text(
        'include = "signoff/more.toml"\n[library]\ncells = ["front", "back", "bias"]\n')
    (folder / "signoff" / "more.toml").write_text(
        "".join(f'[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n' for cell in cells))


def test_sources_follow_the_configuration(tmp_path):
    write_config(tmp_path, ["bias", "front"])
    found = source.cell_sources("signoff/top.toml", tmp_path)
    assert found == {"front": "extracted", "back": "schematic", "bias": "extracted"}
    assert source.describe(found) == "extracted (front, bias), schematic (back)"


@pytest.mark.parametrize("cells, message", [
    (["front", "output"], "output is not in"),
    (None, "no such configuration"),
])
def test_broken_configuration_fails(tmp_path, cells, message):
    if cells is not None:
        write_config(tmp_path, cells)
    with pytest.raises(source.ConfigError, match=message):
        source.cell_sources("signoff/top.toml", tmp_path)
