# =============================================================================
# test_flow.py  Tests of the flow bench's report readers
# =============================================================================
import json

import pytest

from benches import flow

ROUTE = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

STA = """\
cells = 43
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 5.3159
worst slack min 0.1325
"""


# ---- routing log ----
def test_route_reads_last_pass():
    assert flow.read_route(ROUTE) == (0, 2, 3)


def test_route_needs_antenna_check_after_last_pass():
    with pytest.raises(flow.FlowError):
        flow.read_route("[INFO ANT-0002] Found 0 net violations.\n"
                        "[INFO ANT-0001] Found 0 pin violations.\n"
                        "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.read_route(ROUTE.replace("Number of violations", "violations"))


# ---- metrics ----
def test_core_area():
    assert flow.read_core_area(json.dumps({"finish__design__core__area": 444.528})) == 444.528


@pytest.mark.parametrize("text", ["{}", "not json", json.dumps({"finish__design__core__area": 0})])
def test_core_area_missing(text):
    with pytest.raises(flow.FlowError):
        flow.read_core_area(text)


# ---- OpenSTA ----
def test_sta():
    assert flow.read_sta(STA) == (43, {"setup": 5.3159, "hold": 0.1325})


@pytest.mark.parametrize("text", [
    STA.replace("max 5.3159", "max INF"),
    STA.replace("Found 0 unannotated", "Found 2 unannotated"),
    STA.replace("worst slack min 0.1325\n", ""),
    STA.replace("cells = 43\n", ""),
])
def test_sta_refuses(text):
    with pytest.raises(flow.FlowError):
        flow.read_sta(text)
