# =============================================================================
# test_logic_sim.py : counts read from the logic testbenches
# =============================================================================

import pytest

from measure.logic_sim import counts, listed
from measure.waveform import MeasureError

LOG = """mismatch at 220.004 ns, cycle 9: bitp is 000000000, reference 000001000
code mismatches against ideal SAR arithmetic: 3
checks 141508
failures 43296
sar_logic_bench.sv:305: $finish called at 144081453 (1ps)
"""


def test_counts_are_read_by_name():
    assert counts(LOG, ["checks", "failures"]) == {"checks": 141508, "failures": 43296}


def test_count_of_a_longer_name_is_not_taken():
    text = "unknown after release 4\ncontrols not low in reset 0\n"
    assert counts(text, ["unknown after release", "controls not low in reset"]) == {
        "unknown after release": 4, "controls not low in reset": 0}


@pytest.mark.parametrize("text", [
    LOG.replace("failures 43296\n", ""),
    LOG + "failures 0\n",
    LOG.replace("failures 43296", "failures x"),
    LOG.replace("failures 43296", "failures -1"),
])
def test_missing_repeated_or_garbled_count_fails(text):
    with pytest.raises(MeasureError):
        counts(text, ["checks", "failures"])


def test_mismatch_lines_in_order():
    text = "mismatch at 1 ns: a\nchecks 2\nmismatch at 2 ns: b\n"
    assert listed(text, "mismatch") == ["mismatch at 1 ns: a", "mismatch at 2 ns: b"]
