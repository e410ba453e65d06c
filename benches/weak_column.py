#!/usr/bin/env python3
"""UMARS weak write on one column: 40 fixed mismatch seeds at the corner's step (review U8).

    python3 benches/weak_column.py      (signoff's command bench: SIGNOFF_DIR, _HEADER,
                                         _NETLIST, _VDD and _CORNER set)

The column: a cell storing 1 on the slice's column 0 with 15 more cells on its bitlines
(wordlines low), the bitline wire of umars_array, the slice (precharge, mux, the sense
amplifier's load on DL/DLB) and umars_wdrv, all from the sign-off's netlist, mismatch on.
A weak write of 0 at the corner's step TS (STEPS): precharge off, the wordline and WDEN up
together for T_SETTLE, as in a weak write with CLK high 20 ns (the datasheet's condition,
long enough for the pulled bitline to settle), then down. Then, in the
same run and so with the same draws, the seed's write trip: WL up, the driver off, BLB
forced to 0 V for a moment to set the cell's 1, then to the level that the weak write held
it at, and BL forced and ramped down slowly from VDD, twice (the second ramp over 100 mV
around the first trip); the trip is the BL at which Q falls through QB. Margin = settled BL
less the trip. (A dc sweep gives the same trip within 2 mV at tt but takes ten times as long
under the sign-off's ngspice settings.)

Figures: good seeds written by the weak write (none may be), the margin's mean, sigma and
mean less four sigma (U8 asks four; signoff's row statistics stop at three, so the bench
takes it over its own 40 seeds, as benches/snm_seeds.py does for R13), the least margin,
the mean settled level and trip, the lowest held level, the largest drift of BL over the
window's last 2 ns (how settled the level is; a written seed's lines are at 0 V and VDD by
then), and the seeds written within T_WINDOW (the wordline's time up in a write at 100 MHz
and 60% duty, printed to show what a weak write at the full clock would do).

With WEAK_SWEEP set (make sweep, tools/weak_sweep.py) the bench runs the sweep instead: see
sweep() below.
"""

import json
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from snm_seeds import mismatch_header  # noqa: E402  (the same header edit as R13's seeds)

# The step TS a corner's weak write uses (0 the weakest, L 11.9 um; 7 the strongest, L 1.45).
# From the sweep (docs/weak_sweep.md): a step that detects the bench's weak cell and holds the
# 40 seeds with the most margin left on both sides; ss and fs, which share 1.62 V and -40 C,
# take the same step, valid on both (tt detects at 3-5, ss 0-2, ff 7, sf 2-5, fs 0-4).
STEPS = {"tt": 3, "ss": 1, "ff": 7, "sf": 3, "fs": 1}
LADDER_L_UM = (11.9, 8.8, 6.5, 4.82, 3.57, 2.64, 1.96, 1.45)   # umars_wdrv, for the tables
SEEDS = range(1, 41)   # the sign-off's samples 1..40
CELLS = 16             # cells on the bitlines, as in umars_array
C_WIRE = "9.6f"        # a bitline's wire: umars_array's 16 segments of 0.60 fF
RSRC = 200             # ohm, source impedance of every input, as benches/gen_stimuli.py
EDGE = 0.1e-9
T_PCH = 0.4e-9         # precharge off
T_ON = 0.8e-9          # wordline and WDEN up
T_SETTLE = 20e-9       # wordline up in a weak write (CLK high 20 ns): the line settles within it
T_WINDOW = 5.5e-9      # wordline up in a write at 100 MHz, 60% duty: CLK high 6 ns, less CLK to WLEN
T_DRIFT = 2e-9         # the level's drift is taken over the window's last 2 ns
T_AFTER = 1.0e-9       # after the wordline falls, the cell's state is read
T_SET = 1e-9           # the trip's start: BLB forced to 0 V writes the cell's 1 whatever the
                       # operating point, then goes to the held level by 2 T_SET
T_RAMP = 100e-9        # the trip's BL ramps from 3 T_SET: VDD to 0 V (18 mV/ns at 1.8 V), then
TRIP_FINE = 0.1        # 100 mV around the first trip (1 mV/ns): the cell lags a ramp near its
                       # trip by about 1 ns, 15 mV on the first, 1 mV on the second
SIM_TIMEOUT = 600      # s for one run
SHARE = 0.02           # the per-die search ends at a step that writes more than this share of
                       # the good cells: with 40 seeds, any seed written


class BenchError(Exception):
    pass


def step_for(corner):
    if corner not in STEPS:
        raise BenchError(f"no weak-write step for corner {corner!r}; STEPS has {', '.join(STEPS)}")
    return STEPS[corner]


def times():
    """(level's time, drift's start, the product window's time, stop) of a weak write."""
    end = T_ON + T_SETTLE - EDGE
    return end, end - T_DRIFT, T_ON + T_WINDOW, T_ON + T_SETTLE + T_AFTER


# ---------------------------------------------------------------- the deck

def waves(vdd, trip=False):
    """{source: [time, level, ...]} of the timed sources: the weak write's, or the trip's
    (wordline up, driver off, precharge off from the start)."""
    end = T_ON + T_SETTLE
    if trip:
        return {"vwl": [0, vdd], "vwden": [0, 0], "vpch": [0, vdd]}
    return {"vwl": [0, 0, T_ON, 0, T_ON + EDGE, vdd, end, vdd, end + EDGE, 0],
            "vwden": [0, 0, T_ON, 0, T_ON + EDGE, vdd, end + 2 * EDGE, vdd, end + 3 * EDGE, 0],
            "vpch": [0, 0, T_PCH, 0, T_PCH + EDGE, vdd]}


def trip_ramp(vdd, start, end):
    """BL in the trip: VDD while the cell is set, then from start at 3 T_SET to end."""
    return [0, vdd, 2 * T_SET, vdd, 2 * T_SET + EDGE, start, 3 * T_SET, start, 3 * T_SET + T_RAMP, end]


def trip_held(held):
    """BLB in the trip: 0 V while the cell is set, then the held level from 2 T_SET."""
    return [0, 0, T_SET, 0, 2 * T_SET, held]


def points(values):
    return " ".join(f"{x:.6g}" for x in values)


def column(vdd, r_weak=None):
    """The column and its sources: a cell xc storing 1, its weak write at the step that the
    control block selects with the TW sources."""
    v = f"{vdd:g}"
    w = waves(vdd)
    lines = ["vsup vdd 0 {vdd}",
             "* the cell under test and 15 more on its bitlines, all storing 1, wordlines low",
             "xc bl0 blb0 wl vdd 0 umars_bitcell"]
    lines += [f"xu{k} bl0 blb0 0 vdd 0 umars_bitcell" for k in range(1, CELLS)]
    if r_weak is not None:
        lines.append(f"rweak xc.q xc.qb {r_weak:.6g}")
    lines += ["* bitline wire of the four columns, as umars_array"]
    lines += [f"cw{side}{c} {side}{c} 0 {C_WIRE}" for c in range(4) for side in ("bl", "blb")]
    lines += ["* the slice: column 0 selected, precharge off once the write starts, SAE low",
              "xs bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b eq_b sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3"
              " sae dl dlb q sa_done vdd 0 umars_slice",
              "cq q 0 20f",
              "* the write driver: D = 0 pulls DL, TM high, one step by TW",
              "xw d wden tm " + " ".join(f"tw{k}" for k in range(8)) + " dl dlb vdd 0 umars_wdrv",
              "* inputs, each behind its source impedance",
              f"vwl s_wl 0 pwl({points(w['vwl'])})", f"rwl s_wl wl {RSRC}",
              f"vwden s_wden 0 pwl({points(w['vwden'])})", f"rwden s_wden wden {RSRC}",
              f"vpch s_pch 0 pwl({points(w['vpch'])})", f"rpch s_pch pch_b {RSRC}", f"req s_pch eq_b {RSRC}",
              f"vsel s_sel 0 dc {v}", f"rsel0 s_sel sel0 {RSRC}",
              "vselb s_selb 0 dc 0", f"rselb0 s_selb sel_b0 {RSRC}",
              "vlo s_lo 0 0", f"vhi s_hi 0 {v}"]
    lines += [f"rsel{c} s_lo sel{c} {RSRC}" for c in (1, 2, 3)]
    lines += [f"rselb{c} s_hi sel_b{c} {RSRC}" for c in (1, 2, 3)]
    lines += [f"rsae s_lo sae {RSRC}", f"rd s_lo d {RSRC}", f"rtm s_hi tm {RSRC}"]
    lines += [f"vtw{k} s_tw{k} 0 dc 0" for k in range(8)]
    lines += [f"rtw{k} s_tw{k} tw{k} {RSRC}" for k in range(8)]
    lines += ["* the trip's forcing sources, open (1 Tohm) until the trip",
              f"vfb s_fb 0 pwl({points(trip_ramp(vdd, vdd, 0))})", "rfb s_fb bl0 1e12",
              f"vfbb s_fbb 0 pwl({points(trip_held(vdd))})", "rfbb s_fbb blb0 1e12"]
    cells = ["xc"] + [f"xu{k}" for k in range(1, CELLS)]
    lines += [f".nodeset v({c}.q)={v} v({c}.qb)=0" for c in cells]
    return "\n".join(lines) + "\n"


def control(vdd, steps, r_values=(None,)):
    """The .control block: for each step (and R_weak of r_values, None leaving the deck's
    own), a weak write and the trip; one RESULT line each."""
    v = f"{vdd:g}"
    t_level, t_drift, t_window, t_stop = times()
    out = [".control", "set num_threads=1"]
    for step in steps:
        if step not in range(8):
            raise BenchError(f"step {step} is not one of 0..7")
        for r in r_values:
            out += [f"alter vtw{k} dc = {v if k == step else 0}" for k in range(8)]
            if r is not None:
                out.append(f"alter rweak = {r:.6g}")
            # the weak write, from precharge
            out += [f"alter @{name}[pwl] = [ {points(values)} ]" for name, values in waves(vdd).items()]
            out += [f"alter vsel dc = {v}", "alter vselb dc = 0", "alter rfb = 1e12", "alter rfbb = 1e12",
                    f"tran 20p {t_stop:.4g} 0 200p",
                    "let dq = v(xc.q) - v(xc.qb)"]
            for name, expr, at in (("lvl", "v(bl0)", t_level), ("lvl0", "v(bl0)", t_drift),
                                   ("held", "v(blb0)", t_level), ("lvlw", "v(bl0)", t_window),
                                   ("dqs", "dq", T_ON), ("dqw", "dq", t_window),
                                   ("dqe", "dq", t_stop - 0.05e-9)):
                out += [f"let {name} = 1e9", f"meas tran {name} find {expr} at={at:.4g}",
                        f'set x_{name} = "$&{name}"']
            # the trip: the cell set to 1, then BL ramped down, forced, with BLB forced at the
            # held level, WL up, the driver and precharge off, the mux open
            t0 = 3 * T_SET
            out += [f"alter @{name}[pwl] = [ {points(values)} ]" for name, values in waves(vdd, trip=True).items()]
            out += ["alter vsel dc = 0", f"alter vselb dc = {v}", "alter rfb = 1", "alter rfbb = 1",
                    f"alter @vfb[pwl] = [ {points(trip_ramp(vdd, vdd, 0))} ]",
                    f"compose hset values {points(trip_held(0))}",
                    "let hset[5] = held",
                    "alter @vfbb[pwl] = hset",
                    f"tran 100p {t0 + T_RAMP:.4g} 0 500p",
                    "let dqt = v(xc.q) - v(xc.qb)",
                    "let dqt0 = 1e9",
                    f"meas tran dqt0 find dqt at={t0:.4g}",
                    'set x_dqt0 = "$&dqt0"',
                    "let nt = length(dqt)",
                    "let dqtn = dqt[nt - 1]",
                    "let trip = 1e9",
                    "if dqtn > 0",
                    "  let trip = -1",
                    "else",
                    f"  meas tran trip find v(bl0) when dqt=0 fall=last",
                    f"  compose ramp values {points(trip_ramp(vdd, 0, 0))}",
                    f"  let ramp[5] = trip + {TRIP_FINE / 2:g}",
                    "  let ramp[7] = ramp[5]",
                    f"  let ramp[9] = trip - {TRIP_FINE / 2:g}",
                    "  alter @vfb[pwl] = ramp",
                    f"  tran 100p {t0 + T_RAMP:.4g} 0 500p",
                    "  let dqt = v(xc.q) - v(xc.qb)",
                    "  let trip = 1e9",
                    f"  meas tran trip find v(bl0) when dqt=0 fall=last",
                    "end",
                    f"echo RESULT step={step} r={'none' if r is None else f'{r:.6g}'} level=$x_lvl level0=$x_lvl0"
                    " held=$x_held level_window=$x_lvlw dq_start=$x_dqs dq_window=$x_dqw dq_end=$x_dqe"
                    " trip=$&trip dq_trip0=$x_dqt0"]
    out += ["quit 0", ".endc", ".end"]
    return "\n".join(out) + "\n"


def deck(title, header, netlist, vdd, steps, r_weak=None, r_values=(None,)):
    return (f"{title}\n{header}\n.include {netlist}\n" + column(vdd, r_weak)
            + control(vdd, steps, r_values))


RESULT_KEYS = ("level", "level0", "held", "level_window", "dq_start", "dq_window", "dq_end", "trip", "dq_trip0")


def parse(log, vdd, trip=True, unstored_ok=False):
    """[{step, r, figures...}] from a log's RESULT lines; a missing or unmeasured value fails,
    as does a cell that does not store 1 before the write (unless unstored_ok: a weak cell
    of the sweep whose R_weak leaves it no stable 1, marked 'unstored'), or (with trip) at
    the trip's start."""
    out = []
    for line in log.splitlines():
        if not line.startswith("RESULT "):
            continue
        words = dict(w.split("=", 1) for w in line.split()[1:] if "=" in w)
        try:
            row = {"step": int(words["step"]), "r": None if words["r"] == "none" else float(words["r"])}
            for key in RESULT_KEYS:
                row[key] = float(words[key])
        except (KeyError, ValueError):
            raise BenchError(f"a garbled result line: {line.strip()[:120]!r}") from None
        for key in RESULT_KEYS:
            if not abs(row[key]) < 100:
                raise BenchError(f"step {row['step']}: {key} was not measured ({row[key]:g})")
        row["unstored"] = row["dq_start"] < vdd / 2
        if row["unstored"] and not unstored_ok:
            raise BenchError(f"step {row['step']}: the cell does not store 1 before the weak write")
        if trip and row["dq_trip0"] < vdd / 2:
            raise BenchError(f"step {row['step']}: the trip's sweep did not start with the cell storing 1")
        out.append(row)
    if not out:
        raise BenchError("no result line in the log")
    return out


def judge(row, vdd):
    """A result's outcome: written (the cell ended below QB by VDD/2 or more, or between its
    states, which counts against a good cell), the margin in V, and the trip (0 V where BL
    at 0 V did not flip it)."""
    held = row["dq_end"] >= vdd / 2
    trip = max(row["trip"], 0.0)
    # a weak cell that cannot store the 1 at all fails any test: it counts as flipped
    return {"written": not held, "flipped": row["dq_end"] <= -vdd / 2 or row.get("unstored", False),
            "written_window": row["dq_window"] < vdd / 2, "margin": row["level"] - trip, "trip": trip}


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        sim = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path}: ngspice ran past {SIM_TIMEOUT} s") from None
    log = sim.stdout + sim.stderr
    (folder / f"{name}.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^Error", log, re.M):
        raise BenchError(f"{path}: ngspice failed (exit {sim.returncode}); see {folder / (name + '.log')}")
    return log


# ---------------------------------------------------------------- the bench

def four_sigma(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 4 * sigma


def figures(rows, vdd):
    """The bench's figures from one result a seed (mV where a level)."""
    if len(rows) < 2:
        raise BenchError(f"{len(rows)} seeds: a sigma needs two or more")
    judged = [judge(r, vdd) for r in rows]
    margins = [j["margin"] * 1e3 for j in judged]
    mean, sigma, low = four_sigma(margins)
    return {
        "seeds": len(rows),
        "step": rows[0]["step"],
        "good_written": sum(j["written"] for j in judged),
        "good_written_window": sum(j["written_window"] for j in judged),
        "margin_mean_mv": mean,
        "margin_sigma_mv": sigma,
        "margin_4sigma_mv": low,
        "margin_least_mv": min(margins),
        "level_mean_mv": statistics.fmean(r["level"] for r in rows) * 1e3,
        "trip_mean_mv": statistics.fmean(j["trip"] for j in judged) * 1e3,
        "held_least_mv": min(r["held"] for r in rows) * 1e3,
        "drift_most_mv": max(abs(r["level"] - r["level0"]) for r in rows) * 1e3,
    }


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this as the sign-off's command bench")
    return value


def environment():
    folder = Path(need("SIGNOFF_DIR")).resolve()
    header = Path(need("SIGNOFF_HEADER")).read_text()
    netlist = Path(need("SIGNOFF_NETLIST")).resolve()
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    corner = need("SIGNOFF_CORNER")
    try:
        vdd = float(need("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not 0.5 < vdd < 5:
        raise BenchError(f"the supply {vdd} V is out of any sense")
    return folder, header, netlist, corner, vdd


def seeds_run(folder, header, netlist, vdd, seed, steps, r_weak=None):
    """One seed's results, [row a step]."""
    text = deck(f"UMARS weak write on one column, mismatch seed {seed}", mismatch_header(header, seed),
                netlist, vdd, steps, r_weak)
    rows = parse(run(folder / f"seed_{seed}", "run", text), vdd)
    if [r["step"] for r in rows] != list(steps):
        raise BenchError(f"seed {seed}: results for steps {[r['step'] for r in rows]}, not {list(steps)}")
    return rows


def main():
    folder, header, netlist, corner, vdd = environment()
    if os.environ.get("WEAK_SWEEP"):
        return sweep(folder, header, netlist, corner, vdd)
    step = step_for(corner)
    rows = [seeds_run(folder, header, netlist, vdd, seed, [step])[0] for seed in SEEDS]
    for name, value in figures(rows, vdd).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# ---------------------------------------------------------------- the sweep (outside CI)
# make sweep (tools/weak_sweep.py) runs this bench through signoff sim with WEAK_SWEEP set.
# At the corner, nominal devices, for each step: the good cell and the bench's weak cell
# (R_weak of benches/snm.sp) weak-written, which marks the step write-good, detect or hold;
# the detection threshold, the largest R_weak that the step flips, by bisection between
# R_LOW and R_HIGH; the snm bench's read SNM of a weak cell with that R_weak. Then the 40
# seeds at every step: the share of good seeds written and the margin's statistics, from
# which the per-die search is judged. Everything goes to sweep.json in the run folder.

R_LOW, R_HIGH = 80e3, 10e6     # ohm: the bisection's ends; below about 50 kohm at tt a cell stores nothing
BISECTIONS = 10                # halvings of ln(R_HIGH / R_LOW): 0.5% in R


def r_weak_of(snm_text):
    """R_weak in ohms from the snm bench's '.param r_weak=VALUE' line."""
    found = re.findall(r"^\.param\s+r_weak\s*=\s*([0-9.]+)(k|meg)?\s*$", snm_text, flags=re.M | re.I)
    if len(found) != 1:
        raise BenchError("benches/snm.sp has no single line '.param r_weak=VALUE' (ohms, k or meg)")
    value = float(found[0][0]) * {"": 1, "k": 1e3, "meg": 1e6}[found[0][1].lower()]
    if not 1e3 <= value <= 1e9:
        raise BenchError(f"R_weak of {value:g} ohm is out of any sense")
    return value


def bisect(flips, low, high, halvings):
    """The largest R in [low, high] that flips, for flips(R) true below a threshold and false
    above it: (threshold, status). Status 'all' where high still flips (threshold high),
    'none' where low does not (threshold None), else 'found' (threshold the last R that
    flipped, within (high / low) ** (1 / 2 ** halvings))."""
    if not 0 < low < high:
        raise BenchError(f"a bisection needs 0 < low < high, not {low:g}, {high:g}")
    if flips(high):
        return high, "all"
    if not flips(low):
        return None, "none"
    for _ in range(halvings):
        middle = (low * high) ** 0.5
        if flips(middle):
            low = middle
        else:
            high = middle
    return low, "found"


def classify(good_written, weak_flipped):
    if good_written:
        return "write-good"
    return "detect" if weak_flipped else "hold"


def search(shares, detects, share=SHARE):
    """The per-die search: weak writes from the weakest step up; the step below the first
    whose share of good cells written is above share. (chosen step or None, the step that
    ended it or None, whether the chosen step detects)."""
    if len(shares) != len(detects) or not shares:
        raise BenchError("the search needs a share and a detection for every step")
    first = next((k for k, s in enumerate(shares) if s > share), None)
    chosen = (len(shares) - 1) if first is None else first - 1
    if chosen < 0:
        return None, first, False
    return chosen, first, bool(detects[chosen])


def snm_weak(folder, header, netlist, ohms):
    """The snm bench at the corner with R_weak = ohms: the weak cell's read SNM, mV."""
    text = (ROOT / "benches" / "snm.sp").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"(?m)^\.param\s+r_weak\s*=.*$", f".param r_weak={ohms:.6g}", body)
    if count != 1:
        raise BenchError("benches/snm.sp has no single '.param r_weak' line")
    log = run(folder, f"snm_{ohms:.0f}", f"{title}\n{header}\n.include {netlist}\n{body}")
    found = re.findall(r"^read_snm_weak_mv\s*=\s*(\S+)", log, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the snm run at R_weak = {ohms:.6g} printed no single read_snm_weak_mv")
    return float(found[0])


def sweep(folder, header, netlist, corner, vdd):
    nominal = r_weak_of((ROOT / "benches" / "snm.sp").read_text())
    count = [0]

    def once(step, r):
        count[0] += 1
        text = deck(f"UMARS weak-write sweep, {corner}, step {step}, R_weak {r:.6g}", header, netlist, vdd,
                    [step], r_weak=r)
        # a weak cell need not hold its 1 with the wordline up: its trip is not used
        return parse(run(folder / "nominal", f"s{step}_{count[0]}", text), vdd, trip=r >= 1e12,
                     unstored_ok=r < 1e12)[0]

    steps = []
    for step in range(8):
        good_row, weak_row = once(step, 1e12), once(step, nominal)
        good, weak = judge(good_row, vdd), judge(weak_row, vdd)
        threshold, status = bisect(lambda r: judge(once(step, r), vdd)["flipped"], R_LOW, R_HIGH, BISECTIONS)
        snm = snm_weak(folder / "snm", header, netlist, threshold) if status == "found" else None
        steps.append({"step": step, "l_um": LADDER_L_UM[step], "class": classify(good["written"], weak["flipped"]),
                      "good_level_mv": good_row["level"] * 1e3, "good_held_mv": good_row["held"] * 1e3,
                      "good_trip_mv": good["trip"] * 1e3, "good_written_window": good["written_window"],
                      "weak_level_mv": weak_row["level"] * 1e3, "weak_flipped_window": weak_row["dq_window"] <= -vdd / 2,
                      "threshold_ohm": threshold, "threshold_status": status, "read_snm_weak_mv": snm})
    seeds = {}
    for seed in SEEDS:
        for row in seeds_run(folder / "seeds", header, netlist, vdd, seed, list(range(8))):
            seeds.setdefault(row["step"], []).append(row)
    for row in steps:
        rows = seeds[row["step"]]
        judged = [judge(r, vdd) for r in rows]
        margins = [j["margin"] * 1e3 for j in judged]
        mean, sigma, low = four_sigma(margins)
        row.update({"seeds": len(rows), "share_written": sum(j["written"] for j in judged) / len(rows),
                    "share_written_window": sum(j["written_window"] for j in judged) / len(rows),
                    "margin_mean_mv": mean, "margin_sigma_mv": sigma, "margin_4sigma_mv": low,
                    "level_mean_mv": statistics.fmean(r["level"] for r in rows) * 1e3,
                    "held_least_mv": min(r["held"] for r in rows) * 1e3})
    (folder / "sweep.json").write_text(json.dumps(
        {"corner": corner, "vdd": vdd, "temp": os.environ.get("SIGNOFF_TEMP"), "r_weak_ohm": nominal,
         "read_snm_weak_mv": snm_weak(folder / "snm", header, netlist, nominal), "steps": steps}, indent=1) + "\n")
    print(f"sweep_steps = {len(steps)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"weak_column.py: error: {error}", file=sys.stderr)
        sys.exit(1)
