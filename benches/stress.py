#!/usr/bin/env python3
"""Weak-cell stress bench: the test mode's stress cycle on the whole macro, with two weak cells.

    python3 benches/stress.py      (signoff's command bench: SIGNOFF_DIR, _HEADER, _NETLIST,
                                    _VDD, _TEMP and _CORNER set)

The bench copies the array's netlist and puts R_weak (r_weak of benches/snm.sp, which leaves
a cell half its read SNM at tt) between the storage nodes of two cells in different rows
and columns; nothing in the product switches it. The background is set by initial
conditions on every cell's storage nodes. The corner's setting (SETTINGS) gives n, the rows
of one stress (the row mask on the low row bits, so a group is n rows in a row), and k, the
cells of each column in a group that hold the majority value: the first k rows of every
group hold it, the rest the minority value. The majority value is 0 in even columns and 1
in odd ones, so the two weak cells, both in minority rows, store opposite values.

One ngspice run holds the background, a second its complement: an idle cycle in which TM
rises, one stress cycle for each group that holds a weak cell (WE high, D the row mask), an
idle cycle in which TM falls, then ordinary reads of the weak cells' words. Every cell's
state is read from its nodes at the end of that idle cycle.

Figures:
  weak_detected    weak cells detected in both runs: flipped at their nodes and read back
                   flipped through the macro (2 is every one)
  good_flipped     other cells flipped at their nodes, summed over both runs
  good_read_wrong  other bits of the weak cells' words read wrong, over both runs
  pair_low_mv      lowest level of the line that a weak cell's column's majority pulls, in
                   the stresses of its group, over both runs
  pair_high_mv     the same for the other line of that pair (the minority's)
  stress_wl_on_ps  longest far-end on-time (above VDD/2) of a wordline in a stress cycle
  stress_rows      fewest wordlines that rose in a stress cycle
  stress_rows_wrong  wordlines that rose in a stress outside its group, or did not rise in it
  stress_n, stress_k, stress_groups  the setting: rows a stress, majority cells of a column,
                   stress cycles a run
  r_weak_kohm      R_weak
"""

import argparse
import glob
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_stimuli  # noqa: E402
import schedule  # noqa: E402
import umars_meas as m  # noqa: E402
from umars_meas import MeasError  # noqa: E402
from model_fit import subckts  # noqa: E402  (the netlist reader the model bench uses)

ROWS = COLS = 16
SIM_TIMEOUT = 1800    # s, for any one ngspice run
DUTY = 0.6            # CLK high in every cycle: a stress's wordlines must end well before its fall
STATE_BEFORE = 0.5e-9  # s: the cells' states are read this long before the first read's CLK rise
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROJECT_SPICE = ("build/xschem/*.spice", "build/spice/umars_array.spice", "spice/umars_rowdec.spice",
                 "spice/umars_replica.spice", "spice/umars_slice.spice", "build/spice/umars_io.spice",
                 "spice/umars_top.spice")
# the weak cells' columns: one even (majority 0, the weak cell stores 1) and one odd, in
# different slices and selects
COL_A, COL_B = 6, 9


@dataclass(frozen=True)
class Setting:
    n: int      # rows a stress: 1, 2, 4, 8 or 16
    k: int      # cells of each column in a group that hold the majority value

    def check(self):
        if self.n not in (1, 2, 4, 8, 16):
            raise MeasError(f"a stress selects 1, 2, 4, 8 or 16 rows, not {self.n}")
        if not (self.n / 2 <= self.k < self.n):
            raise MeasError(f"k = {self.k} of n = {self.n}: the majority needs at least half and leaves a minority")
        return self

    @property
    def mask(self):
        """D[3:0] in a stress cycle: bit i set lets row bit i (A[2+i]) take either value."""
        return self.n - 1


# The setting at each corner: the strongest stress that flipped no good cell in this bench's
# runs on the macro and in the sweep: n = 8, k = 7, but at ss, where the wordlines are up
# about 0.9 ns, n = 4, k = 3 (n = 8, k = 7 flipped every minority cell of both groups; n = 2,
# k = 1 flipped no weak cell). The thresholds against n and k are in docs/stress_sweep.md.
SETTINGS = {"tt": Setting(8, 7), "ss": Setting(4, 3), "ff": Setting(8, 7), "sf": Setting(8, 7),
            "fs": Setting(8, 7)}


@dataclass(frozen=True)
class Cycle:
    op: str             # "N" idle, "S" stress, "R" read
    addr: int = 0
    data: int = 0       # D in a stress (the row mask); the expected Q of a read
    tm: int = 0
    duty: float = DUTY

    @property
    def cs(self):
        return 0 if self.op == "N" else 1

    @property
    def we(self):
        return 0 if self.op == "R" else 1


# ---------------------------------------------------------------- the background

def background(setting, row, col):
    """The value that cell (row, col) holds in the background (Q high = 1)."""
    minority = row % setting.n >= setting.k
    return int(minority) ^ (col & 1)


def weak_cells(setting):
    """[(row, col)] of the two weak cells: minority rows of the first group (the second
    group's where the first has one minority row), columns COL_A and COL_B."""
    setting.check()
    row_a = setting.k
    row_b = setting.k + 1 if setting.n - setting.k >= 2 else setting.n + setting.k
    if row_b >= ROWS:
        raise MeasError(f"n = {setting.n}, k = {setting.k} leaves no second minority row for the weak cell B")
    return [(row_a, COL_A), (row_b, COL_B)]


def groups(setting, cells):
    """The first rows of the groups of n rows that hold the cells, in order."""
    return sorted({(row // setting.n) * setting.n for row, _ in cells})


def word(row, col):
    """(address, bit) of a cell: bit i of a word is in column 4i + A[1:0], row A[5:2]."""
    return (row << 2) | (col & 3), col >> 2


def cycles(setting, cells, values):
    """The run's cycles: TM up in an idle cycle, a stress a group, TM down in an idle cycle,
    then a read of each weak cell's word, expecting that cell flipped. values[(r, c)] is the
    run's stored data."""
    out = [Cycle("N", tm=0)]
    out += [Cycle("S", addr=first << 2, data=setting.mask, tm=1) for first in groups(setting, cells)]
    out += [Cycle("N", tm=1)]
    for row, col in cells:
        addr, _ = word(row, col)
        expect = 0
        for bit in range(schedule.BITS):
            c = 4 * bit + (addr & 3)
            value = values[(row, c)] ^ (1 if (row, c) in cells else 0)
            expect |= value << bit
        out.append(Cycle("R", addr=addr, data=expect))
    return out


def levels(cyc):
    """{pin: [(time, level)]}, inputs changing at schedule.INPUT_AT of the cycle before, as
    gen_stimuli.levels; TM too, so that it changes only within an idle cycle."""
    pins = {p: [(0.0, 0)] for p in ("CLK", "CS", "WE", "TM")}
    pins |= {f"A{b}": [(0.0, 0)] for b in range(6)} | {f"D{b}": [(0.0, 0)] for b in range(4)}
    setup = schedule.cycle_start(0) - (1 - schedule.INPUT_AT) * schedule.PERIOD
    for index, c in enumerate(cyc):
        if index and c.tm != cyc[index - 1].tm and cyc[index - 1].op != "N":
            raise MeasError(f"cycle {index}: TM changes after a cycle that is not idle")
        start = schedule.cycle_start(index)
        change = setup if index == 0 else schedule.cycle_start(index - 1) + schedule.INPUT_AT * schedule.PERIOD
        pins["CLK"] += [(start, 1), (start + c.duty * schedule.PERIOD, 0)]
        pins["CS"].append((change, c.cs))
        pins["WE"].append((change, c.we))
        pins["TM"].append((change, c.tm))
        for b in range(6):
            pins[f"A{b}"].append((change, (c.addr >> b) & 1))
        data = c.data if c.op == "S" else 0
        for b in range(4):
            pins[f"D{b}"].append((change, (data >> b) & 1))
    return pins


def stim_text(cyc):
    lines = [f"* written by benches/stress.py: {len(cyc)} cycles",
             f".param tstop={schedule.end_time(cyc):.4e}"]
    for pin, points in levels(cyc).items():
        node = pin.lower()
        words = gen_stimuli.pwl(points)
        lines.append(f"v{node} src_{node} 0 PWL(")
        lines += [f"+ {' '.join(words[i:i + 6])}" for i in range(0, len(words), 6)]
        lines.append("+ )")
        lines.append(f"r{node} src_{node} {node} {gen_stimuli.RSRC}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- netlists

def r_weak(snm_deck_text):
    """R_weak in ohms, from the snm bench's '.param r_weak=VALUE'."""
    found = re.findall(r"^\.param\s+r_weak\s*=\s*([0-9.]+)(k|meg)?\s*$", snm_deck_text, flags=re.M | re.I)
    if len(found) != 1:
        raise MeasError("benches/snm.sp has no single line '.param r_weak=VALUE' (ohms, k or meg)")
    value, unit = found[0]
    value = float(value) * {"": 1, "k": 1e3, "meg": 1e6}[unit.lower()]
    if not 1e3 <= value <= 1e9:
        raise MeasError(f"R_weak of {value:g} ohm is out of any sense")
    return value


def weak_array(body, weak):
    """umars_array's text with a resistor between Q and QB of each weak cell {(row, col): ohms}."""
    lines = body.rstrip("\n").split("\n")
    if not lines[-1].lower().startswith(".ends"):
        raise MeasError("umars_array does not end with .ends")
    added = []
    for k, ((row, col), ohms) in enumerate(sorted(weak.items())):
        if not re.search(rf"(?im)^xc_{row}_{col}\s", body):
            raise MeasError(f"umars_array has no cell instance xc_{row}_{col}")
        added.append(f"rweak{k} xc_{row}_{col}.q xc_{row}_{col}.qb {ohms:.6g}")
    return "\n".join(lines[:-1] + ["* weak cells of benches/stress.py: R_weak between Q and QB"] + added
                     + [lines[-1]]) + "\n"


def library(netlist_path, pdk_root, weak):
    """One SPICE text: the sign-off netlist's cells, the project's blocks that it does not
    hold (the array with the weak cells), and the kit cells that they use."""
    given = subckts(Path(netlist_path).read_text())
    own = {}
    for pattern in PROJECT_SPICE:
        files = sorted(glob.glob(str(ROOT / pattern)))
        if not files:
            raise MeasError(f"no {pattern}: build the project first (make all)")
        for path in files:
            for name, body in subckts(Path(path).read_text()).items():
                if name not in given and name not in own:
                    own[name] = body
    for name in ("umars_top", "umars_array", "umars_bitcell"):
        if name not in given and name not in own:
            raise MeasError(f"no .subckt {name} in the sign-off netlist or the project")
    if "umars_array" in given:
        given["umars_array"] = weak_array(given["umars_array"], weak)
    else:
        own["umars_array"] = weak_array(own["umars_array"], weak)
    used = set()
    for body in list(given.values()) + list(own.values()):
        used |= {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", body, flags=re.I)}
    kit_path = Path(pdk_root) / KIT_CELLS
    if not kit_path.is_file():
        raise MeasError(f"no kit cell library {kit_path}")
    kit = subckts(kit_path.read_text())
    missing = sorted(name for name in used if name not in kit)
    if missing:
        raise MeasError(f"the kit has no {', '.join(missing)}")
    parts = [f"* cells of the sign-off netlist {netlist_path}"] + list(given.values())
    parts += ["* project blocks"] + list(own.values())
    parts += ["* kit cells"] + [kit[name] for name in sorted(used)]
    return "\n".join(parts) + "\n"


# ---------------------------------------------------------------- the deck

def state_time(cyc):
    """When the cells' states are read: before the first read, or the end of the last cycle."""
    after = next((i for i, c in enumerate(cyc) if c.op == "R"), len(cyc))
    return schedule.cycle_start(after) - STATE_BEFORE


def deck(title, header, vdd, values, cyc, columns, tag):
    """The run's deck: every supply at VDD from the start, so that the initial conditions hold
    the background; inputs from stim_TAG.spice; cell states by measures; waves by wrdata."""
    t_state = state_time(cyc)
    lines = [title, f".include {header}", ".include lib.spice", f".include stim_{tag}.spice"]
    for supply in ("io", "ctl", "dec", "arr", "sl"):
        lines.append(f"v{supply} vdd_{supply} 0 {vdd}")
    lines.append("xtop clk cs we tm a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 umars_top")
    lines += [f"cq{b} q{b} 0 20f" for b in range(schedule.BITS)]
    for (row, col), v in sorted(values.items()):
        lines.append(f".ic v(xtop.xarr.xc_{row}_{col}.q)={v * vdd:g} v(xtop.xarr.xc_{row}_{col}.qb)={(1 - v) * vdd:g}")
    waves = ["clk"] + [f"q{b}" for b in range(schedule.BITS)] + [f"xtop.xarr.wlf_{r}" for r in range(ROWS)]
    waves += [f"xtop.{side}{c}" for c in columns for side in ("bl", "blb")]
    lines.append(".save " + " ".join(f"v({w})" for w in waves))
    nodes = [f"xtop.xarr.xc_{r}_{c}.{n}" for r in range(ROWS) for c in range(COLS) for n in ("q", "qb")]
    for k in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({n})" for n in nodes[k:k + 8]))
    lines.append(".tran 20p {tstop} 0 200p")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run"]
    for r in range(ROWS):
        for c in range(COLS):
            for n in ("q", "qb"):
                lines.append(f"meas tran c{n}_{r}_{c} find v(xtop.xarr.xc_{r}_{c}.{n}) at={t_state:.4e}")
    names = []
    for w in waves:
        name = w.split(".")[-1]
        if w != name:
            lines.append(f"let {name} = v({w})")
        names.append(name)
    lines.append(f"wrdata stress_{tag}.dat {' '.join(names)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    with open(Path(folder) / f"{name}.log", "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=SIM_TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise MeasError(f"{name}.sp ran over {SIM_TIMEOUT} s") from None
    log_text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    if rc != 0 or re.search(r"^(Error|.*\berror:)", log_text, flags=re.M | re.I):
        raise MeasError(f"{name}.sp failed (exit {rc}); see {Path(folder) / (name + '.log')}")
    return log_text


# ---------------------------------------------------------------- measurements

def cell_states(log_text, vdd):
    """{(row, col): 1, 0 or None} from the measures cq_R_C and cqb_R_C of a log: 1 where Q is
    above QB by half VDD or more, 0 where below by as much, None in between."""
    found = {}
    for name, value in re.findall(r"^(cqb?_\d+_\d+)\s*=\s*(\S+)", log_text, flags=re.M):
        try:
            number = float(value)
        except ValueError:
            raise MeasError(f"the measure {name} is not a number: {value!r}") from None
        if not np.isfinite(number):
            raise MeasError(f"the measure {name} is {value}")
        if name in found and found[name] != number:
            raise MeasError(f"the measure {name} is printed twice")
        found[name] = number
    states = {}
    for r in range(ROWS):
        for c in range(COLS):
            q, qb = found.get(f"cq_{r}_{c}"), found.get(f"cqb_{r}_{c}")
            if q is None or qb is None:
                raise MeasError(f"no state of cell ({r}, {c}): a measure cq_{r}_{c} or cqb_{r}_{c} is missing")
            d = q - qb
            states[(r, c)] = 1 if d >= vdd / 2 else (0 if d <= -vdd / 2 else None)
    return states


def flips(states, values, weak):
    """(weak cells flipped, as a set; good cells flipped, a count). A cell left between its
    states counts against the design either way: a good one as flipped, a weak one as not."""
    if set(states) != set(values):
        raise MeasError("the states and the background do not cover the same cells")
    weak_flipped, good = set(), 0
    for cell, value in values.items():
        if cell in weak:
            if states[cell] == 1 - value:
                weak_flipped.add(cell)
        elif states[cell] != value:
            good += 1
    return weak_flipped, good


def reads(wave, cyc, windows, cells, vdd):
    """(weak cells read back flipped, as a set; other bits read wrong, a count): each read is
    of one weak cell's word, expecting the cell flipped and the rest of the word as stored."""
    read_cycles = [(c, w) for c, w in zip(cyc, windows) if c.op == "R"]
    if len(read_cycles) != len(cells):
        raise MeasError(f"{len(read_cycles)} reads for {len(cells)} weak cells")
    seen, other = set(), 0
    for (c, window), cell in zip(read_cycles, cells):
        addr, bit = word(*cell)
        if c.addr != addr:
            raise MeasError(f"the read of cell {cell} is at address {c.addr}, not {addr}")
        wrong = m.q_bits_wrong(wave, c, window, vdd)
        if bit not in wrong:
            seen.add(cell)
        other += sum(1 for b in wrong if b != bit)
    return seen, other


def stress_figures(wave, cyc, windows, setting, vdd):
    """(longest far-end on-time in s, fewest rows up, rows wrong) over the stress cycles."""
    longest, fewest, wrong = 0.0, ROWS, 0
    for c, window in zip(cyc, windows):
        if c.op != "S":
            continue
        first = c.addr >> 2
        group = set(range(first, first + setting.n))
        up = set()
        for row in range(ROWS):
            pulse = m.wordline_pulse(wave, row, vdd, window)
            if pulse is None:
                continue
            up.add(row)
            longest = max(longest, pulse[1] - pulse[0])
        fewest = min(fewest, len(up & group))
        wrong += len(up ^ group)
    if fewest == ROWS and not any(c.op == "S" for c in cyc):
        raise MeasError("no stress cycle")
    return longest, fewest, wrong


def pair_levels(wave, cyc, windows, setting, cells, values):
    """(lowest level of the majority's line, lowest level of the other line) of the weak
    cells' columns over the stress cycles of their groups."""
    low, high = np.inf, np.inf
    for row, col in cells:
        first = (row // setting.n) * setting.n
        majority = values[(first, col)]     # the group's first row holds the majority value
        fast, slow = ("bl", "blb") if majority == 0 else ("blb", "bl")
        for c, (t0, t1) in zip(cyc, windows):
            if c.op != "S" or c.addr >> 2 != first:
                continue
            inside = (wave.t >= t0) & (wave.t <= t1)
            for side, which in ((fast, "low"), (slow, "high")):
                v = wave.col(f"{side}{col}")
                lowest = float(min(np.min(v[inside], initial=np.inf), *np.interp((t0, t1), wave.t, v)))
                if which == "low":
                    low = min(low, lowest)
                else:
                    high = min(high, lowest)
    if not np.isfinite(low) or not np.isfinite(high):
        raise MeasError("no stress cycle selects a weak cell's group")
    return low, high


def measure_run(folder, tag, log_text, setting, cells, values, cyc, vdd):
    """One run's results from its log and wave file."""
    states = cell_states(log_text, vdd)
    weak_flipped, good = flips(states, values, set(cells))
    columns = sorted({col for _, col in cells})
    wave = m.read_wave(str(Path(folder) / f"stress_{tag}.dat"),
                       ["clk"] + [f"q{b}" for b in range(schedule.BITS)] + [f"wlf_{r}" for r in range(ROWS)]
                       + [f"{s}{c}" for c in columns for s in ("bl", "blb")])
    wave.columns.update({f"wl{r}": wave.col(f"wlf_{r}") for r in range(ROWS)})
    windows = m.cycle_windows(wave, cyc, vdd)
    read_back, other = reads(wave, cyc, windows, cells, vdd)
    on, fewest, wrong = stress_figures(wave, cyc, windows, setting, vdd)
    low, high = pair_levels(wave, cyc, windows, setting, cells, values)
    return {"detected": weak_flipped & read_back, "good": good, "read_wrong": other, "wl_on": on,
            "rows": fewest, "rows_wrong": wrong, "low": low, "high": high}


def combine(results, cells, setting, ohms):
    """The bench's figures from the runs' results."""
    if not results:
        raise MeasError("no run")
    detected = set(cells)
    for r in results:
        detected &= r["detected"]
    return {
        "weak_detected": len(detected),
        "good_flipped": sum(r["good"] for r in results),
        "good_read_wrong": sum(r["read_wrong"] for r in results),
        "pair_low_mv": min(r["low"] for r in results) * 1e3,
        "pair_high_mv": min(r["high"] for r in results) * 1e3,
        "stress_wl_on_ps": max(r["wl_on"] for r in results) * 1e12,
        "stress_rows": min(r["rows"] for r in results),
        "stress_rows_wrong": sum(r["rows_wrong"] for r in results),
        "stress_n": setting.n,
        "stress_k": setting.k,
        "stress_groups": len(groups(setting, cells)),
        "r_weak_kohm": ohms / 1e3,
    }


# ---------------------------------------------------------------- the bench

def settings(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    for name in ("dir", "header", "netlist", "vdd", "temp", "corner"):
        parser.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--by-process", action="store_true",
                        help="take the setting of the corner's process (SIGNOFF_PROCESS), for the crossings' corners")
    args = parser.parse_args(argv)
    if args.by_process:
        process = os.environ.get("SIGNOFF_PROCESS")
        if process not in SETTINGS:
            raise MeasError(f"--by-process: no stress setting for process {process!r}; SETTINGS has {', '.join(SETTINGS)}")
        args.corner = process
    for name in ("dir", "header", "netlist", "vdd", "corner"):
        if not getattr(args, name):
            raise MeasError(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
    for name in ("header", "netlist"):
        if not os.path.isfile(getattr(args, name)):
            raise MeasError(f"no {name} file {getattr(args, name)}")
    if not os.path.isdir(args.dir):
        raise MeasError(f"no run folder {args.dir}")
    try:
        args.vdd = float(args.vdd)
    except ValueError:
        raise MeasError(f"the supply {args.vdd!r} is not a number") from None
    if not 0.5 < args.vdd < 5:
        raise MeasError(f"the supply {args.vdd} V is out of any sense")
    try:
        args.temp = float(args.temp) if args.temp is not None else None
    except ValueError:
        raise MeasError(f"the temperature {args.temp!r} is not a number") from None
    if args.corner not in SETTINGS:
        raise MeasError(f"no stress setting for corner {args.corner!r}; SETTINGS has {', '.join(SETTINGS)}")
    return args


def prepare(folder, netlist, pdk_root, weak):
    folder = Path(folder)
    (folder / "lib.spice").write_text(library(netlist, pdk_root, weak))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def run_stress(folder, header, vdd, setting, cells, values, tag, title):
    """Write and run one run's deck; its results."""
    cyc = cycles(setting, cells, values)
    (Path(folder) / f"stim_{tag}.spice").write_text(stim_text(cyc))
    columns = sorted({col for _, col in cells})
    log_text = run_deck(folder, tag, deck(title, header, vdd, values, cyc, columns, tag))
    return measure_run(folder, tag, log_text, setting, cells, values, cyc, vdd)


# ---------------------------------------------------------------- the sweep (outside CI)
# make sweep (tools/stress_sweep.py) runs this bench through signoff sim with STRESS_SWEEP
# set: at the corner, for each setting of SWEEP_SETTINGS, a weak cell in every column of the
# first minority row of the first group, each with its own R_weak from SWEEP_GRID, one
# stress; the threshold is the largest R_weak that still flips, with every smaller one
# flipped, above those left between their states (so low an R_weak that Q = QB holds); a
# second run splits the bracket in 16 more (four halvings in one run); the snm bench at the
# corner gives the read SNM that the threshold leaves.

SWEEP_SETTINGS = (Setting(2, 1), Setting(4, 3), Setting(8, 6), Setting(8, 7), Setting(16, 14))
SWEEP_GRID = tuple(float(r) for r in np.geomspace(40e3, 2e6, COLS))   # ohm, 30% apart


def threshold(results):
    """(largest R flipped below which all flipped, smallest R not flipped, monotonic) from
    [(R, flipped)]; None where there is none."""
    results = sorted(results)
    flags = [f for _, f in results]
    lead = next((i for i, f in enumerate(flags) if not f), len(flags))
    monotonic = not any(flags[lead:])
    low = results[lead - 1][0] if lead else None
    high = results[lead][0] if lead < len(results) else None
    return low, high, monotonic


def sweep_run(folder, header, vdd, setting, grid, tag):
    """One stress of the first group with weak cells {(row k, col): R}; (flips, figures)."""
    row = setting.k
    weak = {(row, c): r for c, r in enumerate(grid)}
    (Path(folder) / "lib.spice").write_text(library(SWEEP_NETLIST[0], SWEEP_NETLIST[1], weak))
    values = {(r, c): background(setting, r, c) for r in range(ROWS) for c in range(COLS)}
    cyc = [Cycle("N", tm=0), Cycle("S", addr=0, data=setting.mask, tm=1), Cycle("N", tm=1)]
    (Path(folder) / f"stim_{tag}.spice").write_text(stim_text(cyc))
    cells = [(row, 0), (row, 1)]
    log_text = run_deck(folder, tag, deck(f"UMARS weak-cell stress sweep, {tag}", header, vdd, values, cyc,
                                          [0, 1], tag))
    states = cell_states(log_text, vdd)
    flipped, good = flips(states, values, set(weak))
    middle = [r for cell, r in weak.items() if states[cell] is None]
    wave = m.read_wave(str(Path(folder) / f"stress_{tag}.dat"),
                       ["clk"] + [f"wlf_{r}" for r in range(ROWS)] + ["bl0", "blb0", "bl1", "blb1"])
    wave.columns.update({f"wl{r}": wave.col(f"wlf_{r}") for r in range(ROWS)})
    windows = m.cycle_windows(wave, cyc, vdd)
    on, _, _ = stress_figures(wave, cyc, windows, setting, vdd)
    low, high = pair_levels(wave, cyc, windows, setting, cells, values)
    return [(r, (row, c) in flipped) for c, r in enumerate(grid)], {
        "good_flipped": good, "wl_on_ps": on * 1e12, "pair_low_mv": low * 1e3, "pair_high_mv": high * 1e3,
        "middle_ohm": sorted(middle)}


def snm_at(folder, header, netlist, ohms):
    """The snm bench at the corner with R_weak = ohms: (read_snm_mv, read_snm_weak_mv)."""
    text = (ROOT / "benches" / "snm.sp").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"(?m)^\.param\s+r_weak\s*=.*$", f".param r_weak={ohms:.6g}", body)
    if count != 1:
        raise MeasError("benches/snm.sp has no single '.param r_weak' line")
    log_text = run_deck(folder, f"snm_{ohms:.0f}", f"{title}\n.include {header}\n.include {netlist}\n{body}")
    found = dict(re.findall(r"^(read_snm(?:_weak)?_mv)\s*=\s*(\S+)", log_text, flags=re.M))
    if set(found) != {"read_snm_mv", "read_snm_weak_mv"}:
        raise MeasError(f"the snm run at R_weak = {ohms:.6g} printed no read SNM")
    return float(found["read_snm_mv"]), float(found["read_snm_weak_mv"])


SWEEP_NETLIST = [None, None]


def sweep(args):
    """The sweep at the corner; writes sweep.json in the run folder and prints how many
    settings it swept."""
    import json
    folder = Path(args.dir).resolve()
    header = Path(args.header).resolve()
    SWEEP_NETLIST[:] = [args.netlist, args.pdk_root]
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    rows = []
    for setting in SWEEP_SETTINGS:
        setting.check()
        tag = f"n{setting.n}_k{setting.k}"
        coarse, figures = sweep_run(folder, header, args.vdd, setting, SWEEP_GRID, tag)
        middle = figures.pop("middle_ohm")
        # a weak cell left between its states (R_weak so low that Q = QB holds) is not a flip;
        # the threshold is taken above them
        low, high, monotonic = threshold([x for x in coarse if x[0] not in middle])
        fine = []
        if low is not None and high is not None and monotonic:
            grid = tuple(float(r) for r in np.geomspace(low, high, COLS + 2)[1:-1])
            fine, more = sweep_run(folder, header, args.vdd, setting, grid, tag + "_fine")
            middle += more["middle_ohm"]
            fine = [x for x in fine if x[0] not in more["middle_ohm"]]
            low2, high2, _ = threshold(fine + [(low, True), (high, False)])
            low, high = low2, high2
        snm = snm_at(folder, header, args.netlist, low) if low is not None else None
        rows.append({"n": setting.n, "k": setting.k, "coarse": coarse, "fine": fine, "middle_ohm": sorted(middle),
                     "threshold_ohm": low,
                     "above_ohm": high, "monotonic": monotonic, "read_snm_mv": snm[0] if snm else None,
                     "read_snm_weak_mv": snm[1] if snm else None, **figures})
    nominal = snm_at(folder, header, args.netlist, r_weak((ROOT / "benches" / "snm.sp").read_text()))
    (folder / "sweep.json").write_text(json.dumps(
        {"corner": args.corner, "vdd": args.vdd, "temp": args.temp, "r_weak_ohm":
         r_weak((ROOT / "benches" / "snm.sp").read_text()), "read_snm_mv": nominal[0],
         "read_snm_weak_mv": nominal[1], "settings": rows}, indent=1) + "\n")
    m.report({"sweep_settings": len(rows)})


def main(argv=None):
    args = settings(argv)
    if os.environ.get("STRESS_SWEEP"):
        return sweep(args)
    folder, vdd = Path(args.dir).resolve(), args.vdd
    setting = SETTINGS[args.corner].check()
    ohms = r_weak((ROOT / "benches" / "snm.sp").read_text())
    cells = weak_cells(setting)
    prepare(folder, args.netlist, args.pdk_root, {cell: ohms for cell in cells})
    base = {(r, c): background(setting, r, c) for r in range(ROWS) for c in range(COLS)}
    results = []
    for tag, values in (("background", base), ("complement", {cell: 1 - v for cell, v in base.items()})):
        results.append(run_stress(folder, Path(args.header).resolve(), vdd, setting, cells, values, tag,
                                  f"UMARS weak-cell stress, {tag}, corner {args.corner}, n = {setting.n}, k = {setting.k}"))
    figures = combine(results, cells, setting, ohms)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60
    m.report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"stress.py: error: {error}", file=sys.stderr)
        sys.exit(1)
