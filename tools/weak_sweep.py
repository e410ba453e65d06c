#!/usr/bin/env python3
"""The weak-write sweep: every step of the ladder at every corner, on one column.

    python3 tools/weak_sweep.py [--jobs N] [--corners tt,ss,...] [--out build/sweep]
                                [--doc docs/weak_sweep.md] [--render-only]

For each corner, runs the one-column bench (benches/weak_column.py) in its sweep mode
through `signoff sim signoff/umars.toml weak_column --corner C` with WEAK_SWEEP set, N
corners at once (make sweep SWEEP_JOBS=N). Each run leaves sweep.json in its run folder;
this script writes the doc from them. A corner that left none is written into the doc as
failed, with its log, and the script exits 1.
"""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from weak_column import SHARE, STEPS, search  # noqa: E402  (the benches' step at each corner, the search)

CORNERS = ("tt", "ss", "ff", "sf", "fs")
# the test conditions a tester sets, and the corners at each (review U7)
CONDITIONS = (("1.8 V, 27 C", ("tt",)), ("1.62 V, -40 C", ("ss", "fs")), ("1.98 V, 125 C", ("ff",)),
              ("1.62 V, 125 C", ("sf",)))


class SweepError(Exception):
    pass


def run_corners(corners, jobs, out):
    """signoff sim of the bench in its sweep mode, jobs corners at once; {corner: exit code}."""
    env = os.environ | {"WEAK_SWEEP": "1"}
    waiting, running, done = list(corners), {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            Path(out).mkdir(parents=True, exist_ok=True)
            log = open(Path(out) / f"{corner}.txt", "w")
            argv = ["signoff", "sim", "signoff/umars.toml", "weak_column", "--corner", corner,
                    "--out", str(Path(out) / corner), "-j", "1"]
            running[corner] = (subprocess.Popen(argv, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT), log)
            print(f"weak_sweep: {corner} started", flush=True)
        for corner, (process, log) in list(running.items()):
            if process.poll() is not None:
                log.close()
                done[corner] = process.returncode
                del running[corner]
                print(f"weak_sweep: {corner} ended ({process.returncode})", flush=True)
        time.sleep(2)
    return done


def load(out, corner):
    """(sweep, path): the corner's sweep.json, or None where the run left none."""
    path = Path(out) / corner / "spec" / "weak_column" / corner / "sweep.json"
    if not path.is_file():
        return None, path
    data = json.loads(path.read_text())
    steps = data.get("steps")
    if not isinstance(steps, list) or [s.get("step") for s in steps] != list(range(8)):
        raise SweepError(f"{path}: not the eight steps 0..7")
    return data, path


# ---------------------------------------------------------------- judging

def threshold_level(step):
    """A step's threshold for comparing: 0 where none flipped, infinite where all did."""
    status = step["threshold_status"]
    if status == "none":
        return 0.0
    if status == "all":
        return math.inf
    if status != "found" or step["threshold_ohm"] is None:
        raise SweepError(f"step {step['step']}: threshold status {status!r}")
    return float(step["threshold_ohm"])


def verdict(steps):
    """('moves', 'flat' or 'erratic', the reason) of the threshold against the step, weakest
    step first: it must not fall as the step strengthens, and must rise over two or more
    steps that have a threshold (a step that writes the good cell has none)."""
    ordered = sorted(steps, key=lambda s: s["step"])
    levels = [threshold_level(s) for s in ordered]
    falls = [k for k in range(1, len(levels)) if levels[k] < levels[k - 1]]
    if falls:
        return "erratic", f"the threshold falls from step {falls[0] - 1} to step {falls[0]}"
    found = sorted({x for x in levels if 0 < x < math.inf})
    if len(found) >= 2:
        return "moves", "the threshold rises with the step"
    if all(x == math.inf for x in levels):
        return "flat", ("every step writes every cell, the good one too: the weakest step's settled level is "
                        "below the good cell's trip")
    if all(x == 0.0 for x in levels):
        return "flat", "no step flips even the weakest cell swept"
    if len(found) == 1:
        only = [s["step"] for s, x in zip(ordered, levels) if x == found[0]]
        above = max(s["step"] for s, x in zip(ordered, levels) if x == found[0]) + 1
        return "flat", (f"only step {only[0]}{'' if len(only) == 1 else ' and others alike'} has a threshold: from "
                        f"step {above} the settled level is below the good cell's trip")
    return "flat", "no step has a threshold between flipping none and writing the good cell"


def kohm(ohms, status):
    if status == "all":
        return "all (good cell written)"
    if status == "none":
        return "none"
    return f"{ohms / 1e3:.1f}"


def die_search(data):
    """(step taken, step that ended the search, whether the step taken detects)."""
    steps = sorted(data["steps"], key=lambda s: s["step"])
    return search([s["share_written"] for s in steps], [s["class"] == "detect" for s in steps], SHARE)


def valid_steps(data, four_sigma=True):
    """Steps that detect the bench's weak cell, write none of the 40 seeds and, with
    four_sigma, keep the seeds' margin above zero by mean less four sigma."""
    out = []
    for s in data["steps"]:
        if s["class"] == "detect" and s["share_written"] == 0 and (not four_sigma or s["margin_4sigma_mv"] > 0):
            out.append(s["step"])
    return out


# ---------------------------------------------------------------- the doc

def corner_section(corner, data, path):
    lines = [f"## {corner}: {data['vdd']:g} V, {data['temp']} C", "",
             f"Run: {path.parent} ({datetime.fromtimestamp(path.stat().st_mtime, timezone.utc):%Y-%m-%d %H:%M} UTC).",
             f"The bench's weak cell, R_weak {data['r_weak_ohm'] / 1e3:g} kohm, keeps a read SNM of "
             f"{data['read_snm_weak_mv']:.1f} mV here.",
             f"The benches' step here is {STEPS.get(corner, '(none)')}.", "",
             "| step | L, um | settled | threshold R_weak, kohm | read SNM left, mV | good cell: level, mV; trip, mV; "
             "held line, mV | within 5.5 ns: good written; weak flipped | 40 seeds: written, %; by 5.5 ns, % | "
             "margin mean; sigma; mean - 4 sigma, mV |",
             "|---|---|---|---|---|---|---|---|---|"]
    for s in data["steps"]:
        snm = "-" if s["read_snm_weak_mv"] is None else f"{s['read_snm_weak_mv']:.1f}"
        good = (f"written; {s['good_trip_mv']:.0f}; -" if s["class"] == "write-good" else
                f"{s['good_level_mv']:.0f}; {s['good_trip_mv']:.0f}; {s['good_held_mv']:.0f}")
        lines.append(
            f"| {s['step']} | {s['l_um']:.2f} | {s['class']} | {kohm(s['threshold_ohm'], s['threshold_status'])} | "
            f"{snm} | {good} | "
            f"{'yes' if s['good_written_window'] else 'no'}; {'yes' if s['weak_flipped_window'] else 'no'} | "
            f"{100 * s['share_written']:.0f}; {100 * s['share_written_window']:.0f} | "
            f"{s['margin_mean_mv']:.0f}; {s['margin_sigma_mv']:.1f}; {s['margin_4sigma_mv']:.0f} |")
    kind, reason = verdict(data["steps"])
    lines += ["", f"Threshold against the step: **{kind}**: {reason}."]
    chosen, ended, detects = die_search(data)
    if chosen is None:
        lines.append(f"Per-die search (share {100 * SHARE:g}%): the weakest step already writes more than that "
                     "share of the seeds, so it reaches no step.")
    else:
        ended = "no step" if ended is None else f"step {ended}"
        lines.append(f"Per-die search (share {100 * SHARE:g}%): ended by {ended}, takes step {chosen}, which "
                     f"{'detects' if detects else 'does not detect'} the bench's weak cell.")
    return lines + [""]


def condition_section(loaded):
    lines = ["## By test condition", "",
             "A tester sets supply and temperature, not process (review U7). Valid: detects the bench's",
             "weak cell, settled, nominal, and writes none of the 40 seeds, whose margin stays above zero",
             "by mean less four sigma.", "",
             "| condition | corners | steps valid on every corner | per-die search: step taken at each corner, "
             "detecting |", "|---|---|---|---|"]
    for name, corners in CONDITIONS:
        have = [c for c in corners if loaded.get(c)]
        if len(have) != len(corners):
            lines.append(f"| {name} | {', '.join(corners)} | not swept: "
                         f"{', '.join(c for c in corners if c not in have)} failed | - |")
            continue
        common = set(range(8))
        for c in corners:
            common &= set(valid_steps(loaded[c]))
        searches = []
        for c in corners:
            chosen, _, detects = die_search(loaded[c])
            searches.append(f"{c}: none" if chosen is None else f"{c}: {chosen}, {'yes' if detects else 'no'}")
        lines.append(f"| {name} | {', '.join(corners)} | {', '.join(map(str, sorted(common))) or 'none'} | "
                     f"{'; '.join(searches)} |")
    return lines + [""]


HEAD = """# Weak-write sweep

Generated by tools/weak_sweep.py (`make sweep`) from the one-column bench's sweep mode
(benches/weak_column.py with WEAK_SWEEP set, through `signoff sim signoff/umars.toml
weak_column --corner C`); runs under build/sweep/C. Do not edit: run it again. The one
column, not the whole macro: a cell on the slice's column 0 with 15 more on its bitlines,
the slice from its extracted layout, umars_bitcell and umars_wdrv schematic.

At each corner and step: a weak write of 0 into a cell storing 1, the wordline and WDEN up
20 ns so that the pulled line settles (settled: its drift over the last 2 ns is printed by
the bench), nominal devices. Settled: write-good where the good cell is written, detect
where the bench's weak cell flips and the good one does not, hold where neither. The
threshold is the largest R_weak that the step flips, by ten halvings between 80 kohm and
10 Mohm (0.5% in R); the read SNM left is the snm bench's weak-cell figure at that R_weak.
"Within 5.5 ns": the same write read at 5.5 ns, the wordline's time up in a write at 100 MHz
and 60% duty. Good cell: its pulled line's settled level, its write trip (BL forced down
with BLB forced at the held line's level) and that held level; where the cell was written,
its trip with BLB at VDD. 40 seeds: the same write with mismatch, seeds 1-40 as the sign-off's samples;
margin = settled level less the seed's trip.

The per-die search: weak writes from step 0 up; it takes the step below the first whose
share of good cells written (the 40 seeds' share) is above the stated share, 2% (with 40
seeds, any seed written); where none is, the strongest step.
"""


def render(loaded, paths, failed, out):
    lines = HEAD.strip().split("\n") + [""]
    lines += condition_section(loaded)
    for corner in CORNERS:
        if corner in loaded and loaded[corner]:
            lines += corner_section(corner, loaded[corner], paths[corner])
        elif corner in failed:
            lines += [f"## {corner}", "", f"The sweep failed here: no {paths[corner]}; its log is "
                      f"{Path(out) / (corner + '.txt')}.", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--doc", default="docs/weak_sweep.md")
    parser.add_argument("--render-only", action="store_true", help="write the doc from the runs already there")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    unknown = [c for c in corners if c not in CORNERS]
    if unknown or not corners:
        raise SweepError(f"unknown corners {', '.join(unknown) or '(none given)'}; the corners are {', '.join(CORNERS)}")
    if args.jobs < 1:
        raise SweepError("--jobs must be 1 or more")
    if not args.render_only:
        run_corners(corners, args.jobs, args.out)
    loaded, paths, failed = {}, {}, []
    for corner in corners:
        loaded[corner], paths[corner] = load(args.out, corner)
        if loaded[corner] is None:
            failed.append(corner)
    Path(args.doc).write_text(render(loaded, paths, failed, args.out))
    print(f"weak_sweep: wrote {args.doc}" + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, OSError, ValueError, KeyError) as error:
        print(f"weak_sweep.py: error: {error}", file=sys.stderr)
        sys.exit(1)
