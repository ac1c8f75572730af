# =============================================================================
# test_tone.py  Tests of the transient tone and window readers
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from rf import tone
from rf.sparams import ReaderError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def two_tones():
    # uneven steps, as a transient run writes them
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5e-12, 1.5e-12, 20000))
    v = 0.1 * np.sin(2 * np.pi * 28e9 * t + 0.3) + 0.05 * np.sin(2 * np.pi * 39e9 * t) + 0.7
    return t, v


def test_each_tone_read_alone(two_tones):
    t, v = two_tones
    assert tone.tone_amplitude(t, v, 28e9, 2e-9, 8e-9) == pytest.approx(0.1, rel=1e-3)
    assert tone.tone_amplitude(t, v, 39e9, 2e-9, 8e-9) == pytest.approx(0.05, rel=1e-3)


def test_mean_and_extremes(two_tones):
    t, v = two_tones
    assert tone.mean(t, v, 2e-9, 8e-9) == pytest.approx(0.7, abs=2e-3)
    assert tone.extreme(t, v, 2e-9, 8e-9, np.max) == pytest.approx(0.85, abs=5e-3)
    assert tone.extreme(t, v, 2e-9, 8e-9, np.min) == pytest.approx(0.55, abs=5e-3)


def test_available_gain():
    # a matched through gives half the source's open-circuit swing at the load
    assert tone.available_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert tone.available_gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-9)


def test_partial_cycles_refused(two_tones):
    t, v = two_tones
    with pytest.raises(ReaderError, match="whole number"):
        tone.tone_amplitude(t, v, 28e9, 2e-9, 8.01e-9)


def test_window_outside_run_refused(two_tones):
    t, v = two_tones
    with pytest.raises(ReaderError, match="outside"):
        tone.mean(t, v, 2e-9, 30e-9)


@pytest.mark.parametrize("name, message", [
    ("tran_garbled.txt", "not numeric"),
    ("no_such_tran.txt", "no such"),
])
def test_broken_transient_file_fails(name, message):
    with pytest.raises(ReaderError, match=message):
        tone.read_wrdata(CASES / name)


# ---- P1dB search ----------------------------------------------------------------
def test_p1db_interpolates_between_steps():
    from benches.p1db import input_p1db
    powers = [-30.0, -28.0, -26.0, -24.0]
    assert input_p1db(powers, [20.0, 19.8, 19.5, 18.5]) == pytest.approx(-25.0, abs=1e-9)
    # the first step past 1 dB counts, not a later recovery of the gain
    assert input_p1db(powers, [20.0, 18.0, 19.5, 19.5]) == pytest.approx(-29.0, abs=1e-9)


def test_p1db_without_compression_fails():
    from benches.p1db import input_p1db
    with pytest.raises(ReaderError, match="fell only"):
        input_p1db([-30.0, -28.0], [20.0, 19.9])


def test_p1db_across_a_wide_step_fails():
    from benches.p1db import input_p1db
    with pytest.raises(ReaderError, match="wider"):
        input_p1db([-60.0, -30.0, -26.0], [20.0, 18.5, 17.0])
    assert input_p1db([-60.0, -24.0, -22.0], [20.0, 19.5, 18.5]) == pytest.approx(-23.0)


# ---- P1dB staircase -------------------------------------------------------------
def test_staircase_file_is_the_generated_one():
    from benches import p1db
    assert p1db.STAIRCASE.read_text() == p1db.staircase_text()


@pytest.mark.parametrize("band", ["lb", "hb"])
def test_deck_runs_to_the_last_window(band):
    from benches import p1db
    deck = (Path(__file__).parents[1] / "benches" / f"p1db_{band}.sp").read_text()
    stop = next(line.split()[2] for line in deck.splitlines() if line.startswith("tran "))
    end = p1db.window(len(p1db.POWERS_DBM) - 1, p1db.FREQUENCY[band])[1]
    assert float(stop.rstrip("n")) * 1e-9 == pytest.approx(end, abs=1e-15)


@pytest.mark.parametrize("band", ["lb", "hb"])
def test_windows_hold_whole_cycles_after_settling(band):
    from benches import p1db
    frequency = p1db.FREQUENCY[band]
    for k in range(len(p1db.POWERS_DBM)):
        t0, t1 = p1db.window(k, frequency)
        halves = (t1 - t0) * frequency / 2
        assert halves == pytest.approx(round(halves), abs=1e-3)
        assert t1 - t0 >= p1db.WINDOW - 1e-15
        assert t0 - p1db.step_start(k) >= 0.45e-9
        assert t1 <= p1db.step_start(k) + p1db.HOLD + 1e-15


def stepped_output(frequency, p1db_dbm, gain_db=18.0, drift_at=None, drift_db=0.0):
    """Output of the staircase through an amplifier whose gain falls as 10^((P - P1dB)/10) dB."""
    from benches import p1db
    end = p1db.window(len(p1db.POWERS_DBM) - 1, frequency)[1]
    t = np.linspace(0, end, int(round(end / 1e-12)) + 1)
    times = [0.0] + [time for k in range(len(p1db.POWERS_DBM))
                     for time in (p1db.step_start(k), p1db.step_start(k) + p1db.HOLD)]
    levels = [-200.0] + [power for power in p1db.POWERS_DBM for _ in range(2)]
    power = np.interp(t, times, levels)
    gain = gain_db - 10 ** ((power - p1db_dbm) / 10)
    if drift_at is not None:
        t0, t1 = p1db.window(drift_at, frequency)
        inside = (t >= t0) & (t <= t1)
        gain[inside] += drift_db * (t[inside] - t0) / (t1 - t0)
    amplitude = p1db.source_amplitude(power) / 2 * 10 ** (gain / 20)
    return {"time": t, "out": amplitude * np.sin(2 * np.pi * frequency * t)}


@pytest.mark.parametrize("band, p1db_dbm", [("lb", -20.6), ("hb", -17.3), ("hb", -22.4)])
def test_p1db_of_a_known_amplifier(band, p1db_dbm):
    from benches import p1db
    values = p1db.figures(stepped_output(p1db.FREQUENCY[band], p1db_dbm), p1db.FREQUENCY[band])
    assert values["gain_small_db"] == pytest.approx(18.0, abs=1e-3)
    assert values["ip1db_dbm"] == pytest.approx(p1db_dbm, abs=0.15)


def test_p1db_read_on_a_drifting_step_fails():
    from benches import p1db
    frequency = p1db.FREQUENCY["lb"]
    step = list(p1db.POWERS_DBM).index(-20)
    drifting = stepped_output(frequency, -20.6, drift_at=step, drift_db=0.1)
    with pytest.raises(ReaderError, match="drifts"):
        p1db.figures(drifting, frequency)
    # a drift on a step that is not read leaves the figures alone
    away = stepped_output(frequency, -20.6, drift_at=step + 3, drift_db=0.1)
    assert p1db.figures(away, frequency)["ip1db_dbm"] == pytest.approx(-20.6, abs=0.15)
