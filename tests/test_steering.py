# =============================================================================
# test_steering.py  Tests of the gain-state model
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from model import steering
from model.blocks import ModelError

NETLISTS = Path(__file__).resolve().parents[1] / "build" / "netlists"
COUNTS   = {"lb": [39, 35, 32, 28, 25, 23, 20, 18, 16],
            "hb": [37, 33, 30, 27, 24, 21, 19, 17, 15]}


# ---- unit table of the schematics ----
@pytest.mark.parametrize("band", ["lb", "hb"])
def test_output_fraction_follows_the_unit_table(band):
    text = (NETLISTS / f"cascode_{band}.spice").read_text()
    units = steering.read_units(text, band)
    fractions = [steering.output_fraction(units, state) for state in steering.STATES]
    assert np.allclose(fractions, np.array(COUNTS[band]) / COUNTS[band][0])


@pytest.mark.parametrize("band", ["lb", "hb"])
def test_passives_read_at_their_nominal_values(band):
    passives = steering.read_passives((NETLISTS / f"cascode_{band}.spice").read_text(), band)
    assert passives["Rdump"] == pytest.approx(10.0, rel=0.05)
    assert passives["Cdump1"] == pytest.approx(4.54e-12, rel=0.01)


@pytest.mark.parametrize("band", ["lb", "hb"])
def test_unit_bypass_read_from_its_mim(band):
    bypass = steering.read_bypass((NETLISTS / f"cascode_{band}.spice").read_text(), band)
    assert bypass == pytest.approx(1.5e-3 * 14e-6 * 14e-6)


def test_unit_bypass_of_two_sizes_fails():
    text = (".subckt steer_hb emit out dump\n"
            "XCa b_f vss_band cap_cmim w=14e-6 l=14e-6 m=1\n"
            "XCb b_o0 vss_band cap_cmim w=10e-6 l=14e-6 m=1\n.ends\n")
    with pytest.raises(ModelError, match="one bypass size"):
        steering.read_bypass(text, "hb")
    with pytest.raises(ModelError, match="no subcircuit"):
        steering.read_bypass(text, "lb")


def test_group_switches_to_the_dump_side_above_its_state():
    output = steering.Unit("out", "b_o2", 1)
    dump = steering.Unit("dump", "b_d2", 1)
    assert [steering.conducts(output, n) for n in (0, 2, 3)] == [True, True, False]
    assert [steering.conducts(dump, n) for n in (0, 2, 3)] == [False, False, True]
    with pytest.raises(ModelError):
        steering.conducts(steering.Unit("out", "vcc", 1), 0)


# ---- gain and noise equations ----
def test_state_transfer_is_the_area_ratio_without_coupling():
    assert steering.state_transfer(0.4, 0.0) == pytest.approx(0.4)
    assert steering.state_transfer(1.0, 0.3) == pytest.approx(1.0)


def test_base_loading_deepens_the_shared_states_only():
    loading = 0.1
    assert steering.state_transfer(1.0, 0.0, loading) == pytest.approx(1.0)
    half = steering.state_transfer(0.5, 0.0, loading)
    assert half == pytest.approx(0.5 / 1.025)
    # strongest where both sides conduct alike
    assert abs(steering.state_transfer(0.5, 0.0, loading) / 0.5) < abs(steering.state_transfer(0.9, 0.0, loading) / 0.9)
    assert abs(steering.state_transfer(0.5, 0.0, loading) / 0.5) < abs(steering.state_transfer(0.1, 0.0, loading) / 0.1)


def test_base_loading_is_gm_times_the_base_divider_times_the_collector_impedance():
    temperature = 300.0
    gm = steering.CHARGE * 6e-3 / (1.380649e-23 * temperature)
    loading = steering.base_loading(6e-3, temperature, 2e-15, 298e-15, 60.0)
    assert loading == pytest.approx(gm * 2e-15 / 300e-15 * 60.0)
    assert steering.base_loading(3e-3, temperature, 2e-15, 298e-15, 60.0) == pytest.approx(loading / 2)


def test_dump_coupling_is_small_with_the_dump_node_decoupled():
    passives = {"Cdump1": 4.5e-12, "Cdump2": 4.5e-12, "Rdump": 10.0, "Cdo": 1.9e-12,
                "Rfo": 1.6, "Rsh": 1100.0}
    coupling = steering.dump_coupling(np.array([28e9]), passives, 250e-12, 4.4)
    assert abs(coupling[0]) < 0.01


def test_partition_noise_vanishes_in_state_zero_and_grows_as_the_share_falls():
    factor = 2.0
    assert steering.state_noise_factor(factor, 1.0, 4e-3, 0.05, 1e-23) == pytest.approx(factor)
    low = steering.state_noise_factor(factor, 0.4, 4e-3, 0.05, 0.0)
    partition = 2 * steering.CHARGE * 4e-3 * 0.4 * 0.6 / (0.16 * 4 * 1.380649e-23 * 290 * 50 * 0.05 ** 2)
    assert low == pytest.approx(factor + partition)
