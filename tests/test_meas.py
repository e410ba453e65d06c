"""Tests of the bench measurements (benches/umars_meas.py, pattern_post.py, read_post.py).

The waveforms are synthetic: every signal is a sum of trapezoids written on the union of
their corners, so that the straight-line reading of the scripts gives exact answers.
A synthetic macro answers each cycle of the schedule at known times and levels:

  CLK     0 -> VDD from the nominal cycle start over 100 ps: crosses VDD/2 at +50 ps
  SEL     one-hot of the cycle's select, switching at +300 ps
  PCH_B   high (precharge off) from +400 ps to the end of the access + 100 ps
  WL      the cycle's row, 50 ps edges from +500 ps; a read's falls from +1500 ps,
          a write's at the CLK fall + 50 ps
  SAE     a read's rises from +1200 ps (crosses VDD/2 at +1225 ps)
  WLEN    in an access, from +400 ps (crosses VDD/2 at +425 ps) to the wordline's fall
  RBL     in a read, falls from VDD at +600 ps over 100 ps to 0 (crosses VDD/2 at +650 ps),
          back at the wordline's fall; in a write the same, from +700 ps
  BL      in a read, the discharging side of the selected column drops 0.2 V/ns from
          +525 ps to +1525 ps (140 mV at SAE, 200 mV when the wordline falls); the other
          columns drop 0.1 V/ns; DL follows at 0.15 V/ns (105 mV at SAE)
  Q       a read's bits turn to the data from +1400 ps + 10 ps x bit over 40 ps, and
          100 ps later for a falling edge: access 1.40 ns rising, 1.50 ns falling
  I_*     DC 10 uA, and in an access a trapezoid of 0.9 ns area: 1, 2, 3, 4 mA in
          reads (ctl 1.5 mA), twice that in writes
"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import schedule  # noqa: E402
import umars_meas as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "meas")
VDD = 1.8
NS, PS = 1e-9, 1e-12
FOREVER = 1.0   # a step: a trapezoid that ends after every file
GROUPS = {"io": 1e-3, "ctl": 1.5e-3, "dec": 2e-3, "arr": 3e-3, "sl": 4e-3}
DC = 10e-6


class Signal:
    def __init__(self, base=0.0):
        self.base, self.parts = base, []

    def trapezoid(self, start, rise, end, fall, amplitude):
        assert rise >= 0 and fall >= 0 and start + rise <= end
        self.parts.append((start, rise, end, fall, amplitude))

    def step(self, start, edge, amplitude):
        self.trapezoid(start, edge, FOREVER, 0, amplitude)

    def corners(self):
        return [x for s, r, e, f, _ in self.parts for x in (s, s + r, e, e + f)]

    def values(self, t):
        v = np.full_like(t, self.base)
        for s, r, e, f, a in self.parts:
            up = np.clip((t - s) / r, 0, 1) if r else (t >= s).astype(float)
            down = np.clip((e + f - t) / f, 0, 1) if f else (t <= e).astype(float)
            v += a * np.minimum(up, down)
        return v


def macro(cycles, vdd=VDD, q_delay=None, skip_q=(), q_level=None, drop=None, other_drop=0.1 / NS):
    """{name: Signal} of the synthetic macro over the cycles."""
    q_level = q_level or {}
    sig = {"clk": Signal(), "sae": Signal(), "pch_b": Signal(), "wlen": Signal(), "rbl": Signal(vdd)}
    for i in range(4):
        sig[f"q{i}"], sig[f"sel{i}"] = Signal(), Signal()
        sig[f"dl{i}"], sig[f"dlb{i}"] = Signal(vdd), Signal(vdd)
    for r in range(16):
        sig[f"wl{r}"] = Signal()
    for c in range(16):
        sig[f"bl{c}"], sig[f"blb{c}"] = Signal(vdd), Signal(vdd)
    for g in GROUPS:
        sig[f"i_{g}"] = Signal(DC)
    q, qv, select = [0, 0, 0, 0], [0.0] * 4, None
    for k, cy in enumerate(cycles):
        s = schedule.cycle_start(k)
        fall = s + cy.duty * schedule.PERIOD
        sig["clk"].trapezoid(s, 100 * PS, fall, 100 * PS, vdd)
        if cy.select != select:
            if select is not None:
                sig[f"sel{select}"].step(s + 300 * PS, 50 * PS, -vdd)
            sig[f"sel{cy.select}"].step(s + 300 * PS, 50 * PS, vdd)
            select = cy.select
        if cy.op == "N":
            continue
        wl_fall = s + 1500 * PS if cy.op == "R" else fall + 50 * PS
        sig[f"wl{cy.row}"].trapezoid(s + 500 * PS, 50 * PS, wl_fall, 50 * PS, vdd)
        sig["pch_b"].trapezoid(s + 400 * PS, 50 * PS, wl_fall + 150 * PS, 50 * PS, vdd)
        sig["wlen"].trapezoid(s + 400 * PS, 50 * PS, wl_fall, 50 * PS, vdd)
        trip = s + (600 if cy.op == "R" else 700) * PS
        sig["rbl"].trapezoid(trip, 100 * PS, wl_fall, 50 * PS, -vdd)
        scale = 1 if cy.op == "R" else 2
        for g, amplitude in GROUPS.items():
            sig[f"i_{g}"].trapezoid(s + 500 * PS, 100 * PS, s + 1400 * PS, 100 * PS, scale * amplitude)
        if cy.op != "R":
            continue
        sig["sae"].trapezoid(s + 1200 * PS, 50 * PS, s + 2000 * PS, 50 * PS, vdd)
        for c in range(16):
            bit, here = c // 4, c % 4 == cy.select
            rate = (drop or {}).get((k, c), (0.2 / NS) if here else other_drop)
            side = "blb" if (cy.data >> bit) & 1 else "bl"
            sig[f"{side}{c}"].trapezoid(s + 525 * PS, 1000 * PS, s + 1625 * PS, 200 * PS, -rate * 1000 * PS)
        for bit in range(4):
            side = "dlb" if (cy.data >> bit) & 1 else "dl"
            sig[f"{side}{bit}"].trapezoid(s + 525 * PS, 1000 * PS, s + 1625 * PS, 200 * PS, -0.15 * vdd / 1.8)
            want = (cy.data >> bit) & 1
            if (k, bit) in skip_q:
                continue
            level = q_level.get((k, bit), vdd * want)
            if level != qv[bit]:
                delay = (q_delay or {}).get((k, bit), (1400 + 10 * bit + (0 if level > qv[bit] else 100)) * PS)
                sig[f"q{bit}"].step(s + delay, 40 * PS, level - qv[bit])
            q[bit], qv[bit] = want, level
    return sig


def write(folder, name, sig, cycles, stop=None, drop_columns=()):
    stop = stop if stop is not None else schedule.end_time(cycles) + 1 * NS
    corners = {0.0, stop}
    for s in sig.values():
        corners.update(x for x in s.corners() if 0 < x < stop)
    t = np.array(sorted(corners))
    names = ["time"] + [n for n in sig if n not in drop_columns]
    data = np.column_stack([t] + [sig[n].values(t) for n in names[1:]])
    path = os.path.join(folder, name)
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def run(script, folder, vdd=VDD, env=None, args=None):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(env if env is not None else {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)})
    environment["OPENBLAS_NUM_THREADS"] = "1"   # one core a run
    result = subprocess.run([sys.executable, f"benches/{script}", *(args or [])], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def pattern_run(tmp_path, sig, cycles=None, stop=None, vdd=VDD):
    cycles = cycles or schedule.pattern_cycles()
    write(tmp_path, "pattern.dat", sig, cycles, stop=stop)
    return run("pattern_post.py", tmp_path, vdd=vdd)


def pattern(tmp_path, stop=None, **options):
    return pattern_run(tmp_path, macro(schedule.pattern_cycles(), **options), stop=stop)


def read(tmp_path, **options):
    cycles = schedule.read_cycles()
    return macro(cycles, **options), cycles, None


def read_run(tmp_path, sig, cycles, stop=None, drop_columns=()):
    write(tmp_path, "read.dat", sig, cycles, stop=stop, drop_columns=drop_columns)
    return run("read_post.py", tmp_path)


def without_access(signal, k):
    """The signal less its trapezoids that start at +500 or +525 ps of cycle k."""
    s = schedule.cycle_start(k)
    signal.parts = [p for p in signal.parts if p[0] not in (s + 500 * PS, s + 525 * PS)]


def timed_reads():
    return [k for k, c in enumerate(schedule.read_cycles()) if c.timed]


# ---------------------------------------------------------------- the library

def test_crossing_both_edges_at_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert m.crossings(t, v, 0.9, direction=+1) == pytest.approx([1.5 * NS])
    assert m.crossings(t, v, 0.9, direction=-1) == pytest.approx([3.5 * NS])
    assert m.crossings(t, v, 0.45, direction=+1) == pytest.approx([1.25 * NS])   # not 1.5: level is used
    assert m.crossings(t, v, 0.45, direction=-1) == pytest.approx([3.75 * NS])
    assert len(m.crossings(t, v, 0.9)) == 2
    assert len(m.crossings(t, v, 0.9, 2 * NS, 4 * NS)) == 1


def test_ripple_around_half_is_one_pulse():
    t = np.array([0, 1, 1.1, 1.2, 1.3, 2, 3, 4, 5]) * NS
    v = np.array([0, 0.89, 0.91, 0.88, 0.92, 1.8, 0, 1.8, 1.8])
    times = m.pulses(t, v, 0.9, 0.72, 0, 5 * NS)
    assert len(times) == 2
    assert times[0] == pytest.approx(1.05 * NS)
    assert times[1] == pytest.approx(3.5 * NS)


def test_integral_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0])
    w = m.Wave("x", ["time", "y"], np.column_stack([t, [0.0, 2.0, 2.0]]))
    assert m.integral(w, "y", 0.5, 1.5) == pytest.approx(0.5 * (1.0 + 2.0) / 2 + 0.5 * 2.0)
    with pytest.raises(m.MeasError):
        m.integral(w, "y", 0.5, 2.5)


def test_overlap_of_two_ramps():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    low = np.array([1.8, 1.8, 0.0, 0.0, 0.0])     # below 0.9 from 1.5
    high = np.array([0.0, 0.0, 0.0, 1.8, 0.0])   # at or above 0.9 from 2.5 to 3.5
    w = m.Wave("x", ["time", "pch_b", "wl0"], np.column_stack([t, low, high]))
    assert m.overlap(w, "pch_b", ["wl0"], 0.9, 0, 4) == pytest.approx(1.0)


def test_read_wave_small_case_file():
    w = m.read_wave(os.path.join(CASES, "ramp.dat"), ["time", "clk"])
    assert m.crossings(w.t, w.col("clk"), 0.9, direction=+1) == pytest.approx([0.5e-9])
    assert m.crossings(w.t, w.col("q0"), 0.9, direction=-1) == pytest.approx([0.75e-9])


@pytest.mark.parametrize("case, words", [("garbled.dat", "not a number"), ("ragged.dat", "values"),
                                         ("noheader.dat", "time"), ("backwards.dat", "backwards")])
def test_read_wave_bad_files(case, words):
    with pytest.raises(m.MeasError, match=words):
        m.read_wave(os.path.join(CASES, case), ["time", "clk"])


def test_read_wave_missing_column():
    with pytest.raises(m.MeasError, match="no column sae"):
        m.read_wave(os.path.join(CASES, "ramp.dat"), ["time", "clk", "sae"])


# ---------------------------------------------------------------- pattern_post

def test_pattern_known_answers(tmp_path):
    result, f = pattern(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f["errors"] == 0
    assert f["rows_covered"] == 16
    assert f["selects_covered"] == 4
    cycle = DC * schedule.PERIOD
    for g, amplitude in GROUPS.items():
        assert f[f"e_{g}_pj"] == pytest.approx(VDD * (cycle + amplitude * 0.9 * NS) * 1e12, rel=1e-6)
    total = sum(VDD * (cycle + a * 0.9 * NS) for a in GROUPS.values()) * 1e12
    assert f["read_energy_pj"] == pytest.approx(total, rel=1e-6)
    assert f["write_energy_pj"] == pytest.approx(sum(VDD * (cycle + 2 * a * 0.9 * NS) for a in GROUPS.values()) * 1e12, rel=1e-6)
    assert f["wl_pulses_max"] == 1 and f["wl_pulses_min"] == 1
    assert sorted(f) == sorted(["errors", "rows_covered", "selects_covered", "read_energy_pj", "e_io_pj",
                                "e_ctl_pj", "e_dec_pj", "e_arr_pj", "e_sl_pj", "write_energy_pj", "wl_pulses_max",
                                "wl_pulses_min"])


def test_pattern_wrong_and_undecided_bits(tmp_path):
    cycles = schedule.pattern_cycles()
    reads = [k for k, c in enumerate(cycles) if c.op == "R"]
    flips = [k for k in reads if cycles[k].data and not cycles[k - 1].data and cycles[k - 1].op == "R"]
    k = flips[0]
    row = cycles[k].row
    # Bit 1 never turns over (wrong side); bit 2 stops at 70% of VDD (right side, undecided).
    result, f = pattern(tmp_path, skip_q={(k, 1)}, q_level={(k, 2): 0.7 * VDD})
    assert result.returncode == 0, result.stderr
    assert f["errors"] == 2
    # Each row is read twice (data and inverse), so one bad read leaves it covered.
    assert f["rows_covered"] == 16 and f["selects_covered"] == 4
    other = [j for j in reads if cycles[j].row == row and j != k][0]
    result, f = pattern(tmp_path, q_level={(k, 2): 0.7 * VDD, (other, 0): 0.5 * VDD})
    assert f["errors"] == 2
    assert f["rows_covered"] == 15


def test_pattern_select_low_during_the_pulse(tmp_path):
    cycles = schedule.pattern_cycles()
    sig = macro(cycles)
    for k, c in enumerate(cycles):
        if c.op == "R" and c.select == 2:
            s = schedule.cycle_start(k)
            sig["sel2"].trapezoid(s + 1000 * PS, 20 * PS, s + 1100 * PS, 20 * PS, -VDD)
    result, f = pattern_run(tmp_path, sig)
    assert result.returncode == 0, result.stderr
    assert f["selects_covered"] == 3 and f["rows_covered"] == 16 and f["errors"] == 0


def test_pattern_wordline_pulse_counts(tmp_path):
    cycles = schedule.pattern_cycles()
    sig = macro(cycles)
    k = 20
    s = schedule.cycle_start(k)
    sig[f"wl{cycles[k].row}"].trapezoid(s + 3 * NS, 50 * PS, s + 3.5 * NS, 50 * PS, VDD)   # a second pulse
    sig[f"wl{(cycles[k].row + 5) % 16}"].trapezoid(s + 4 * NS, 50 * PS, s + 4.5 * NS, 50 * PS, 0.95)  # a third row
    result, f = pattern_run(tmp_path, sig)
    assert result.returncode == 0, result.stderr
    assert f["wl_pulses_max"] == 3 and f["wl_pulses_min"] == 1
    # Both writes of one row lose their pulse: no access there, and the row is not covered.
    sig = macro(cycles)
    writes = [j for j, c in enumerate(cycles) if c.op == "W" and c.row == 7]
    for j in writes:
        without_access(sig["wl7"], j)
    result, f = pattern_run(tmp_path, sig)
    assert f["wl_pulses_min"] == 0 and f["wl_pulses_max"] == 1
    assert f["rows_covered"] == 15


def test_pattern_idle_cycle_is_not_an_access(tmp_path):
    import pattern_post
    Cycle = schedule.Cycle
    cycles = [Cycle("W", 5, 0xF), Cycle("N", 6, 0x0), Cycle("R", 5, 0xF), Cycle("N", 5, 0x0, we=0)]
    write(tmp_path, "pattern.dat", macro(cycles), cycles)
    f = pattern_post.measure(str(tmp_path), VDD, cycles)
    assert f["wl_pulses_min"] == 1 and f["wl_pulses_max"] == 1
    assert f["rows_covered"] == 1 and f["selects_covered"] == 1 and f["errors"] == 0


def test_pattern_energy_at_another_supply(tmp_path):
    result, f = pattern_run(tmp_path, macro(schedule.pattern_cycles(), vdd=1.62), vdd=1.62)
    assert result.returncode == 0, result.stderr
    cycle = DC * schedule.PERIOD
    assert f["e_io_pj"] == pytest.approx(1.62 * (cycle + 1e-3 * 0.9 * NS) * 1e12, rel=1e-6)
    assert f["errors"] == 0


def test_pattern_last_cycle_ends_with_the_file(tmp_path):
    cycles = schedule.pattern_cycles()
    result, f = pattern(tmp_path, stop=schedule.end_time(cycles))
    assert result.returncode == 0, result.stderr
    result, f = pattern(tmp_path, stop=schedule.end_time(cycles) - 1 * NS)
    assert result.returncode == 1 and "schedule runs" in result.stderr and not result.stdout


# ---------------------------------------------------------------- read_post

def test_read_known_answers(tmp_path):
    sig, cycles, _ = read(tmp_path)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["errors"] == 0
    # Q crosses at +1400 + 10 x 3 + 20 ps rising (+100 ps falling); CLK at +50 ps.
    assert f["access_rise_ns"] == pytest.approx(1.400, abs=1e-6)
    assert f["access_fall_ns"] == pytest.approx(1.500, abs=1e-6)
    assert f["access_ns"] == pytest.approx(1.500, abs=1e-6)
    assert f["dvbl_mv"] == pytest.approx(140.0, abs=1e-3)
    assert f["dvdl_mv"] == pytest.approx(105.0, abs=1e-3)
    assert f["swing_mv"] == pytest.approx(200.0, abs=1e-3)
    assert f["wl_unsel_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["pch_overlap_ps"] == pytest.approx(0.0, abs=1e-6)
    assert f["idle_wl_pulses"] == 0 and f["idle_q_changes"] == 0
    # WLEN at +425 ps; the wordline's far end at +525 ps, RBL at +650 ps, SAE at +1225 ps.
    assert f["clk_wlen_ns"] == pytest.approx(0.375, abs=1e-6)
    assert f["t_rep_ps"] == pytest.approx(125.0, abs=1e-3)
    assert f["t_det_ps"] == pytest.approx(575.0, abs=1e-3)
    assert f["wl_on_ps"] == pytest.approx(1000.0, abs=1e-3)
    assert f["rbl_min_mv"] == pytest.approx(0.0, abs=1e-3)
    # a write's wordline falls 50 ps after CLK (+50 ps), precharge 150 ps later: CLK's fall
    # to precharge on 175 ps; at 60% duty the next rise follows 3.825 ns after it
    assert f["pch_write_ns"] == pytest.approx(0.175, abs=1e-6)
    assert f["pch_write_slack_ns"] == pytest.approx(3.825, abs=1e-6)
    assert len(f) == 18


@pytest.mark.parametrize("first", [True, False])
def test_read_worst_access_in_either_order(tmp_path, first):
    timed = timed_reads()
    rising = [k for k in timed if schedule.read_cycles()[k].data]
    slow, fast = (rising[0], rising[-1]) if first else (rising[-1], rising[0])
    sig, cycles, _ = read(tmp_path, q_delay={(slow, 2): 1900 * PS, (fast, 2): 1700 * PS})
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["access_rise_ns"] == pytest.approx(1.900 + 0.020 - 0.050, abs=1e-6)
    assert f["access_fall_ns"] == pytest.approx(1.500, abs=1e-6)
    assert f["access_ns"] == pytest.approx(1.870, abs=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_read_least_dvbl_in_either_order(tmp_path, first):
    timed = timed_reads()
    cycles = schedule.read_cycles()
    a, b = (timed[0], timed[-1]) if first else (timed[-1], timed[0])
    col_a, col_b = 4 * 1 + cycles[a].select, 4 * 3 + cycles[b].select
    sig, cycles, _ = read(tmp_path, drop={(a, col_a): 0.1 / NS, (b, col_b): 0.15 / NS})
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["dvbl_mv"] == pytest.approx(70.0, abs=1e-3)


def test_read_dvbl_sign_follows_the_data(tmp_path):
    # A read of 1 whose selected BL (not BLB) drops: the differential works against the data.
    timed = timed_reads()
    sig, cycles, _ = read(tmp_path)
    k = [j for j in timed if cycles[j].data][0]
    s, c = schedule.cycle_start(k), 4 * 0 + cycles[k].select
    without_access(sig[f"blb{c}"], k)
    sig[f"bl{c}"].trapezoid(s + 525 * PS, 1000 * PS, s + 1625 * PS, 200 * PS, -0.2)
    result, f = read_run(tmp_path, sig, cycles)
    assert f["dvbl_mv"] == pytest.approx(-140.0, abs=1e-3)


def test_read_swing_takes_the_lowest_of_all_columns(tmp_path):
    timed = timed_reads()
    cycles = schedule.read_cycles()
    k = timed[1]
    unselected = [c for c in range(16) if c % 4 != cycles[k].select][5]
    sig, cycles, _ = read(tmp_path, drop={(k, unselected): 0.35 / NS})
    result, f = read_run(tmp_path, sig, cycles)
    assert f["swing_mv"] == pytest.approx(350.0, abs=1e-3)


def test_read_missing_q_crossing_fails_naming_cycle_and_bit(tmp_path):
    k = timed_reads()[1]
    sig, cycles, _ = read(tmp_path, skip_q={(k, 3)})
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 1
    assert f"cycle {k}" in result.stderr and "Q3" in result.stderr
    assert not result.stdout


def test_read_q_that_does_not_flip_is_not_timed(tmp_path):
    # The read before a timed read leaves Q0 at the timed read's data; a glitch in the
    # timed read must not pass for an access.
    k = timed_reads()[0]
    cycles = schedule.read_cycles()
    level = VDD if cycles[k].data & 1 else 0.0
    sig, cycles, _ = read(tmp_path, q_level={(k - 1, 0): level})
    s = schedule.cycle_start(k)
    sig["q0"].trapezoid(s + 1 * NS, 50 * PS, s + 1.2 * NS, 50 * PS, -VDD if level else VDD)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 1 and f"cycle {k}" in result.stderr and "Q0" in result.stderr


def test_read_q_crossing_after_the_sample_is_missing(tmp_path):
    k = timed_reads()[0]
    sig, cycles, _ = read(tmp_path, q_delay={(k, 0): 9.8 * NS})
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 1 and f"cycle {k}" in result.stderr and "Q0" in result.stderr


def test_read_unselected_wordline_and_idle_cycles(tmp_path):
    cycles = schedule.read_cycles()
    idle = [k for k, c in enumerate(cycles) if c.op == "N"][0]
    access = [k for k, c in enumerate(cycles) if c.op == "W"][0]
    sig, cycles, _ = read(tmp_path)
    # A 0.3 V bump on another row during a write, and a full pulse on the address's row in an idle cycle.
    s = schedule.cycle_start(access)
    sig[f"wl{(cycles[access].row + 1) % 16}"].trapezoid(s + 2 * NS, 0.1 * NS, s + 2.2 * NS, 0.1 * NS, 0.3)
    s = schedule.cycle_start(idle)
    sig[f"wl{cycles[idle].row}"].trapezoid(s + 1 * NS, 50 * PS, s + 2 * NS, 50 * PS, 1.0)
    sig["q2"].trapezoid(s + 1 * NS, 50 * PS, s + 2 * NS, 50 * PS, 1.5 if not (cycles[idle - 1].data >> 2) & 1 else -1.5)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["wl_unsel_mv"] == pytest.approx(1000.0, abs=1e-3)
    assert f["idle_wl_pulses"] == 1
    assert f["idle_q_changes"] == 2
    sig, cycles, _ = read(tmp_path)
    s = schedule.cycle_start(access)
    sig[f"wl{(cycles[access].row + 1) % 16}"].trapezoid(s + 2 * NS, 0.1 * NS, s + 2.2 * NS, 0.1 * NS, 0.3)
    result, f = read_run(tmp_path, sig, cycles)
    assert f["wl_unsel_mv"] == pytest.approx(300.0, abs=1e-3)
    assert f["idle_wl_pulses"] == 0


def test_read_precharge_overlap(tmp_path):
    k = timed_reads()[0]
    sig, cycles, _ = read(tmp_path)
    s = schedule.cycle_start(k)
    # Precharge turns on (pch_b falls through VDD/2) 250 ps before the wordline falls through it.
    sig["pch_b"].trapezoid(s + 1290 * PS, 20 * PS, s + 1700 * PS, 20 * PS, -VDD)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["pch_overlap_ps"] == pytest.approx(1525 - 1300, abs=1e-3)


def late_rbl(sig, k, late):
    """RBL of read k falling `late` after its normal +600 ps, or never (late None)."""
    s = schedule.cycle_start(k)
    sig["rbl"].parts = [p for p in sig["rbl"].parts if p[0] != s + 600 * PS]
    if late is not None:
        sig["rbl"].trapezoid(s + 600 * PS + late, 100 * PS, s + 1550 * PS, 50 * PS, -VDD)


@pytest.mark.parametrize("first", [True, False])
def test_read_loop_worst_in_either_order(tmp_path, first):
    # Two timed reads with a slower replica (RBL 100 and 300 ps later): t_rep least is
    # the normal 125 ps of a third, and t_det worst the earlier-tripping of the slow two.
    timed = timed_reads()
    a, b = (timed[0], timed[1]) if first else (timed[1], timed[0])
    sig, cycles, _ = read(tmp_path)
    for k, late in ((a, 100 * PS), (b, 300 * PS)):
        late_rbl(sig, k, late)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["t_rep_ps"] == pytest.approx(125.0, abs=1e-3)
    assert f["t_det_ps"] == pytest.approx(575.0, abs=1e-3)
    # now the slow ones are the only timed reads' replica: both others trip late too
    for k in timed:
        if k not in (a, b):
            late_rbl(sig, k, 100 * PS)
    result, f = read_run(tmp_path, sig, cycles)
    assert f["t_rep_ps"] == pytest.approx(225.0, abs=1e-3)
    assert f["t_det_ps"] == pytest.approx(475.0, abs=1e-3)


def test_read_rbl_undershoot_and_late_precharge(tmp_path):
    cycles = schedule.read_cycles()
    write_60 = [k for k, c in enumerate(cycles) if c.op == "W" and c.duty == 0.6][0]
    sig, cycles, _ = read(tmp_path)
    s = schedule.cycle_start(timed_reads()[0])
    sig["rbl"].trapezoid(s + 800 * PS, 20 * PS, s + 900 * PS, 20 * PS, -0.25)
    # precharge comes back 2.5 ns after CLK's fall in one write at 60% duty
    s = schedule.cycle_start(write_60)
    fall = s + 6 * NS
    sig["pch_b"].parts = [p for p in sig["pch_b"].parts if p[0] != s + 400 * PS]
    sig["pch_b"].trapezoid(s + 400 * PS, 50 * PS, fall + 2.525 * NS, 50 * PS, VDD)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 0, result.stderr
    assert f["rbl_min_mv"] == pytest.approx(-250.0, abs=1e-3)
    assert f["pch_write_ns"] == pytest.approx(2.5, abs=1e-6)
    assert f["pch_write_slack_ns"] == pytest.approx(10.05 - 6.0 - 2.55, abs=1e-6)


def test_read_kind_timed_in_one_state_of_the_toggle_flop_fails(tmp_path):
    # The same waveform, with one timed read no longer timed: its kind is left in one
    # state of the control's toggle flop, and the run fails naming the read left.
    import read_post
    from dataclasses import replace
    cycles = schedule.read_cycles()
    write(tmp_path, "read.dat", macro(cycles), cycles)
    assert read_post.measure(str(tmp_path), VDD, cycles)["access_ns"] == pytest.approx(1.5, abs=1e-6)
    for k in timed_reads():
        fewer = list(cycles)
        fewer[k] = replace(cycles[k], timed=False)
        left = [j for j in timed_reads() if j != k and schedule.timed_kind(cycles, j) == schedule.timed_kind(cycles, k)]
        assert len(left) == 1
        with pytest.raises(m.MeasError, match=rf"cycles {left[0]} \(by kind\).*one state of the control's toggle flop"):
            read_post.measure(str(tmp_path), VDD, fewer)
        # a comparison of two short runs (the model's) asks for no worst case: it measures
        assert read_post.measure(str(tmp_path), VDD, fewer, both_states=False)["access_ns"] == pytest.approx(1.5, abs=1e-6)


def test_read_rbl_that_never_falls_fails(tmp_path):
    k = timed_reads()[2]
    sig, cycles, _ = read(tmp_path)
    late_rbl(sig, k, None)
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 1 and f"cycle {k}" in result.stderr and "RBL" in result.stderr
    assert not result.stdout


def test_read_precharge_never_back_after_a_write_fails(tmp_path):
    cycles = schedule.read_cycles()
    k = [j for j, c in enumerate(cycles) if c.op == "W"][-1]
    sig, cycles, _ = read(tmp_path)
    s = schedule.cycle_start(k)
    sig["pch_b"].parts = [p for p in sig["pch_b"].parts if p[0] != s + 400 * PS]
    sig["pch_b"].step(s + 400 * PS, 50 * PS, VDD)
    sig["pch_b"].step(schedule.cycle_start(k + 1) + 400 * PS, 50 * PS, -VDD)   # keep later cycles as they were
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 1 and f"cycle {k}" in result.stderr and "precharge" in result.stderr
    assert not result.stdout


# ---------------------------------------------------------------- bad input

def test_read_missing_column_fails(tmp_path):
    sig, cycles, _ = read(tmp_path)
    result, f = read_run(tmp_path, sig, cycles, drop_columns=("blb7",))
    assert result.returncode == 1 and "blb7" in result.stderr and not result.stdout


def test_garbled_row_fails(tmp_path):
    sig, cycles, _ = read(tmp_path)
    path = write(tmp_path, "read.dat", sig, cycles)
    lines = open(path).read().split("\n")
    lines[40] = lines[40].replace("e", "x", 3)
    open(path, "w").write("\n".join(lines))
    result, f = run("read_post.py", tmp_path)
    assert result.returncode == 1 and "line 41" in result.stderr and not result.stdout


def test_missing_file_variables_and_bad_vdd(tmp_path):
    result, _ = run("read_post.py", tmp_path)
    assert result.returncode == 1 and "read.dat" in result.stderr
    result, _ = run("pattern_post.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr
    result, _ = run("pattern_post.py", tmp_path, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1 and "SIGNOFF_VDD" in result.stderr
    result, _ = run("pattern_post.py", tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "high"})
    assert result.returncode == 1 and "not a number" in result.stderr
    result, _ = run("pattern_post.py", tmp_path, env={}, args=["--bogus"])
    assert result.returncode == 1


def test_command_line_arguments(tmp_path):
    sig, cycles, _ = read(tmp_path)
    write(tmp_path, "read.dat", sig, cycles)
    result, f = run("read_post.py", tmp_path, env={}, args=["--dir", str(tmp_path), "--vdd", "1.8"])
    assert result.returncode == 0, result.stderr
    assert f["access_ns"] == pytest.approx(1.5, abs=1e-6)


def test_no_clk_edge_fails(tmp_path):
    sig, cycles, _ = read(tmp_path)
    sig["clk"] = Signal()
    result, f = read_run(tmp_path, sig, cycles)
    assert result.returncode == 1 and "cycle 0" in result.stderr and "CLK" in result.stderr
