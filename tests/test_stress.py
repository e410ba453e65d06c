"""Tests of the whole-macro weak-write bench's own code (benches/stress.py): the weak cells,
the cycles and their inputs, the netlist copies, and the measurements on made-up node dumps
and waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import schedule  # noqa: E402
import stress as s  # noqa: E402
import umars_meas as m  # noqa: E402
from model_fit import subckts  # noqa: E402
from umars_meas import MeasError  # noqa: E402

VDD = 1.8
A, B = s.WEAK


# ---------------------------------------------------------------- weak cells and cycles

def test_the_weak_cells_differ_in_slice_row_and_select_and_store_opposite_values():
    assert s.check_weak(s.WEAK) == s.WEAK
    assert (A[1] >> 2, B[1] >> 2) == (1, 2) and (A[1] & 3, B[1] & 3) == (2, 0)
    assert (s.background(*A), s.background(*B)) == (1, 0)
    for bad in (((5, 6), (5, 9)), ((5, 6), (10, 7)), ((5, 6), (10, 10)), ((5, 6), (10, 13))):
        with pytest.raises(MeasError):
            s.check_weak(bad)


def test_a_word_is_four_columns_of_one_value():
    assert s.word(*A) == ((5 << 2) | 2, 1)
    assert s.word_cells(*A) == [(5, 2), (5, 6), (5, 10), (5, 14)]
    assert {s.background(*c) for c in s.word_cells(*A)} == {1}


def test_cycles_weak_write_the_complement_then_idle_with_tm_low_then_read():
    cyc = s.cycles(5, s.WEAK)
    assert [c.op for c in cyc] == ["W", "W", "N", "R", "R"]
    assert [c.tm for c in cyc] == [1, 1, 0, 0, 0]
    assert [c.ts for c in cyc[:2]] == [5, 5]
    assert cyc[0].addr == 22 and cyc[0].data == 0b0000      # A's word stores 1111
    assert cyc[1].addr == 40 and cyc[1].data == 0b1111      # B's word stores 0000
    assert [c.addr for c in cyc[3:]] == [22, 40]
    # two weak-write cycles of their own period, then the idle cycle at 100 MHz
    assert s.state_time(cyc) == pytest.approx(schedule.cycle_start(0) + 2 * s.WEAK_PERIOD + schedule.PERIOD
                                              - s.STATE_BEFORE)
    with pytest.raises(MeasError):
        s.state_time(cyc[:3])


def test_levels_set_ts_and_tm_and_refuse_a_change_between_accesses():
    cyc = s.cycles(5, s.WEAK)
    pins = s.levels(cyc)
    first = schedule.cycle_start(0) - (1 - schedule.INPUT_AT) * schedule.PERIOD
    assert pins["TS0"][1] == (pytest.approx(first), 1)
    assert pins["TS1"][1] == (pytest.approx(first), 0)
    assert pins["TS2"][1] == (pytest.approx(first), 1)
    tm_fall = [t for (t, v), (_, before) in zip(pins["TM"][1:], pins["TM"][:-1]) if v == 0 and before == 1]
    # into the idle cycle: 0.7 of the second weak write's own 40 ns period after its rise
    assert tm_fall == [pytest.approx(schedule.cycle_start(0) + s.WEAK_PERIOD + schedule.INPUT_AT * s.WEAK_PERIOD)]
    assert pins["WE"][1][1] == 1 and pins["CS"][1][1] == 1
    with pytest.raises(MeasError):
        s.levels([s.Cycle("W", 0, 0, tm=1, ts=2), s.Cycle("R", 0, tm=0)])
    with pytest.raises(MeasError):
        s.levels([s.Cycle("W", 0, 0, tm=1, ts=8)])


def test_the_stimulus_drives_every_pin_of_the_new_top():
    text = s.stim_text(s.cycles(2, s.WEAK))
    for pin in ("clk", "cs", "we", "tm", "ts0", "ts1", "ts2", "a5", "d3"):
        assert f"\nv{pin} src_{pin} 0 PWL(" in text and f"\nr{pin} src_{pin} {pin} " in text


# ---------------------------------------------------------------- netlists

ARRAY = """.subckt umars_array BL0 BLB0 WL0 VDD VSS
xc_5_6 BL0 BLB0 WL0 VDD VSS umars_bitcell
xc_10_8 BL0 BLB0 WL0 VDD VSS umars_bitcell
.ends umars_array
"""

TOP = """.subckt umars_top CLK CS WE TM TS0 TS1 TS2 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ VDD_IO VDD_CTL VDD_DEC VDD_ARR VDD_SL VSS
xctrl CLK WDEN VDD_CTL VSS umars_ctrl
xw0 DQ0 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL0 DLB0 VDD_SL VSS umars_wdrv
xw1 DQ1 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL1 DLB1 VDD_SL VSS umars_wdrv
xw2 DQ2 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7
+ DL2 DLB2 VDD_SL VSS umars_wdrv
xw3 DQ3 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL3 DLB3 VDD_SL VSS umars_wdrv
cwden WDEN VSS 7.5f
.ends umars_top
"""


def test_weak_array_puts_the_resistors_inside_the_array():
    lines = s.weak_array(ARRAY, {A: 164.5e3, B: 164.5e3}).strip().split("\n")
    assert lines[-1] == ".ends umars_array"
    assert "rweak0 xc_5_6.q xc_5_6.qb 164500" in lines
    assert "rweak1 xc_10_8.q xc_10_8.qb 164500" in lines
    with pytest.raises(MeasError):
        s.weak_array(ARRAY, {(3, 7): 1e5})


def test_late_top_moves_only_the_late_slices_drivers():
    text = s.late_top(TOP, (2, 3), 10e3, 40e-15)
    assert "xctrl CLK WDEN VDD_CTL VSS umars_ctrl" in text           # the control's node untouched
    assert "cwden WDEN VSS 7.5f" in text
    assert "rlate WDEN WDEN_LATE 10000" in text and "clate WDEN_LATE VSS 4e-14" in text
    assert text.strip().split("\n")[-1] == ".ends umars_top"
    drivers = {line.split()[0]: line for line in text.split("\n") if line.startswith("xw")}
    assert [" WDEN_LATE " in drivers[f"xw{k}"] for k in range(4)] == [False, False, True, True]
    assert [" WDEN " in drivers[f"xw{k}"] for k in range(4)] == [True, True, False, False]
    other = s.late_top(TOP, (0,), 10e3, 40e-15)
    assert sum(" WDEN_LATE " in line for line in other.split("\n") if line.startswith("xw")) == 1


def test_late_top_fails_without_four_drivers():
    with pytest.raises(MeasError):
        s.late_top(TOP.replace("xw3 DQ3 WDEN", "* xw3 DQ3 WDEN"), (2, 3), 1e4, 4e-14)
    with pytest.raises(MeasError):
        s.late_top(TOP.replace("xw1 DQ1 WDEN TM_Q", "xw1 DQ1 WDEN WDEN"), (2, 3), 1e4, 4e-14)
    with pytest.raises(MeasError):
        s.late_top(TOP.replace("DL1 DLB1", "DL2 DLB1"), (2, 3), 1e4, 4e-14)


def test_the_top_must_have_the_new_ports():
    s.check_ports(TOP)
    old = subckts((ROOT / "spice" / "umars_top.spice").read_text())["umars_top"]
    if "TS0" not in old:
        with pytest.raises(MeasError):
            s.check_ports(old)
    with pytest.raises(MeasError):
        s.check_ports(TOP.replace("TS0 TS1 TS2 ", ""))


# ---------------------------------------------------------------- cell states

def dump(flipped=(), middle=()):
    """A made-up log of the cells' measures: each cell at its background, those in flipped
    at the other value, those in middle at VDD/2 on both nodes."""
    lines = ["Doing analysis at TEMP = 27.000000"]
    for r in range(16):
        for c in range(16):
            v = s.background(r, c)
            if (r, c) in middle:
                q = qb = VDD / 2
            else:
                v = 1 - v if (r, c) in flipped else v
                q, qb = v * VDD, (1 - v) * VDD
            lines.append(f"cq_{r}_{c}               =  {q:.6e}")
            lines.append(f"cqb_{r}_{c}              =  {qb:.6e}")
    return "\n".join(lines) + "\n"


def test_states_and_flips_of_a_known_dump():
    states = s.cell_states(dump(flipped={(2, 5), A, (5, 10)}), VDD)
    assert states[(2, 5)] == 1 - s.background(2, 5)
    weak, good = s.flips(states, set(s.WEAK))
    assert weak == {A} and good == {(2, 5), (5, 10)}


def test_an_undecided_good_cell_counts_as_flipped_and_an_undecided_weak_cell_not():
    states = s.cell_states(dump(middle={(10, 10), B}), VDD)
    assert states[(10, 10)] is None and states[B] is None
    assert s.flips(states, set(s.WEAK)) == (set(), {(10, 10)})


def test_a_missing_or_garbled_measure_fails():
    text = dump()
    for bad in (text.replace("cqb_15_15", "cqbx_15_15"), text.replace("cq_0_0               =  0.000000e+00",
                                                                         "cq_0_0 = nan"),
                text.replace("cq_0_0               =  0.000000e+00", "cq_0_0 = 0.0.1"), ""):
        with pytest.raises(MeasError):
            s.cell_states(bad, VDD)


# ---------------------------------------------------------------- waveforms

class FakeWave:
    def __init__(self, t, columns):
        self.path, self.t, self.columns = "made-up", np.asarray(t, float), dict(columns)

    def col(self, name):
        if name not in self.columns:
            raise MeasError(f"no column {name}")
        return self.columns[name]


def made_up(cyc, pulled, held, wden_lead=0.3e-9, late_lead=-0.05e-9, q=None):
    """A run: in weak write j the wordline rises 1 ns after CLK and falls at 6.5 ns, WDEN
    rises wden_lead before it and WDEN_LATE late_lead before it; the good columns of the
    word settle at pulled[j][col] and their held lines dip to held[j][col]; Q of read j is
    q[j] (else the background word)."""
    rise = s.starts(cyc)
    t = np.arange(0, rise[-1] + 1e-12, 10e-12)
    cols = {"clk": np.zeros_like(t), "wden": np.zeros_like(t), "wden_late": np.zeros_like(t)}
    for b in range(4):
        cols[f"q{b}"] = np.zeros_like(t)
    for r, _ in s.WEAK:
        cols[f"wlf_{r}"] = np.zeros_like(t)
    for c in s.columns(s.WEAK):
        cols[f"bl{c}"] = np.full_like(t, VDD)
        cols[f"blb{c}"] = np.full_like(t, VDD)
    j = reads = 0
    for k, c in enumerate(cyc):
        t0 = rise[k]
        cols["clk"][(t >= t0) & (t < t0 + c.duty * c.period)] = VDD
        if c.op == "W":
            cell = s.WEAK[j]
            on = (t >= t0 + 1e-9) & (t < t0 + 6.5e-9)
            cols[f"wlf_{cell[0]}"][on] = VDD
            cols["wden"][(t >= t0 + 1e-9 - wden_lead) & (t < t0 + 6.8e-9)] = VDD
            cols["wden_late"][(t >= t0 + 1e-9 - late_lead) & (t < t0 + 7.1e-9)] = VDD
            for r, col in s.word_cells(*cell):
                if (r, col) == cell:
                    continue
                pull, hold = ("bl", "blb") if s.background(r, col) else ("blb", "bl")
                cols[f"{pull}{col}"][on] = pulled[j][col]
                cols[f"{hold}{col}"][on] = held[j][col]
            j += 1
        if c.op == "R":
            word = q[reads] if q else None
            cell = s.WEAK[reads]
            after = t >= t0 + 2e-9
            for b, (r, col) in enumerate(s.word_cells(*cell)):
                value = word[b] if word else s.background(r, col)
                cols[f"q{b}"][after] = VDD * value
            reads += 1
    return FakeWave(t, cols)


def word_levels(a, b):
    """{col: level} for the good columns of A's word (2, 10, 14) and B's (4, 12, 0)."""
    return [dict(zip((2, 10, 14), a)), dict(zip((0, 4, 12), b))]


def test_write_figures_take_levels_and_skew_in_either_order():
    cyc = s.cycles(2, s.WEAK)
    for a, b in (((0.61, 0.65, 0.70), (0.66, 0.68, 0.72)), ((0.66, 0.68, 0.72), (0.61, 0.65, 0.70))):
        wave = made_up(cyc, word_levels(a, b), word_levels((1.5, 1.3, 1.6), (1.7, 1.25, 1.4)))
        windows = s.cycle_windows(wave, cyc, VDD)
        pulled, held, skews, late = s.write_figures(wave, cyc, windows, s.WEAK, VDD)
        assert min(pulled) == pytest.approx(0.61) and max(pulled) == pytest.approx(0.72)
        assert min(held) == pytest.approx(1.25)
        assert skews == [pytest.approx(-0.3e-9, abs=20e-12)] * 2
        assert late == [pytest.approx(0.05e-9, abs=20e-12)] * 2


def test_write_figures_tell_wden_after_the_wordline_from_before():
    cyc = s.cycles(2, s.WEAK)
    wave = made_up(cyc, word_levels((0.6,) * 3, (0.6,) * 3), word_levels((1.5,) * 3, (1.5,) * 3),
                   wden_lead=-0.2e-9, late_lead=0.1e-9)
    pulled, held, skews, late = s.write_figures(wave, cyc, s.cycle_windows(wave, cyc, VDD), s.WEAK, VDD)
    assert skews == [pytest.approx(0.2e-9, abs=20e-12)] * 2
    assert late == [pytest.approx(-0.1e-9, abs=20e-12)] * 2


def test_write_figures_fail_without_a_wordline():
    cyc = s.cycles(2, s.WEAK)
    wave = made_up(cyc, word_levels((0.6,) * 3, (0.6,) * 3), word_levels((1.5,) * 3, (1.5,) * 3))
    wave.columns["wlf_10"][:] = 0
    with pytest.raises(MeasError):
        s.write_figures(wave, cyc, s.cycle_windows(wave, cyc, VDD), s.WEAK, VDD)


def test_reads_see_both_weak_cells_flipped_and_count_bits_unlike_their_cells():
    cyc = s.cycles(2, s.WEAK)
    # A's word stores 1111, its bit 1 weak; B's 0000, its bit 2 weak
    wave = made_up(cyc, word_levels((0.6,) * 3, (0.6,) * 3), word_levels((1.5,) * 3, (1.5,) * 3),
                   q=[[1, 0, 1, 1], [0, 0, 1, 0]])
    states = s.cell_states(dump(flipped=set(s.WEAK)), VDD)
    windows = s.cycle_windows(wave, cyc, VDD)
    assert s.reads(wave, cyc, windows, s.WEAK, states, VDD) == (set(s.WEAK), 0)
    # A read back as stored, though its node flipped: not seen, and one bit unlike its cell
    wave = made_up(cyc, word_levels((0.6,) * 3, (0.6,) * 3), word_levels((1.5,) * 3, (1.5,) * 3),
                   q=[[1, 1, 1, 1], [0, 0, 1, 0]])
    assert s.reads(wave, cyc, windows, s.WEAK, states, VDD) == ({B}, 1)


def test_measure_fails_on_a_missing_wave_file(tmp_path):
    cyc = s.cycles(2, s.WEAK)
    with pytest.raises(MeasError):
        s.measure(tmp_path, dump(), cyc, s.WEAK, VDD)


def test_settings_take_the_corners_step_and_refuse_an_unknown_corner(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    base = ["--dir", str(tmp_path), "--header", str(header), "--netlist", str(header), "--vdd", "1.8"]
    assert s.settings(base + ["--corner", "ff"]).step == s.weak_column.STEPS["ff"]
    with pytest.raises(MeasError):
        s.settings(base + ["--corner", "nokit"])
    with pytest.raises(MeasError):
        s.settings(base[:-2] + ["--vdd", "abc", "--corner", "tt"])


def test_measure_counts_flips_by_kind_on_a_written_run(tmp_path):
    cyc = s.cycles(2, s.WEAK)
    wave = made_up(cyc, word_levels((0.61, 0.65, 0.70), (0.66, 0.68, 0.72)),
                   word_levels((1.5, 1.3, 1.6), (1.7, 1.25, 1.4)), q=[[1, 0, 0, 1], [0, 0, 1, 0]])
    names = ["time"] + list(wave.columns)
    data = np.column_stack([wave.t] + [wave.columns[n] for n in names[1:]])
    np.savetxt(tmp_path / "stress.dat", data, header=" ".join(names), comments="")
    # both weak cells, A's late good cell in slice 2 (5, 10), a half-selected cell (5, 7)
    log = dump(flipped=set(s.WEAK) | {(5, 10), (5, 7)})
    f = s.measure(tmp_path, log, cyc, s.WEAK, VDD)
    assert f["weak_detected"] == 2 and f["weak_flipped"] == 2
    assert f["good_flipped"] == 2 and f["good_flipped_words"] == 1 and f["good_flipped_late"] == 1
    assert f["read_wrong"] == 0
    assert f["level_least_mv"] == pytest.approx(610) and f["level_mv"] == pytest.approx(720)
    assert f["held_least_mv"] == pytest.approx(1250)
    assert f["wden_after_wl_ps"] == pytest.approx(-300, abs=20)
    assert f["wden_late_after_wl_ps"] == pytest.approx(50, abs=20)


def test_a_weak_write_has_clk_high_20_ns_and_the_next_cycle_starts_after_its_period():
    cyc = s.cycles(3, s.WEAK)
    pins = s.levels(cyc)
    clk = pins["CLK"]
    rises = [t for (t, v), (_, before) in zip(clk[1:], clk[:-1]) if v == 1 and before == 0]
    falls = [t for (t, v), (_, before) in zip(clk[1:], clk[:-1]) if v == 0 and before == 1]
    assert falls[0] - rises[0] == pytest.approx(20e-9)
    assert rises[1] - rises[0] == pytest.approx(40e-9)
    assert rises[3] - rises[2] == pytest.approx(schedule.PERIOD)      # idle, then a read at 100 MHz
    # the inputs of the idle cycle change after the weak write's CLK fall, not 7 ns after its rise
    tm = pins["TM"]
    assert [t for t, v in tm if v == 0 and t > 0][0] == pytest.approx(rises[1] + 0.7 * 40e-9)


def test_a_cycle_of_no_length_is_refused():
    bad = [s.Cycle("W", 0, 0, tm=1, ts=0, period=0.0)]
    with pytest.raises(s.MeasError, match="period"):
        s.levels(bad)
