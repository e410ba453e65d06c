#!/usr/bin/env python3
"""The weak-cell stress sweep: the detection threshold against k and n at each corner.

    python3 tools/stress_sweep.py [--jobs N] [--corners tt,ss,...] [--out build/sweep]
                                  [--doc docs/stress_sweep.md] [--render-only]

For each corner, runs the stress bench (benches/stress.py) in its sweep mode through
`signoff sim signoff/umars.toml stress --corner C --samples 0` with STRESS_SWEEP set, N
corners at once (make sweep SWEEP_JOBS=N); each corner runs one whole-macro simulation at a
time. Each run leaves sweep.json in its run folder; this script then writes the doc's
tables from them. A corner that left none is listed as failed, with its log; signoff sim's
own exit code says nothing here, since the sweep prints none of the bench's row figures.
"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def run_corners(corners, jobs, out):
    """signoff sim of the stress bench in its sweep mode, jobs corners at once; {corner: rc}."""
    env = os.environ | {"STRESS_SWEEP": "1"}
    waiting, running, done = list(corners), {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            folder = Path(out) / corner
            folder.parent.mkdir(parents=True, exist_ok=True)
            log = open(Path(out) / f"{corner}.txt", "w")
            argv = ["signoff", "sim", "signoff/umars.toml", "stress", "--corner", corner, "--samples", "0",
                    "--out", str(folder), "-j", "1"]
            running[corner] = (subprocess.Popen(argv, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT), log)
            print(f"stress_sweep: {corner} started", flush=True)
        for corner, (process, log) in list(running.items()):
            if process.poll() is not None:
                log.close()
                done[corner] = process.returncode
                del running[corner]
                print(f"stress_sweep: {corner} ended ({process.returncode})", flush=True)
        time.sleep(2)
    return done


def load(out, corner):
    path = Path(out) / corner / "spec" / "stress" / corner / "sweep.json"
    if not path.is_file():
        return None, path
    return json.loads(path.read_text()), path


def kohm(value):
    return "-" if value is None else f"{value / 1e3:.0f}"


def threshold_text(row, grid_low, grid_high):
    if row["threshold_ohm"] is None:
        if row.get("middle_ohm"):
            return "none flipped above them"
        return f"below {grid_low / 1e3:.0f} (none flipped)"
    if row["above_ohm"] is None:
        return f"above {grid_high / 1e3:.0f} (all flipped)"
    text = f"{row['threshold_ohm'] / 1e3:.0f} to {row['above_ohm'] / 1e3:.0f}"
    if not row["monotonic"]:
        text += " (not monotonic)"
    return text


def level(row):
    """A setting's threshold for comparing: 0 where none flipped, infinite where all did."""
    if row["threshold_ohm"] is None:
        return 0.0
    return float("inf") if row["above_ohm"] is None else row["threshold_ohm"]


def verdict(rows):
    """How the threshold moves with k at one corner: 'moves', 'flat' or 'erratic', with why.
    Thresholds that leave no read SNM everywhere are flat: only cells that a read alone flips
    are caught, so the stress adds nothing."""
    erratic = [r for r in rows if not r["monotonic"]]
    if erratic:
        return "erratic", "R_weak flips out of order at " + ", ".join(f"n = {r['n']}, k = {r['k']}" for r in erratic)
    why = []
    found = [r for r in rows if 0 < level(r) < float("inf")]
    if found:
        why.append("the threshold is " + ", ".join(
            f"{r['threshold_ohm'] / 1e3:.0f} kohm at k = {r['k']} (n = {r['n']})" for r in found))
    above = [r for r in rows if level(r) == float("inf")]
    below = [r for r in rows if level(r) == 0]
    if above:
        why.append("above the grid (every weak cell flipped) at " + ", ".join(f"k = {r['k']} (n = {r['n']})" for r in above))
    if below:
        why.append("below the grid (none flipped) at " + ", ".join(f"k = {r['k']} (n = {r['n']})" for r in below))
    if not above and found and all(r.get("read_snm_weak_mv") is not None and r["read_snm_weak_mv"] <= 0 for r in found):
        why.append("a weak cell at the threshold has no read SNM left at any setting, so only cells that a "
                   "read alone flips are caught: the stress adds nothing")
        return "flat", "; ".join(why)
    values = [level(r) for r in rows]
    if len(values) >= 2 and max(values) > 1.1 * min(values):
        # k is compared at one n: n sets how many wordlines rise, and so the window itself
        out_of_order = []
        for n in sorted({r["n"] for r in rows}):
            by_k = sorted((r for r in rows if r["n"] == n), key=lambda r: r["k"])
            out_of_order += [f"k = {b['k']} below k = {a['k']} at n = {n}" for a, b in zip(by_k, by_k[1:])
                             if level(b) < 0.95 * level(a)]
        if out_of_order:
            why.append("not in the order of k: " + ", ".join(out_of_order))
            return "erratic", "; ".join(why)
        return "moves", "; ".join(why)
    return "flat", "; ".join(why) or "no setting"


def render(out, corners, statuses):
    lines = ["# Weak-cell stress sweep", "",
             "Generated by tools/stress_sweep.py (`make sweep`) from the stress bench's sweep mode",
             "(benches/stress.py with STRESS_SWEEP set, through `signoff sim signoff/umars.toml stress",
             "--corner C --samples 0`); runs under build/sweep/C. Do not edit: run it again.",
             "Whole macro on transistors, the slice extracted, the rest schematic; nominal devices.", "",
             "At each corner and setting (n rows a stress, k of them the majority of each column), one",
             "stress of the first group of rows with a weak cell in every column of its first minority",
             "row, each with its own R_weak (16 values from 40 kohm to 2 Mohm, 30% apart), then a second",
             "run with 16 values inside the bracket found. The threshold is the largest R_weak that still",
             "flips with every smaller one flipped (a weaker cell has a smaller R_weak), above those left",
             "between their states (Q = QB, a third stable point that so low an R_weak makes, which a",
             "read resolves either way: not a detection); the read SNM is",
             "the snm bench's at that R_weak at the corner. Good cells flipped counts the other cells of",
             "the array, with weak cells beside them in every column; where n - k is 1 the minority row",
             "holds only weak cells, so no good cell of the most stressed kind is there to flip (the",
             "stress bench's own rows count those). The line levels are those of",
             "columns 0 and 1 during the stress: the majority's line and the minority's, lowest.", "",
             "How to read a corner. The stress is the unshorted one: the majority's line falls at k times",
             "a cell's read slope until the window ends, and a minority cell flips only if that line stays",
             "below its write trip (the BL at which it flips, benches/snm.sp's write margin) long enough",
             "before the wordlines fall. A weak cell's trip is higher than a good cell's, so a larger k",
             "reaches it earlier and leaves it longer below it: the threshold rises with k. Where the",
             "window ends before the line has spent that time below the weak cell's trip at every k, only",
             "cells that a read alone flips (no read SNM left) are caught, whatever k: the corner is flat,",
             "and its cause is the window's length against the line's fall, read from the last three",
             "columns. n = 16 raises sixteen wordlines more slowly than eight, so its window is shorter;",
             "k is compared at one n.", ""]
    for corner in corners:
        data, path = load(out, corner)
        if data is None:
            lines += [f"## {corner}", "", f"No result: the run failed or did not run (exit {statuses.get(corner, 'none')};"
                      f" see {Path(out) / (corner + '.txt')}).", ""]
            continue
        made = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
        lines += [f"## {corner}: {float(data['vdd']):g} V, {float(data['temp']):g} C", "",
                  f"Run: {path.parent} ({made}).", "",
                  f"Nominal read SNM {data['read_snm_mv']:.1f} mV; the bench's weak cell, R_weak "
                  f"{data['r_weak_ohm'] / 1e3:.1f} kohm, keeps {data['read_snm_weak_mv']:.1f} mV.", "",
                  "| n | k | left between states, R_weak up to, kohm | threshold R_weak, kohm | read SNM left, mV | "
                  "% of nominal | good cells flipped | wordline on, ps | majority's line, mV | minority's line, mV |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        grid = [r for r, _ in data["settings"][0]["coarse"]]
        for row in data["settings"]:
            snm = row["read_snm_weak_mv"]
            share = "-" if snm is None else f"{100 * snm / data['read_snm_mv']:.0f}"
            if "middle_ohm" not in row:
                middle = "not told apart"
            else:
                middle = f"{max(row['middle_ohm']) / 1e3:.0f}" if row["middle_ohm"] else "none"
            lines.append(f"| {row['n']} | {row['k']} | {middle} | {threshold_text(row, min(grid), max(grid))} | "
                         f"{'-' if snm is None else f'{snm:.1f}'} | {share} | {row['good_flipped']} | "
                         f"{row['wl_on_ps']:.0f} | {row['pair_low_mv']:.0f} | {row['pair_high_mv']:.0f} |")
        kind, why = verdict(data["settings"])
        lines += ["", f"With k: **{kind}**; {why}.", ""]
        if any("middle_ohm" not in row for row in data["settings"]):
            lines += ["This corner's run predates the sweep's telling apart of a weak cell left between its",
                      "states (Q = QB) from one flipped: its thresholds count both as flipped.", ""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--doc", default="docs/stress_sweep.md")
    parser.add_argument("--render-only", action="store_true")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners or any(c not in CORNERS for c in corners):
        raise SystemExit(f"stress_sweep: corners must be among {', '.join(CORNERS)}")
    if args.jobs < 1:
        raise SystemExit("stress_sweep: --jobs must be 1 or more")
    statuses = {} if args.render_only else run_corners(corners, args.jobs, args.out)
    Path(args.doc).write_text(render(args.out, corners, statuses))
    print(f"stress_sweep: wrote {args.doc}")
    # signoff sim exits 1 here whatever happens, since the sweep prints none of the rows'
    # figures: a corner has failed when it left no sweep.json
    missing = [c for c in corners if load(args.out, c)[0] is None]
    if missing:
        print(f"stress_sweep: no result at {', '.join(missing)}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
