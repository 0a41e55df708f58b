# ---------------------------------------------------------------------------
# test_start.py : the start bench's reading and judging of a DC point
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import start  # noqa: E402

GOOD = "dc vc = -0.399\ndc cm = 1.2013\ndc latch_min = 0.3\n"


def test_dc_values_read_the_echoed_figures():
    assert start.dc_values("noise\n" + GOOD) == {"vc": -0.399, "cm": 1.2013, "latch_min": 0.3}


@pytest.mark.parametrize("output", ["", "dc vc = -0.4\ndc cm = 1.2\n", "dc vc = nan?\ndc cm = 1.2\ndc latch_min = x\n"])
def test_dc_values_missing_or_garbled_give_none(output):
    assert start.dc_values(output) is None


def test_a_good_point_is_solved():
    assert start.judge(start.dc_values(GOOD), "min", 0) is None


def test_a_crash_or_silence_is_a_failure():
    assert start.judge(start.dc_values(GOOD), "min", 1) == "no DC point"
    assert start.judge(None, "min", 0) == "no DC point"


@pytest.mark.parametrize("preset", ["mid", "max"])
def test_vc_off_the_preset_is_a_failure(preset):
    assert "not the preset" in start.judge(start.dc_values(GOOD), preset, 0)


def test_an_error_line_is_a_failure():
    assert start.judge(start.dc_values(GOOD), "min", 0, GOOD + 'Error: RHS "x" invalid\n') == "ngspice reported an error"


def test_a_latch_at_balance_is_a_failure():
    values = dict(start.dc_values(GOOD), latch_min=0.004)
    assert "balance" in start.judge(values, "min", 0)


def test_control_section_reads_all_six_latches():
    text = start.control_section()
    for node in start.LATCHES:
        assert f"v(xdut.{node})" in text
    assert "balance[5]" in text and "balance[6]" not in text
