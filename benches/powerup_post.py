"""Figures of the power-up bench, from powerup.dat in the run folder.

    SIGNOFF_DIR=RUN SIGNOFF_VDD=1.8 python3 benches/powerup_post.py

The macro xa starts in a forced control state (benches/powerup.sp, one state a run) and
runs schedule.powerup_cycles(). Prints:
  powerup_errors    bits of Q wrong at Q_SAMPLE of the read cycles
  pch_on_ns         the first fall of pch_b through VDD/2 (precharge on), from time 0;
                    it must come before the first CLK edge
"""

import numpy as np

import schedule
import umars_meas as m

COPIES = ("a",)
NEEDED = ["time", "clk"] + [f"q{c}{i}" for c in COPIES for i in range(schedule.BITS)] + [f"pch{c}" for c in COPIES]


def measure(folder, vdd):
    cycles = schedule.powerup_cycles()
    wave = m.read_wave(f"{folder}/powerup.dat", NEEDED)
    windows = m.cycle_windows(wave, cycles, vdd)
    errors = 0
    for copy in COPIES:
        names = ["time"] + [f"q{i}" for i in range(schedule.BITS)]
        view = m.Wave(wave.path, names, np.column_stack([wave.t] + [wave.col(f"q{copy}{i}") for i in range(schedule.BITS)]))
        for cycle, window in zip(cycles, windows):
            if cycle.op == "R":
                errors += len(m.q_bits_wrong(view, cycle, window, vdd))
    on = []
    for copy in COPIES:
        pch = wave.col(f"pch{copy}")
        if pch[0] < vdd / 2:  # on from the operating point
            on.append(0.0)
            continue
        falls = m.crossings(wave.t, pch, vdd / 2, direction=-1)
        if len(falls) == 0:
            raise m.MeasError(f"macro x{copy}: precharge never turned on (pch_b never fell through VDD/2)")
        on.append(float(falls[0]))
    return {"powerup_errors": errors, "pch_on_ns": max(on) * 1e9}


if __name__ == "__main__":
    raise SystemExit(m.run("powerup_post.py", measure))
