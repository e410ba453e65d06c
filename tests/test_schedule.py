"""Tests of benches/schedule.py's read schedule: every read expects the word last written
there, every timed read turns every bit of Q over, and every kind of timed read is timed in
both states of the control's toggle flop, whatever state it powers up in."""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import schedule  # noqa: E402

LONG, COMP, SAME = schedule.LONGEST, schedule.COMPLEMENT, schedule.SAME_COLUMN


def test_reads_expect_the_last_write_and_timed_reads_flip_q():
    memory, q = {}, None
    for k, cycle in enumerate(schedule.read_cycles()):
        if cycle.op == "W":
            memory[cycle.addr] = cycle.data
        elif cycle.op == "R":
            assert cycle.addr in memory, f"cycle {k} reads a word not written since power-up"
            assert cycle.data == memory[cycle.addr], f"cycle {k}"
            if cycle.timed:
                assert q is not None and q ^ cycle.data == 0xF, f"cycle {k}: Q must turn over in every bit"
            q = cycle.data


def test_the_four_kinds_of_timed_read():
    cycles = schedule.read_cycles()
    kinds = {schedule.timed_kind(cycles, k) for k, c in enumerate(cycles) if c.timed}
    # the longest-path address after a read of its complement, at 40% duty, both data;
    # a read at 60% duty right after a write of opposite data to another row of its columns
    assert kinds == {("R", COMP, 0x0, 0.4, LONG, 0xF, 0.4), ("R", COMP, 0xF, 0.4, LONG, 0x0, 0.4),
                     ("W", LONG, 0x0, 0.6, SAME, 0xF, 0.6), ("W", LONG, 0xF, 0.6, SAME, 0x0, 0.6)}


@pytest.mark.parametrize("power_up", [0, 1])
def test_every_kind_timed_in_both_states_of_the_toggle_flop(power_up):
    cycles = schedule.read_cycles()
    states = {}
    for k, cycle in enumerate(cycles):
        if cycle.timed:
            states.setdefault(schedule.timed_kind(cycles, k), set()).add(schedule.toggle_state(k, power_up))
    assert len(states) == 4
    assert all(found == {0, 1} for found in states.values()), states
    assert schedule.one_state_kinds(cycles) == []


def cards(path):
    """The lines of a SPICE file with continuations joined, split into words."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def test_the_flop_toggles_on_every_clk_rise_idle_cycles_too():
    # toggle_state counts every cycle: the control's flop must be a kit D flop fed its own
    # inverse and clocked by the macro's CLK itself, not by a clock gated on CS.
    ctrl = cards(ROOT / "build" / "xschem" / "umars_ctrl.spice")   # made by `make`
    ports = next(words[2:] for words in ctrl if words[0] == ".subckt")
    inverters = {words[-2]: words[1] for words in ctrl if words[-1] == "sky130_fd_sc_hd__inv_1"}
    toggles = [words for words in ctrl if words[-1] == "sky130_fd_sc_hd__dfxtp_1"
               and inverters.get(words[2]) == words[-2]]           # CLK D ... Q; D = !Q
    assert len(toggles) == 1
    assert toggles[0][1] == "CLK" == ports[0]
    top = cards(ROOT / "spice" / "umars_top.spice")
    assert [words[1] for words in top if words[-1] == "umars_ctrl"] == ["CLK"]
    assert next(words for words in top if words[:2] == [".subckt", "umars_top"])[2] == "CLK"
    cycles = schedule.read_cycles()
    assert any(c.op == "N" for c in cycles)
    assert all(schedule.toggle_state(k + 1, p) != schedule.toggle_state(k, p)
               for k in range(len(cycles)) for p in (0, 1))
    assert {schedule.toggle_state(0, 0), schedule.toggle_state(0, 1)} == {0, 1}


@pytest.mark.parametrize("k", [k for k, c in enumerate(schedule.read_cycles()) if c.timed])
def test_a_kind_left_in_one_state_is_named(k):
    # Each timed read is the only one of its kind in its state: untimed, it leaves its
    # kind in the other state only.
    cycles = schedule.read_cycles()
    cycles[k] = replace(cycles[k], timed=False)
    kind = schedule.timed_kind(schedule.read_cycles(), k)
    partners = [j for j, c in enumerate(cycles) if c.timed and schedule.timed_kind(cycles, j) == kind]
    assert schedule.one_state_kinds(cycles) == [partners]


def test_an_idle_cycle_before_the_second_read_of_a_kind_is_caught():
    # One more idle cycle just before one of two reads of a kind puts both in one state.
    cycles = schedule.read_cycles()
    k = [j for j, c in enumerate(cycles) if c.timed][-1]
    kind = schedule.timed_kind(cycles, k)
    first = [j for j, c in enumerate(cycles) if c.timed and schedule.timed_kind(cycles, j) == kind][0]
    moved = cycles[:k - 1] + [schedule.Cycle("N", LONG, 0x0, 0.6)] + cycles[k - 1:]
    assert [first, k + 1] in schedule.one_state_kinds(moved)


def test_a_timed_read_without_a_cycle_before_it_fails():
    cycles = [schedule.Cycle("R", LONG, 0xF, 0.4, timed=True)]
    with pytest.raises(ValueError, match="cycle 0"):
        schedule.one_state_kinds(cycles)
