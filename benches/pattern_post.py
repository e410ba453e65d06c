"""Figures of the pattern bench, from pattern.dat in the run folder.

    SIGNOFF_DIR=RUN SIGNOFF_VDD=1.8 python3 benches/pattern_post.py
    python3 benches/pattern_post.py --dir RUN --vdd 1.8

The cycles are schedule.pattern_cycles(). Prints:
  errors            bits of Q wrong at Q_SAMPLE over all read cycles
  rows_covered      rows with a wordline pulse in a write of the row and in a read of the
                    row whose four bits were right
  selects_covered   selects s with sel_s high through the wordline pulse of a write of s
                    and of a read of s whose four bits were right
  read_energy_pj    mean over reads of VDD x the charge of all four supply groups in one cycle
  e_io_pj, e_ctl_pj, e_dec_pj, e_arr_pj, e_sl_pj   the same by supply group
  write_energy_pj   the mean over writes
  wl_pulses_max     the most wordline rises (all rows) in one cycle
  wl_pulses_min     the fewest in an access (read or write) cycle
A rise is a crossing of VDD/2 upward; after one, a line must fall to 40% of VDD before
its next rise counts, so that solver ripple on one edge is not two pulses.
"""

import numpy as np

import schedule
import umars_meas as m

GROUPS = ("io", "ctl", "dec", "arr", "sl")
NEEDED = (["time", "clk"] + [f"q{i}" for i in range(4)] + [f"wl{r}" for r in range(16)]
          + [f"sel{s}" for s in range(4)] + [f"i_{g}" for g in GROUPS])


def measure(folder, vdd, cycles=None, data="pattern.dat"):
    cycles = cycles or schedule.pattern_cycles()
    wave = m.read_wave(f"{folder}/{data}", NEEDED)
    windows = m.cycle_windows(wave, cycles, vdd)

    errors = 0
    rows_written, rows_read, selects_written, selects_read = set(), set(), set(), set()
    energy = {"R": {g: [] for g in GROUPS}, "W": {g: [] for g in GROUPS}}
    counts, access_counts = [], []
    for k, (cycle, window) in enumerate(zip(cycles, windows)):
        rises = m.wordline_pulses(wave, vdd, window)
        counts.append(sum(len(times) for times in rises.values()))
        if cycle.op not in ("R", "W"):
            continue
        access_counts.append(counts[-1])
        right = True
        if cycle.op == "R":
            wrong = m.q_bits_wrong(wave, cycle, window, vdd)
            errors += len(wrong)
            right = not wrong
        pulse = m.wordline_pulse(wave, cycle.row, vdd, window)
        if pulse and right:
            (rows_written if cycle.op == "W" else rows_read).add(cycle.row)
            if m.high_throughout(wave, f"sel{cycle.select}", vdd / 2, *pulse):
                (selects_written if cycle.op == "W" else selects_read).add(cycle.select)
        for group in GROUPS:
            energy[cycle.op][group].append(vdd * m.integral(wave, f"i_{group}", *window))

    for op, name in (("R", "read"), ("W", "write")):
        if not energy[op][GROUPS[0]]:
            raise m.MeasError(f"the schedule has no {name} cycle")
    if not access_counts:
        raise m.MeasError("the schedule has no access cycle")
    read = {g: float(np.mean(energy["R"][g])) * 1e12 for g in GROUPS}
    write = sum(float(np.mean(energy["W"][g])) for g in GROUPS) * 1e12
    figures = {
        "errors": errors,
        "rows_covered": len(rows_written & rows_read),
        "selects_covered": len(selects_written & selects_read),
        "read_energy_pj": sum(read.values()),
        **{f"e_{g}_pj": read[g] for g in GROUPS},
        "write_energy_pj": write,
        "wl_pulses_max": max(counts),
        "wl_pulses_min": min(access_counts),
    }
    return figures


if __name__ == "__main__":
    raise SystemExit(m.run("pattern_post.py", measure))
