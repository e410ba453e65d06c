"""Figures of the walking-address bench, from walk.dat in the run folder.

    SIGNOFF_DIR=RUN SIGNOFF_VDD=1.8 python3 benches/walk_post.py

The cycles are schedule.walk_cycles(): distinct data at addresses 0, 1, 2, 4, 8, 16 and
32, written and read back. The measurement is pattern_post.py's on this schedule:
errors (bits of Q wrong at Q_SAMPLE), rows_covered, selects_covered, the read and write
energy, and the wordline pulses a cycle.
"""

import pattern_post
import schedule
import umars_meas as m


def measure(folder, vdd):
    return pattern_post.measure(folder, vdd, schedule.walk_cycles(), "walk.dat")


if __name__ == "__main__":
    raise SystemExit(m.run("walk_post.py", measure))
