"""Figures of the read bench, from read.dat in the run folder.

    SIGNOFF_DIR=RUN SIGNOFF_VDD=1.8 python3 benches/read_post.py
    python3 benches/read_post.py --dir RUN --vdd 1.8

The cycles are schedule.read_cycles(). Prints:
  errors           bits of Q wrong at Q_SAMPLE over all read cycles
  access_ns        worst time, over timed reads and bits, from CLK rising through VDD/2
                   to Q crossing VDD/2 (the last crossing toward the data before the
                   sample); access_rise_ns and access_fall_ns by edge of Q. Every bit of
                   a timed read must flip: a missing crossing is an error, never a skip.
                   Each kind of timed read must be timed in both states of the control's
                   toggle flop (schedule.one_state_kinds), or the run fails; a caller that
                   compares one short run with another, not a worst case, passes
                   both_states=False (model_fit.py's short read).
  dvbl_mv          least bitline differential of the selected column, at SAE rising
                   through VDD/2, signed so that positive helps the data read
  dvdl_mv          the same on the slice's data lines
  swing_mv         largest VDD less the lowest of the 32 bitlines, when the selected
                   wordline falls through VDD/2, over timed reads
  wl_unsel_mv      largest voltage on a wordline other than the cycle's row, over all
                   cycles (every row in an idle cycle)
  pch_overlap_ps   time with pch_b below VDD/2 while any wordline is at or above it
  idle_wl_pulses   wordline rises through VDD/2 within idle cycles (counted as in
                   pattern_post.py: a line re-arms at 40% of VDD)
  idle_q_changes   crossings of VDD/2 by Q bits within idle cycles
The read loop, over the timed reads (all through VDD/2; the wordline is the far end):
  clk_wlen_ns      worst CLK rise to WLEN rise
  t_rep_ps         least time from the wordline's rise to RBL's fall (the replica)
  t_det_ps         worst time from RBL's fall to SAE's rise (the detector)
  wl_on_ps         worst time the selected wordline stays high
  rbl_min_mv       lowest RBL over the whole bench, after the first CLK edge
After each write (S9: no access may be dropped):
  pch_write_ns     worst time from CLK's fall to precharge on (PCH_B falling)
  pch_write_slack_ns  least time from precharge on to the next CLK rise
"""

import numpy as np

import schedule
import umars_meas as m

ROWS, COLUMNS, BITS = 16, 16, schedule.BITS
NEEDED = (["time", "clk", "sae", "pch_b", "wlen", "rbl"] + [f"q{i}" for i in range(BITS)]
          + [f"wl{r}" for r in range(ROWS)] + [f"dl{i}" for i in range(BITS)]
          + [f"dlb{i}" for i in range(BITS)] + [f"bl{c}" for c in range(COLUMNS)]
          + [f"blb{c}" for c in range(COLUMNS)])


def access_times(wave, k, cycle, window, vdd):
    """{bit: (seconds, +1 rising / -1 falling)} of a timed read; every bit must flip."""
    result = {}
    sample = window[0] + schedule.Q_SAMPLE * schedule.PERIOD
    for bit in range(BITS):
        want = (cycle.data >> bit) & 1
        edge = +1 if want else -1
        before = m.at(wave, f"q{bit}", window[0])
        if (before >= vdd / 2) == bool(want):
            raise m.MeasError(f"cycle {k}: timed read, but Q{bit} is already {want} at the CLK edge: nothing to time")
        times = m.crossings(wave.t, wave.col(f"q{bit}"), vdd / 2, window[0], sample, edge)
        if len(times) == 0:
            raise m.MeasError(f"cycle {k}: Q{bit} never {'rises' if want else 'falls'} through VDD/2 in the timed read")
        result[bit] = (float(times[-1]) - window[0], edge)
    return result


def differential(wave, name_true, name_false, want, time):
    """name_true - name_false when reading 1, the reverse when reading 0."""
    difference = m.at(wave, name_true, time) - m.at(wave, name_false, time)
    return difference if want else -difference


def first(times, what, k):
    if len(times) == 0:
        raise m.MeasError(f"cycle {k}: {what}")
    return float(times[0])


def read_loop(wave, k, window, pulse, sae, half):
    """(clk_wlen, t_rep, t_det, wl_on) of a timed read, in seconds; t_rep is negative if
    RBL falls before the wordline's far end rises."""
    t, start = wave.t, window[0]
    wlen = first(m.crossings(t, wave.col("wlen"), half, start, window[1], +1), "WLEN never rises through VDD/2", k)
    rbl = first(m.crossings(t, wave.col("rbl"), half, wlen, window[1], -1),
                "RBL never falls through VDD/2 after WLEN rises", k)
    if rbl > sae:
        raise m.MeasError(f"cycle {k}: SAE rises before RBL falls through VDD/2")
    return wlen - start, rbl - pulse[0], sae - rbl, pulse[1] - pulse[0]


def precharge_after_write(wave, k, window, next_rise, half):
    """(CLK fall to PCH_B on, PCH_B on to the next CLK rise) of a write, in seconds."""
    t = wave.t
    fall = first(m.crossings(t, wave.col("clk"), half, *window, -1), "CLK never falls through VDD/2", k)
    on = m.crossings(t, wave.col("pch_b"), half, window[0], next_rise, -1)
    if len(on) == 0 or on[-1] < fall:
        raise m.MeasError(f"cycle {k}: precharge is not turned on (PCH_B falling) between CLK's fall and the next rise")
    return float(on[-1]) - fall, next_rise - float(on[-1])


def measure(folder, vdd, cycles=None, both_states=True):
    cycles = cycles or schedule.read_cycles()
    wave = m.read_wave(f"{folder}/read.dat", NEEDED)
    windows = m.cycle_windows(wave, cycles, vdd)
    half = vdd / 2

    errors, rises, falls, dvbl, dvdl, swings, unselected = 0, [], [], [], [], [], []
    idle_pulses = idle_q = 0
    timed = 0
    loops, writes = [], []
    for k, (cycle, window) in enumerate(zip(cycles, windows)):
        unselected.append(m.unselected_peak(wave, cycle, window))
        if cycle.op == "N":
            idle_pulses += sum(len(t) for t in m.wordline_pulses(wave, vdd, window).values())
            idle_q += sum(len(m.crossings(wave.t, wave.col(f"q{bit}"), half, *window)) for bit in range(BITS))
            continue
        if cycle.op == "W":
            next_rise = windows[k + 1][0] if k + 1 < len(windows) else window[1]
            writes.append(precharge_after_write(wave, k, window, next_rise, half))
        if cycle.op != "R":
            continue
        errors += len(m.q_bits_wrong(wave, cycle, window, vdd))
        if not cycle.timed:
            continue
        timed += 1
        for bit, (time, edge) in access_times(wave, k, cycle, window, vdd).items():
            (rises if edge > 0 else falls).append(time)
        sae = m.crossings(wave.t, wave.col("sae"), half, *window, +1)
        if len(sae) == 0:
            raise m.MeasError(f"cycle {k}: SAE never rises through VDD/2 in the timed read")
        for bit in range(BITS):
            want = (cycle.data >> bit) & 1
            column = 4 * bit + cycle.select
            dvbl.append(differential(wave, f"bl{column}", f"blb{column}", want, sae[0]))
            dvdl.append(differential(wave, f"dl{bit}", f"dlb{bit}", want, sae[0]))
        pulse = m.wordline_pulse(wave, cycle.row, vdd, window)
        if pulse is None:
            raise m.MeasError(f"cycle {k}: wordline {cycle.row} never rises through VDD/2 in the timed read")
        fall = m.crossings(wave.t, wave.col(f"wl{cycle.row}"), half, pulse[0], window[1], -1)
        if len(fall) == 0:
            raise m.MeasError(f"cycle {k}: wordline {cycle.row} never falls through VDD/2 in the timed read")
        lowest = min(m.at(wave, f"{side}{c}", fall[0]) for side in ("bl", "blb") for c in range(COLUMNS))
        swings.append(vdd - lowest)
        loops.append(read_loop(wave, k, window, (pulse[0], float(fall[0])), float(sae[0]), half))

    if not timed:
        raise m.MeasError("the schedule has no timed read")
    if not rises or not falls:
        raise m.MeasError("the timed reads time only one edge of Q; the schedule must flip Q both ways")
    if not writes:
        raise m.MeasError("the schedule has no write")
    try:
        lonely = schedule.one_state_kinds(cycles) if both_states else []
    except ValueError as error:
        raise m.MeasError(str(error)) from None
    if lonely:
        raise m.MeasError(f"timed reads in cycles {'; '.join(', '.join(map(str, reads)) for reads in lonely)} "
                          "(by kind): each kind timed in one state of the control's toggle flop only (it toggles every cycle); "
                          "the schedule must time each kind at an even and at an odd cycle")
    start, end = windows[0][0], windows[-1][1]
    after = (wave.t >= start) & (wave.t <= end)
    clk_wlen, t_rep, t_det, wl_on = zip(*loops)
    wordlines = [f"wl{r}" for r in range(ROWS)]
    return {
        "errors": errors,
        "access_ns": max(rises + falls) * 1e9,
        "access_rise_ns": max(rises) * 1e9,
        "access_fall_ns": max(falls) * 1e9,
        "dvbl_mv": min(dvbl) * 1e3,
        "dvdl_mv": min(dvdl) * 1e3,
        "swing_mv": max(swings) * 1e3,
        "wl_unsel_mv": max(unselected) * 1e3,
        "pch_overlap_ps": m.overlap(wave, "pch_b", wordlines, half, start, end) * 1e12,
        "idle_wl_pulses": idle_pulses,
        "idle_q_changes": idle_q,
        "clk_wlen_ns": max(clk_wlen) * 1e9,
        "t_rep_ps": min(t_rep) * 1e12,
        "t_det_ps": max(t_det) * 1e12,
        "wl_on_ps": max(wl_on) * 1e12,
        "rbl_min_mv": float(np.min(wave.col("rbl")[after])) * 1e3,
        "pch_write_ns": max(w[0] for w in writes) * 1e9,
        "pch_write_slack_ns": min(w[1] for w in writes) * 1e9,
    }


if __name__ == "__main__":
    raise SystemExit(m.run("read_post.py", measure))
