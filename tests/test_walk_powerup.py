"""Tests of the walking-address, address-race and power-up measurements
(benches/walk_post.py, race_post.py and powerup_post.py), on the synthetic macro of
tests/test_meas.py."""

import pytest

from test_meas import NS, VDD, Signal, macro, run, schedule, write


def test_walk_known_answers(tmp_path):
    cycles = schedule.walk_cycles()
    write(tmp_path, "walk.dat", macro(cycles), cycles)
    result, f = run("walk_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["errors"] == 0
    # Addresses 0, 1, 2 share row 0; 4, 8, 16, 32 are rows 1, 2, 4, 8: five rows.
    assert f["rows_covered"] == 5
    assert f["selects_covered"] == 3   # selects 0, 1 and 2
    assert f["wl_pulses_max"] == 1


def test_walk_merged_addresses_read_back_wrong(tmp_path):
    # A decoder that merges address 32 into 0 reads word 0's data there.
    cycles = schedule.walk_cycles()
    wrong = [c if not (c.op == "R" and c.addr == 32) else schedule.Cycle("R", 32, schedule.WALK_DATA[0], 0.6)
             for c in cycles]
    write(tmp_path, "walk.dat", macro(wrong), cycles)
    result, f = run("walk_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = bin(schedule.WALK_DATA[0] ^ schedule.WALK_DATA[-1]).count("1")
    assert f["errors"] == expected


def test_walk_needs_its_own_file(tmp_path):
    cycles = schedule.walk_cycles()
    write(tmp_path, "pattern.dat", macro(cycles), cycles)
    result, _ = run("walk_post.py", tmp_path)
    assert result.returncode == 1 and "walk.dat" in result.stderr


def test_race_known_answers(tmp_path):
    cycles = schedule.race_cycles()
    write(tmp_path, "race.dat", macro(cycles), cycles)
    result, f = run("race_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["errors"] == 0
    assert (f["rows_covered"], f["selects_covered"]) == (2, 2)   # rows 15 and 0, selects 3 and 0
    assert f["wl_unsel_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("heights", [(0.12, 0.2), (0.2, 0.12)])
def test_race_takes_the_highest_unselected_bump_in_either_order(tmp_path, heights):
    # Bumps on row 0 while row 15 is written (cycle 0) and on row 15 while row 0 is read (3).
    cycles = schedule.race_cycles()
    assert [(c.op, c.row) for c in cycles] == [("W", 15), ("W", 0), ("R", 15), ("R", 0)]
    sig = macro(cycles)
    for k, row, height in ((0, 0, heights[0]), (3, 15, heights[1])):
        s = schedule.cycle_start(k)
        sig[f"wl{row}"].trapezoid(s + 0.5 * NS, 50e-12, s + 0.8 * NS, 50e-12, height)
    write(tmp_path, "race.dat", sig, cycles)
    result, f = run("race_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["wl_unsel_mv"] == pytest.approx(200.0, abs=1e-3)


def test_race_needs_its_wordlines(tmp_path):
    cycles = schedule.race_cycles()
    write(tmp_path, "race.dat", macro(cycles), cycles, drop_columns=("wl7",))
    result, _ = run("race_post.py", tmp_path)
    assert result.returncode == 1 and "wl7" in result.stderr


def powerup_signals(cycles, on=3 * NS, bad_bit=None):
    """One synthetic macro; its pch_b falls at the given time (0: low from the start)."""
    base = macro(cycles)
    sig = {"clk": base["clk"]}
    for i in range(4):
        sig[f"qa{i}"] = base[f"q{i}"]
    if bad_bit is not None:
        sig[f"qa{bad_bit}"] = Signal()  # stuck at 0 V
    pch = Signal()
    if on > 0:
        pch.trapezoid(0.0, 0.0, on - 50e-12, 100e-12, VDD)
    sig["pcha"] = pch
    return sig


def test_powerup_known_answers(tmp_path):
    cycles = schedule.powerup_cycles()
    write(tmp_path, "powerup.dat", powerup_signals(cycles), cycles)
    result, f = run("powerup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["powerup_errors"] == 0
    assert f["pch_on_ns"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("on", [0.0, 5 * NS])
def test_powerup_precharge_time(tmp_path, on):
    # on from the operating point reads 0; a fall at 5 ns reads 5 ns
    cycles = schedule.powerup_cycles()
    write(tmp_path, "powerup.dat", powerup_signals(cycles, on=on), cycles)
    result, f = run("powerup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["pch_on_ns"] == pytest.approx(on * 1e9, abs=1e-6)


def test_powerup_counts_a_wrong_bit(tmp_path):
    # Bit 1 stuck at 0: the read of 0xA has it wrong, the read of 0x5 right.
    cycles = schedule.powerup_cycles()
    assert [c.data for c in cycles if c.op == "R"] == [0xA, 0x5]
    write(tmp_path, "powerup.dat", powerup_signals(cycles, bad_bit=1), cycles)
    result, f = run("powerup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["powerup_errors"] == 1


def test_powerup_precharge_never_on_fails(tmp_path):
    cycles = schedule.powerup_cycles()
    sig = powerup_signals(cycles)
    sig["pcha"] = Signal(VDD)
    write(tmp_path, "powerup.dat", sig, cycles)
    result, _ = run("powerup_post.py", tmp_path)
    assert result.returncode == 1 and "never turned on" in result.stderr


def test_powerup_missing_column_fails(tmp_path):
    cycles = schedule.powerup_cycles()
    write(tmp_path, "powerup.dat", powerup_signals(cycles), cycles, drop_columns=("qa3",))
    result, _ = run("powerup_post.py", tmp_path)
    assert result.returncode == 1 and "qa3" in result.stderr
