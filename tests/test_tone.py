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
