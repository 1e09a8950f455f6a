# ----------------------------------------------------------------------------
# test_logic_history.py  checks of the logic cases' slip and lock figures
# ----------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench" / "logic"))
import history  # noqa: E402

F_REF  = 250e6
PERIOD = 1 / F_REF


def locked_cycles(count, offset=-2e-12, locked=0):
    """Divider rises `offset` s from each rising reference edge, one a cycle."""
    edge = offset % PERIOD
    return [{"edge_s": [edge], "locked": locked, "state": history.STATES["closed"]} for _ in range(count)]


# ---- slipped cycles ---------------------------------------------------------

def test_locked_loop_has_no_slip():
    assert history.slipped_cycles(locked_cycles(20), F_REF) == []


def test_lost_and_extra_edge():
    cycles = locked_cycles(20, offset=0.1 * PERIOD)
    cycles[5]["edge_s"] = []
    cycles[9]["edge_s"] = [0.1 * PERIOD, 0.3 * PERIOD]
    assert history.slipped_cycles(cycles, F_REF) == [5, 9]


def test_rises_either_side_of_the_reference_edge_are_no_slip():
    cycles = locked_cycles(20)
    for index in range(0, 20, 3):
        cycles[index]["edge_s"] = []
        if index + 1 < 20:
            cycles[index + 1]["edge_s"] = [1e-12, PERIOD - 1e-12]
    assert history.slipped_cycles(cycles, F_REF) == []


def test_rise_past_the_falling_edge_counts_in_the_next_span():
    early = locked_cycles(6, offset=0.1 * PERIOD)
    early[2]["edge_s"] = [0.49 * PERIOD]
    assert history.slipped_cycles(early, F_REF) == []
    late = locked_cycles(6, offset=0.1 * PERIOD)
    late[2]["edge_s"] = [0.51 * PERIOD]
    assert history.slipped_cycles(late, F_REF) == [2, 3]


def test_missing_or_garbled_edges_fail():
    cycles = locked_cycles(4)
    del cycles[2]["edge_s"]
    with pytest.raises(ValueError):
        history.slipped_cycles(cycles, F_REF)
    cycles = locked_cycles(4)
    cycles[1]["edge_s"] = [PERIOD]
    with pytest.raises(ValueError):
        history.slipped_cycles(cycles, F_REF)
    cycles[1]["edge_s"] = [-1e-12]
    with pytest.raises(ValueError):
        history.slipped_cycles(cycles, F_REF)


# ---- lock over slips --------------------------------------------------------

def with_lock_at(count, rise, slips):
    cycles = locked_cycles(count, offset=0.1 * PERIOD)
    for index in range(rise, count):
        cycles[index]["locked"] = 1
    for slip in slips:
        cycles[slip]["edge_s"] = []
    return cycles


def test_rises():
    cycles = with_lock_at(30, 10, [])
    cycles[20]["locked"] = 0
    assert history.rises(cycles) == [10, 21]
    assert history.rises(cycles, 11) == [21]
    assert history.rises(cycles, 0, 21) == [10]


def test_lock_over_a_slip_is_found():
    # four windows of 16 cycles before a rise at 100, slips seen 3 cycles late
    assert history.locks_over_slips(with_lock_at(120, 100, [50]), F_REF, 4, 16, 3) == [100]
    assert history.locks_over_slips(with_lock_at(120, 100, [97]), F_REF, 4, 16, 3) == [100]
    assert history.locks_over_slips(with_lock_at(120, 100, [39]), F_REF, 4, 16, 3) == [100]


def test_slip_outside_the_lock_windows_is_not_counted():
    assert history.locks_over_slips(with_lock_at(120, 100, [38]), F_REF, 4, 16, 3) == []
    assert history.locks_over_slips(with_lock_at(120, 100, [98]), F_REF, 4, 16, 3) == []
    assert history.locks_over_slips(with_lock_at(120, 100, [110]), F_REF, 4, 16, 3) == []
    assert history.locks_over_slips(with_lock_at(120, 100, [38]), F_REF, 8, 16, 3) == [100]


# ---- new searches -----------------------------------------------------------

def test_new_search_only_from_the_closed_loop():
    cycles = locked_cycles(10)
    cycles[4]["state"] = history.STATES["wake"]
    cycles[5]["state"] = history.STATES["wake"]
    cycles[8]["state"] = history.STATES["retry"]
    cycles[9]["state"] = history.STATES["wake"]
    assert history.new_searches(cycles) == [4]
    assert history.new_searches(cycles, 5) == []
