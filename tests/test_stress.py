"""Tests of the weak-cell stress bench's own code (benches/stress.py): the background, the
cycles and their inputs, the array's copy with the weak cells, and the measurements on
made-up node dumps and waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "benches"))

import schedule  # noqa: E402
import stress as s  # noqa: E402
import umars_meas as m  # noqa: E402
from umars_meas import MeasError  # noqa: E402

VDD = 1.8
SETTING = s.Setting(4, 3)


# ---------------------------------------------------------------- background and cycles

def test_background_ratio_in_every_column():
    for setting in (s.Setting(4, 3), s.Setting(8, 6), s.Setting(16, 12), s.Setting(2, 1)):
        for first in range(0, 16, setting.n):
            for col in range(16):
                values = [s.background(setting, r, col) for r in range(first, first + setting.n)]
                majority = col & 1
                assert values.count(majority) == setting.k
                assert values[:setting.k] == [majority] * setting.k


def test_weak_cells_are_minority_and_store_opposite_values():
    for setting in (s.Setting(4, 3), s.Setting(8, 6), s.Setting(8, 7), s.Setting(16, 14)):
        (ra, ca), (rb, cb) = s.weak_cells(setting)
        assert ra != rb and ca != cb
        for r, c in ((ra, ca), (rb, cb)):
            assert r % setting.n >= setting.k
        assert s.background(setting, ra, ca) != s.background(setting, rb, cb)


def test_weak_cells_of_one_minority_row_take_two_groups():
    cells = s.weak_cells(s.Setting(4, 3))
    assert cells == [(3, s.COL_A), (7, s.COL_B)]
    assert s.groups(s.Setting(4, 3), cells) == [0, 4]
    cells = s.weak_cells(s.Setting(8, 6))
    assert cells == [(6, s.COL_A), (7, s.COL_B)]
    assert s.groups(s.Setting(8, 6), cells) == [0]


def test_bad_settings_fail():
    for n, k in ((4, 4), (4, 1), (3, 2), (16, 15)):
        with pytest.raises(MeasError):
            s.weak_cells(s.Setting(n, k))


def test_mask_selects_the_low_row_bits():
    assert [s.Setting(n, n - 1 if n > 1 else 0).mask for n in (2, 4, 8, 16)] == [0b1, 0b11, 0b111, 0b1111]


def test_cycles_raise_tm_in_an_idle_cycle_and_read_each_weak_word_flipped():
    cells = s.weak_cells(SETTING)
    values = {(r, c): s.background(SETTING, r, c) for r in range(16) for c in range(16)}
    cyc = s.cycles(SETTING, cells, values)
    assert [c.op for c in cyc] == ["N", "S", "S", "N", "R", "R"]
    assert [c.tm for c in cyc] == [0, 1, 1, 1, 0, 0]
    assert [c.addr >> 2 for c in cyc if c.op == "S"] == [0, 4]
    assert all(c.data == 0b0011 and c.we == 1 for c in cyc if c.op == "S")
    # cell (3, 6): word at row 3, select 2, bit 1; the row is a minority row, so the word
    # stores 1 in even columns (all four of select 2); the weak bit reads back flipped
    read_a, read_b = [c for c in cyc if c.op == "R"]
    assert read_a.addr == (3 << 2) | 2 and read_a.data == 0b1101
    # cell (7, 9): row 7, select 1, bit 2; odd columns store 0 in minority rows
    assert read_b.addr == (7 << 2) | 1 and read_b.data == 0b0100


def test_levels_change_tm_only_within_an_idle_cycle():
    bad = [s.Cycle("N"), s.Cycle("S", tm=1, data=3), s.Cycle("R", tm=0)]
    with pytest.raises(MeasError):
        s.levels(bad)
    good = [s.Cycle("N"), s.Cycle("S", tm=1, data=3), s.Cycle("N", tm=1), s.Cycle("R", tm=0)]
    tm = s.levels(good)["TM"]
    rise = [t for (t, v), (_, before) in zip(tm[1:], tm[:-1]) if v == 1 and before == 0]
    fall = [t for (t, v), (_, before) in zip(tm[1:], tm[:-1]) if v == 0 and before == 1]
    assert rise == [pytest.approx(schedule.cycle_start(0) + schedule.INPUT_AT * schedule.PERIOD)]
    assert fall == [pytest.approx(schedule.cycle_start(2) + schedule.INPUT_AT * schedule.PERIOD)]


# ---------------------------------------------------------------- netlists

ARRAY = """.subckt umars_array BL0 BLB0 WL0 VDD VSS
xc_3_6 BL0 BLB0 WL0 VDD VSS umars_bitcell
xc_7_9 BL0 BLB0 WL0 VDD VSS umars_bitcell
.ends umars_array
"""


def test_weak_array_puts_the_resistors_inside_the_array():
    text = s.weak_array(ARRAY, {(3, 6): 164.5e3, (7, 9): 164.5e3})
    lines = text.strip().split("\n")
    assert lines[-1] == ".ends umars_array"
    assert "rweak0 xc_3_6.q xc_3_6.qb 164500" in lines
    assert "rweak1 xc_7_9.q xc_7_9.qb 164500" in lines


def test_weak_array_fails_on_a_missing_cell():
    with pytest.raises(MeasError):
        s.weak_array(ARRAY, {(3, 7): 1e5})


def test_r_weak_is_read_from_the_snm_bench():
    assert s.r_weak(".param r_weak=164.5k\n") == pytest.approx(164.5e3)
    assert s.r_weak("* x\n.param r_weak=1.2meg\n") == pytest.approx(1.2e6)
    assert s.r_weak((ROOT / "benches" / "snm.sp").read_text()) > 1e3
    for bad in ("", ".param r_weak=abc\n", ".param r_weak=1k\n.param r_weak=2k\n", ".param r_weak=5\n"):
        with pytest.raises(MeasError):
            s.r_weak(bad)


# ---------------------------------------------------------------- cell states

def dump(values, flipped=(), middle=()):
    """A made-up log of the cells' measures: each cell at its value, those in flipped at the
    other, those in middle at VDD/2 on both nodes."""
    lines = ["Doing analysis at TEMP = 27.000000"]
    for (r, c), v in sorted(values.items()):
        if (r, c) in middle:
            q = qb = VDD / 2
        else:
            v = 1 - v if (r, c) in flipped else v
            q, qb = v * VDD, (1 - v) * VDD
        lines.append(f"cq_{r}_{c}               =  {q:.6e}")
        lines.append(f"cqb_{r}_{c}              =  {qb:.6e}")
    return "\n".join(lines) + "\n"


def background_values(setting=SETTING):
    return {(r, c): s.background(setting, r, c) for r in range(16) for c in range(16)}


def test_a_dump_with_one_flipped_good_cell_and_one_flipped_weak_cell():
    values = background_values()
    weak = set(s.weak_cells(SETTING))
    text = dump(values, flipped={(2, 5), (3, s.COL_A)})
    states = s.cell_states(text, VDD)
    assert states[(2, 5)] == 1 - values[(2, 5)]
    weak_flipped, good = s.flips(states, values, weak)
    assert weak_flipped == {(3, s.COL_A)}
    assert good == 1


def test_the_case_file_dump():
    values = background_values()
    states = s.cell_states((CASES / "states_one_flipped.log").read_text(), VDD)
    weak_flipped, good = s.flips(states, values, set(s.weak_cells(SETTING)))
    assert weak_flipped == set(s.weak_cells(SETTING))
    assert good == 1


def test_an_undecided_good_cell_counts_as_flipped_and_an_undecided_weak_cell_not():
    values = background_values()
    states = s.cell_states(dump(values, middle={(10, 10), (3, s.COL_A)}), VDD)
    assert states[(10, 10)] is None and states[(3, s.COL_A)] is None
    assert s.flips(states, values, {(3, s.COL_A)}) == (set(), 1)


def test_a_missing_or_garbled_measure_fails():
    values = background_values()
    text = dump(values)
    with pytest.raises(MeasError):
        s.cell_states(text.replace("cqb_15_15", "cqbx_15_15"), VDD)
    with pytest.raises(MeasError):
        s.cell_states(text.replace("cq_0_0               =  0.000000e+00", "cq_0_0 = nan"), VDD)
    with pytest.raises(MeasError):
        s.cell_states(text.replace("cq_0_0               =  0.000000e+00", "cq_0_0 = 0.0.1"), VDD)
    with pytest.raises(MeasError):
        s.cell_states("", VDD)


# ---------------------------------------------------------------- waveforms

class FakeWave:
    def __init__(self, t, columns):
        self.path, self.t, self.columns = "made-up", np.asarray(t, float), dict(columns)

    def col(self, name):
        if name not in self.columns:
            raise MeasError(f"no column {name}")
        return self.columns[name]


def stress_wave(cyc, on_times, low_levels, high_levels, rows_up):
    """A made-up run: CLK per the cycles; in stress cycle j the rows rows_up[j] pulse for
    on_times[j] from 1 ns after the CLK rise; the weak columns' lines fall to their levels
    during it; Q as each read expects."""
    t = np.arange(0, schedule.end_time(cyc) + 1e-12, 10e-12)
    cols = {"clk": np.zeros_like(t)}
    for q in range(4):
        cols[f"q{q}"] = np.zeros_like(t)
    for r in range(16):
        cols[f"wl{r}"] = np.zeros_like(t)
    for c in (s.COL_A, s.COL_B):
        cols[f"bl{c}"] = np.full_like(t, VDD)
        cols[f"blb{c}"] = np.full_like(t, VDD)
    j = 0
    for k, c in enumerate(cyc):
        t0 = schedule.cycle_start(k)
        high = (t >= t0) & (t < t0 + c.duty * schedule.PERIOD)
        cols["clk"][high] = VDD
        if c.op == "S":
            on = (t >= t0 + 1e-9) & (t < t0 + 1e-9 + on_times[j])
            for r in rows_up[j]:
                cols[f"wl{r}"][on] = VDD
            dip = (t >= t0 + 1e-9) & (t < t0 + 3e-9)
            for col in (s.COL_A, s.COL_B):
                cols[f"bl{col}"][dip] = low_levels[j][col]
                cols[f"blb{col}"][dip] = high_levels[j][col]
            j += 1
        if c.op == "R":
            after = t >= t0 + 2e-9
            for q in range(4):
                cols[f"q{q}"][after] = VDD * ((c.data >> q) & 1)
    return FakeWave(t, cols)


def run_case(on_times, lows, highs, rows_up=None, values=None):
    cells = s.weak_cells(SETTING)
    values = values or background_values()
    cyc = s.cycles(SETTING, cells, values)
    rows_up = rows_up or [range(0, 4), range(4, 8)]
    wave = stress_wave(cyc, on_times, lows, highs, rows_up)
    windows = m.cycle_windows(wave, cyc, VDD)
    return wave, cyc, windows, cells, values


def test_stress_figures_pick_the_longest_on_time_in_either_order():
    for order in ((0.5e-9, 0.8e-9), (0.8e-9, 0.5e-9)):
        wave, cyc, windows, _, _ = run_case(order, [{6: 0.5, 9: 0.5}] * 2, [{6: 1.5, 9: 1.5}] * 2)
        on, fewest, wrong = s.stress_figures(wave, cyc, windows, SETTING, VDD)
        assert on == pytest.approx(0.8e-9, abs=20e-12)
        assert fewest == 4 and wrong == 0


def test_stress_figures_count_rows_outside_the_group():
    wave, cyc, windows, _, _ = run_case((0.5e-9, 0.5e-9), [{6: 0.5, 9: 0.5}] * 2, [{6: 1.5, 9: 1.5}] * 2,
                                        rows_up=[range(0, 2), range(4, 9)])
    on, fewest, wrong = s.stress_figures(wave, cyc, windows, SETTING, VDD)
    assert fewest == 2 and wrong == 2 + 1


def test_pair_levels_take_the_majority_line_in_either_order():
    # column 6 (even): majority 0 on BL, so BL is the fast line; column 9 (odd): BLB is
    lows = [{6: 0.4, 9: 1.1}, {6: 0.9, 9: 0.3}]
    highs = [{6: 1.2, 9: 0.2}, {6: 1.6, 9: 1.0}]
    wave, cyc, windows, cells, values = run_case((0.5e-9, 0.5e-9), lows, highs)
    low, high = s.pair_levels(wave, cyc, windows, SETTING, cells, values)
    # A (3, 6) is stressed in the first cycle only: BL 0.4, BLB 1.2; B (7, 9) in the second
    # only: its fast line BLB at 1.0, its other line BL at 0.3
    assert low == pytest.approx(0.4) and high == pytest.approx(0.3)
    lows.reverse(), highs.reverse()
    wave, cyc, windows, cells, values = run_case((0.5e-9, 0.5e-9), [lows[1], lows[0]], [highs[1], highs[0]])
    assert s.pair_levels(wave, cyc, windows, SETTING, cells, values) == (pytest.approx(low), pytest.approx(high))


def test_reads_see_both_weak_cells_flipped():
    wave, cyc, windows, cells, values = run_case((0.5e-9, 0.5e-9), [{6: 0.5, 9: 0.5}] * 2, [{6: 1.5, 9: 1.5}] * 2)
    seen, other = s.reads(wave, cyc, windows, cells, VDD)
    assert seen == set(cells) and other == 0


def test_reads_see_a_weak_cell_not_flipped_and_a_good_bit_wrong():
    wave, cyc, windows, cells, values = run_case((0.5e-9, 0.5e-9), [{6: 0.5, 9: 0.5}] * 2, [{6: 1.5, 9: 1.5}] * 2)
    k = schedule.cycle_start(4)
    late = wave.t >= k + 2e-9
    late &= wave.t < k + schedule.PERIOD
    wave.columns["q1"][late] = VDD     # cell A's bit (bit 1) read as stored, 1: not flipped
    wave.columns["q3"][late] = 0.0     # another bit of A's word, stored 1, read 0
    seen, other = s.reads(wave, cyc, windows, cells, VDD)
    assert seen == {cells[1]} and other == 1


def test_combine_needs_detection_in_both_runs():
    cells = s.weak_cells(SETTING)
    one = {"detected": set(cells), "good": 0, "read_wrong": 0, "wl_on": 0.5e-9, "rows": 4, "rows_wrong": 0,
           "low": 0.3, "high": 1.2}
    two = dict(one, detected={cells[0]}, good=2, wl_on=0.7e-9, low=0.5, high=1.0)
    for runs in ((one, two), (two, one)):
        f = s.combine(list(runs), cells, SETTING, 164.5e3)
        assert f["weak_detected"] == 1
        assert f["good_flipped"] == 2
        assert f["stress_wl_on_ps"] == pytest.approx(700)
        assert f["pair_low_mv"] == pytest.approx(300) and f["pair_high_mv"] == pytest.approx(1000)
        assert f["stress_groups"] == 2 and f["r_weak_kohm"] == pytest.approx(164.5)
    with pytest.raises(MeasError):
        s.combine([], cells, SETTING, 1e5)


def test_measure_run_fails_on_a_missing_wave_file(tmp_path):
    values = background_values()
    cells = s.weak_cells(SETTING)
    cyc = s.cycles(SETTING, cells, values)
    with pytest.raises(MeasError):
        s.measure_run(tmp_path, "background", dump(values), SETTING, cells, values, cyc, VDD)


def test_settings_exist_for_every_corner_and_hold():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        s.weak_cells(s.SETTINGS[corner].check())


# ---------------------------------------------------------------- the sweep's threshold

def test_threshold_of_a_monotonic_sweep_in_either_order():
    results = [(40e3, True), (52e3, True), (67e3, False), (87e3, False)]
    for order in (results, results[::-1]):
        assert s.threshold(order) == (52e3, 67e3, True)


def test_threshold_when_none_or_all_flip_and_when_out_of_order():
    assert s.threshold([(40e3, False), (52e3, False)]) == (None, 40e3, True)
    assert s.threshold([(40e3, True), (52e3, True)]) == (52e3, None, True)
    assert s.threshold([(40e3, True), (52e3, False), (67e3, True)]) == (40e3, 52e3, False)


def test_sweep_verdict_and_table_text():
    sys.path.insert(0, str(ROOT / "tools"))
    import stress_sweep as w
    row = {"n": 4, "k": 3, "threshold_ohm": 100e3, "above_ohm": 120e3, "monotonic": True, "read_snm_weak_mv": 80.0}
    other = dict(row, k=2, threshold_ohm=60e3, above_ohm=70e3, read_snm_weak_mv=20.0)
    assert w.verdict([row, other])[0] == "moves"
    assert w.verdict([other, row])[0] == "moves"
    assert w.verdict([dict(row, k=1), other])[0] == "erratic"
    assert w.verdict([dict(row, n=8, k=7), dict(other, n=4, k=3), dict(row, n=16, k=14, threshold_ohm=90e3)])[0] == "moves"
    assert w.verdict([dict(row, read_snm_weak_mv=0.0), dict(other, read_snm_weak_mv=0.0)])[0] == "flat"
    flat = w.verdict([dict(row, read_snm_weak_mv=0.0), dict(row, k=2, read_snm_weak_mv=0.0)])
    assert flat[0] == "flat" and "no read SNM" in flat[1]
    assert w.verdict([row, dict(other, threshold_ohm=None)])[0] == "moves"
    assert w.verdict([dict(other, read_snm_weak_mv=0.0), dict(row, above_ohm=None)])[0] == "moves"
    assert w.verdict([dict(row, above_ohm=None), dict(other, above_ohm=None)])[0] == "flat"
    assert w.verdict([dict(row, above_ohm=None), dict(other, k=7, read_snm_weak_mv=0.0)])[0] == "erratic"
    assert w.verdict([row, dict(other, monotonic=False)])[0] == "erratic"
    assert w.threshold_text(dict(row, threshold_ohm=None), 40e3, 2e6).startswith("below 40")
    assert w.threshold_text(dict(row, above_ohm=None), 40e3, 2e6).startswith("above 2000")
    assert w.threshold_text(row, 40e3, 2e6) == "100 to 120"
