# =============================================================================
# test_summary.py  Tests of the row limits and worst figures
# =============================================================================
from benches import summary


def test_worst_is_the_figure_nearest_its_limit():
    figures = [("typ", 19.2), ("slow", 15.7), ("fast", 20.8)]
    assert summary.worst({"min": 12}, figures)[0] == "slow"
    assert summary.worst({"max": 25}, figures)[0] == "fast"
    assert summary.worst({"min": 15, "max": 21}, figures)[0] == "fast"


def test_limit_text_gives_both_bounds_with_the_unit():
    assert summary.limit_text({"min": -8.5, "max": -7.5, "unit": "dB"}) == ">= -8.5 dB, <= -7.5 dB"


def test_status_names_pending_and_stretch_rows():
    assert summary.status({"name": "gain_lb", "min": 12}, 15.7, set()) == "met"
    assert summary.status({"name": "gain_lb", "min": 12}, 11.9, set()) == "missed"
    assert summary.status({"name": "gain_lb", "min": 12}, 11.9, {"gain_lb"}) == "missed, pending"
    assert summary.status({"name": "ip1db", "min": -20, "stretch": True}, -21, set()) == \
        "missed, stretch"


def test_locked_rows_are_those_of_the_included_limits():
    locked = summary.locked_rows("signoff/erraband.toml")
    assert {"gain_lb", "ip1db_lb", "model_hb"} <= locked
    assert not {"startup", "state_error_lb", "logic"} & locked
