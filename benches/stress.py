#!/usr/bin/env python3
"""UMARS weak-write bench: the weak-cell test mode on the whole macro, with two weak cells.

    python3 benches/stress.py      (signoff's command bench: SIGNOFF_DIR, _HEADER, _NETLIST,
                                    _VDD and _CORNER set)

The bench copies the sign-off's netlist and puts R_weak (r_weak of benches/snm.sp) between
the storage nodes of two cells, WEAK: A holds 1 and B holds 0 in the checkerboard
background, in different slices, rows and selects; nothing in the product switches it. Every
cell's background is set by initial conditions. One run: a weak write (TM = 1, TS = the
corner's step of benches/weak_column.py, D the complement of the word) to A's word, then to
B's; an idle cycle with TM low, at whose end every cell is read from its nodes; ordinary
reads of the two words.

The copy of umars_top also feeds the write drivers of slices 2 and 3 (LATE) their WDEN
through R_LATE and C_LATE, so that their weak writes start about 300 ps later against the
wordline than those of slices 0 and 1 (review U5); the control's own WDEN and the other
drivers are untouched. Each weak-written word has one good cell on time and two late (A's
word) or two on time and one late (B's), and B itself is written late.

Figures:
  weak_detected     weak cells flipped at their nodes and read back flipped (2 is both)
  weak_flipped      weak cells flipped at their nodes
  good_flipped      cells without R_weak flipped at their nodes, anywhere in the array
  good_flipped_words  of those, the six good cells of the two weak-written words
  good_flipped_late   of those, the three in the late slices
  read_wrong        bits of the two words whose Q differs from the cell's own state
  level_mv          the weak-written line's settled level (at the wordline's fall), highest
                    over the six good cells' columns of those words
  level_least_mv    the same, lowest
  held_least_mv     the held line's lowest level while the wordline is up, over those columns
  wden_after_wl_ps  WDEN at the drivers at VDD/2 less the wordline's far end at VDD/2, weak
                    writes, least (negative: WDEN first)
  wden_late_after_wl_ps  the same for the late drivers, most
  step, r_weak_kohm the setting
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

import gen_stimuli  # noqa: E402  (its pwl and source impedance)
import schedule  # noqa: E402
import umars_meas as m  # noqa: E402
from umars_meas import MeasError  # noqa: E402
from model_fit import kit_cells, subckts  # noqa: E402  (the model bench's netlist reader)
import weak_column  # noqa: E402  (the step of each corner)

ROWS = COLS = 16
SIM_TIMEOUT = 1800     # s, for the run
DUTY = 0.6             # CLK high in the idle and read cycles
# a weak write's own cycle: CLK high 20 ns, so that the pulled line settles (docs/failures.md
# 64); every other cycle at 100 MHz
WEAK_PERIOD, WEAK_DUTY = 40e-9, 0.5
STATE_BEFORE = 0.5e-9  # s: the cells are read this long before the first read's CLK rise
LEVEL_BEFORE = 50e-12  # s: the settled level is taken this long before the wordline falls
PROJECT_SPICE = ("build/xschem/*.spice", "build/spice/umars_array.spice", "spice/umars_rowdec.spice",
                 "spice/umars_replica.spice", "spice/umars_slice.spice", "build/spice/umars_io.spice",
                 "spice/umars_top.spice")
TOP_PORTS = ("CLK CS WE TM TS0 TS1 TS2 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 "
             "VDD_IO VDD_CTL VDD_DEC VDD_ARR VDD_SL VSS").split()
# the weak cells (row, column): slices 1 and 2, selects 2 and 0, rows 5 and 10; the
# checkerboard stores 1 in A and 0 in B, so one weak write pulls a BL and the other a BLB
WEAK = ((5, 6), (10, 8))
LATE = (2, 3)                   # slices whose drivers take WDEN late
R_LATE, C_LATE = 10e3, 25e-15   # that delay: about 300 ps (450 ps with 40 fF, scratch run at tt)


def background(row, col):
    """The checkerboard: 1 where row + column is odd. A word's four bits share a value."""
    return (row + col) & 1


def word(row, col):
    """(address, bit) of a cell: bit i of a word is in column 4i + A[1:0], row A[5:2]."""
    return (row << 2) | (col & 3), col >> 2


def word_cells(row, col):
    """The four cells of the cell's word."""
    return [(row, 4 * bit + (col & 3)) for bit in range(schedule.BITS)]


def check_weak(weak):
    """The weak cells must differ in slice, row and select and store opposite values."""
    (ra, ca), (rb, cb) = weak
    if ra == rb or ca >> 2 == cb >> 2 or ca & 3 == cb & 3:
        raise MeasError(f"the weak cells {weak} share a row, a slice or a select")
    if background(ra, ca) == background(rb, cb):
        raise MeasError(f"the weak cells {weak} store the same value")
    return weak


@dataclass(frozen=True)
class Cycle:
    op: str             # "W" weak write (TM = 1), "N" idle, "R" read
    addr: int = 0
    data: int = 0       # D in a weak write; the expected Q of a read (unused by the stimuli)
    tm: int = 0
    ts: int = 0
    duty: float = DUTY
    period: float = schedule.PERIOD

    @property
    def cs(self):
        return 0 if self.op == "N" else 1

    @property
    def we(self):
        return 1 if self.op == "W" else 0


def cycles(step, weak):
    """A weak write to each weak cell's word (D the complement of its background word), an
    idle cycle with TM low, a read of each word."""
    out = []
    for row, col in weak:
        addr, _ = word(row, col)
        complement = sum((1 - background(r, c)) << (c >> 2) for r, c in word_cells(row, col))
        out.append(Cycle("W", addr, complement, tm=1, ts=step, duty=WEAK_DUTY, period=WEAK_PERIOD))
    out.append(Cycle("N", 0, 0, tm=0))
    out += [Cycle("R", word(row, col)[0]) for row, col in weak]
    return out


def starts(cyc):
    """Each cycle's CLK rise, and the end of the last cycle: cycles of their own periods."""
    out = [schedule.cycle_start(0)]
    for c in cyc:
        if not c.period > 0:
            raise MeasError(f"a cycle's period is {c.period}")
        out.append(out[-1] + c.period)
    return out


def levels(cyc):
    """{pin: [(time, level)]}: inputs change at schedule.INPUT_AT of the cycle before, as
    benches/gen_stimuli.py; TM and TS change only into an idle cycle or the first."""
    pins = {p: [(0.0, 0)] for p in ("CLK", "CS", "WE", "TM", "TS0", "TS1", "TS2")}
    pins |= {f"A{b}": [(0.0, 0)] for b in range(6)} | {f"D{b}": [(0.0, 0)] for b in range(4)}
    setup = schedule.cycle_start(0) - (1 - schedule.INPUT_AT) * schedule.PERIOD
    rise = starts(cyc)
    for index, c in enumerate(cyc):
        if not 0 <= c.ts <= 7:
            raise MeasError(f"cycle {index}: TS = {c.ts} is not a step 0..7")
        if index and (c.tm, c.ts) != (cyc[index - 1].tm, cyc[index - 1].ts) and "N" not in (c.op, cyc[index - 1].op):
            raise MeasError(f"cycle {index}: TM or TS changes between two accesses")
        start = rise[index]
        change = setup if index == 0 else rise[index - 1] + schedule.INPUT_AT * cyc[index - 1].period
        pins["CLK"] += [(start, 1), (start + c.duty * c.period, 0)]
        for pin, value in (("CS", c.cs), ("WE", c.we), ("TM", c.tm)):
            pins[pin].append((change, value))
        for b in range(3):
            pins[f"TS{b}"].append((change, (c.ts >> b) & 1))
        for b in range(6):
            pins[f"A{b}"].append((change, (c.addr >> b) & 1))
        data = c.data if c.op == "W" else 0
        for b in range(4):
            pins[f"D{b}"].append((change, (data >> b) & 1))
    return pins


def stim_text(cyc):
    lines = [f"* written by benches/stress.py: {len(cyc)} cycles", f".param tstop={starts(cyc)[-1]:.4e}"]
    for pin, points in levels(cyc).items():
        node = pin.lower()
        words = gen_stimuli.pwl(points)
        lines.append(f"v{node} src_{node} 0 PWL(")
        lines += [f"+ {' '.join(words[i:i + 6])}" for i in range(0, len(words), 6)]
        lines.append("+ )")
        lines.append(f"r{node} src_{node} {node} {gen_stimuli.RSRC}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- netlists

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


def late_top(body, slices, ohms, farads):
    """umars_top's text with the write drivers of the given slices (by their DL net) on
    WDEN_LATE, behind a resistor and a load from WDEN."""
    lines = re.sub(r"\n\+", " ", body.rstrip("\n")).split("\n")
    found = set()
    for k, line in enumerate(lines):
        words = line.split()
        if not (words and words[-1].lower() == "umars_wdrv" and words[0].lower().startswith("x")):
            continue
        slice_nets = [int(w[2:]) for w in words if re.fullmatch(r"DL\d", w)]
        if len(slice_nets) != 1 or words.count("WDEN") != 1:
            raise MeasError(f"a write driver of umars_top has not one DLn and one WDEN: {line[:70]}")
        found.add(slice_nets[0])
        if slice_nets[0] in slices:
            lines[k] = " ".join("WDEN_LATE" if w == "WDEN" else w for w in words)
    if found != set(range(schedule.BITS)) or not lines[-1].lower().startswith(".ends"):
        raise MeasError(f"umars_top has write drivers on slices {sorted(found)}, not 0-3, or no .ends last")
    return "\n".join(lines[:-1] + [f"* benches/stress.py: WDEN late to the drivers of slices {slices} (review U5)",
                                   f"rlate WDEN WDEN_LATE {ohms:.6g}", f"clate WDEN_LATE VSS {farads:.6g}",
                                   lines[-1]]) + "\n"


def check_ports(body):
    words = re.sub(r"\n\+", " ", body).split("\n")[0].split()
    if [w.upper() for w in words[2:]] != TOP_PORTS:
        raise MeasError(f"umars_top's ports are {' '.join(words[2:])}, not {' '.join(TOP_PORTS)}")


def library(netlist_path, weak):
    """One SPICE text: the sign-off netlist's cells (the extracted slice and the kit's
    standard cells), and the project's blocks that it does not hold (the array with the weak
    cells, the top with WDEN late to the LATE slices)."""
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
    for name in ("umars_top", "umars_array", "umars_bitcell", "umars_wdrv"):
        if name not in given and name not in own:
            raise MeasError(f"no .subckt {name} in the sign-off netlist or the project")
    home = given if "umars_array" in given else own
    home["umars_array"] = weak_array(home["umars_array"], weak)
    home = given if "umars_top" in given else own
    check_ports(home["umars_top"])
    home["umars_top"] = late_top(home["umars_top"], LATE, R_LATE, C_LATE)
    kit_cells(given, list(given.values()) + list(own.values()))
    parts = [f"* cells of the sign-off netlist {netlist_path}"] + list(given.values())
    parts += ["* project blocks"] + list(own.values())
    return "\n".join(parts) + "\n"


# ---------------------------------------------------------------- the deck

def state_time(cyc):
    """The cells are read just before the first read."""
    first = next((i for i, c in enumerate(cyc) if c.op == "R"), None)
    if first is None:
        raise MeasError("no read cycle")
    return starts(cyc)[first] - STATE_BEFORE


def columns(weak):
    return sorted({c for row, col in weak for _, c in word_cells(row, col)})


def deck(title, header, vdd, cyc, weak):
    """Every supply at VDD from the start, so that the initial conditions hold the
    background; cell states by measures; waves by wrdata."""
    lines = [title, f".include {header}", ".include lib.spice", ".include stim.spice"]
    lines += [f"v{s} vdd_{s} 0 {vdd}" for s in ("io", "ctl", "dec", "arr", "sl")]
    lines.append("xtop clk cs we tm ts0 ts1 ts2 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 "
                 "vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 umars_top")
    lines += [f"cq{b} q{b} 0 20f" for b in range(schedule.BITS)]
    for row in range(ROWS):
        for col in range(COLS):
            v = background(row, col)
            lines.append(f".ic v(xtop.xarr.xc_{row}_{col}.q)={v * vdd:g} v(xtop.xarr.xc_{row}_{col}.qb)={(1 - v) * vdd:g}")
    waves = ["clk", "xtop.wden", "xtop.wden_late"]
    waves += [f"q{b}" for b in range(schedule.BITS)] + [f"xtop.xarr.wlf_{r}" for r, _ in weak]
    waves += [f"xtop.{side}{c}" for c in columns(weak) for side in ("bl", "blb")]
    lines.append(".save " + " ".join(f"v({w})" for w in waves))
    nodes = [f"xtop.xarr.xc_{r}_{c}.{n}" for r in range(ROWS) for c in range(COLS) for n in ("q", "qb")]
    lines += [".save " + " ".join(f"v({n})" for n in nodes[k:k + 8]) for k in range(0, len(nodes), 8)]
    # bypass, as in the pattern and read benches: unchanged devices are not re-evaluated
    lines += [".tran 20p {tstop} 0 200p", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option bypass=1", "run"]
    t_state = state_time(cyc)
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
    lines += [f"wrdata stress.dat {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, text):
    path = Path(folder) / "stress.sp"
    path.write_text(text)
    with open(Path(folder) / "stress.log", "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=SIM_TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise MeasError(f"stress.sp ran over {SIM_TIMEOUT} s") from None
    log_text = (Path(folder) / "stress.log").read_text(errors="replace")
    if rc != 0 or re.search(r"^(Error|.*\berror:)", log_text, flags=re.M | re.I):
        raise MeasError(f"stress.sp failed (exit {rc}); see {Path(folder) / 'stress.log'}")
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


def flips(states, weak):
    """(weak cells flipped, a set; good cells flipped, a set). A cell left between its states
    counts against the design either way: a good one as flipped, a weak one as not."""
    if set(states) != {(r, c) for r in range(ROWS) for c in range(COLS)}:
        raise MeasError("the states do not cover the array")
    weak_flipped, good = set(), set()
    for cell, state in states.items():
        value = background(*cell)
        if cell in weak:
            if state == 1 - value:
                weak_flipped.add(cell)
        elif state != value:
            good.add(cell)
    return weak_flipped, good


def q_bits(wave, window, vdd):
    """Q at schedule.Q_SAMPLE of a read's window: [1, 0 or None a bit]."""
    time = window[0] + schedule.Q_SAMPLE * schedule.PERIOD
    out = []
    for bit in range(schedule.BITS):
        value = m.at(wave, f"q{bit}", time)
        out.append(None if m.Q_LOW * vdd < value < m.Q_HIGH * vdd else int(value >= vdd / 2))
    return out


def reads(wave, cyc, windows, weak, states, vdd):
    """(weak cells read back flipped, a set; bits of the words read unlike their cells)."""
    read_cycles = [(c, w) for c, w in zip(cyc, windows) if c.op == "R"]
    if len(read_cycles) != len(weak):
        raise MeasError(f"{len(read_cycles)} reads for {len(weak)} weak cells")
    seen, wrong = set(), 0
    for (c, window), cell in zip(read_cycles, weak):
        addr, bit = word(*cell)
        if c.addr != addr:
            raise MeasError(f"the read of cell {cell} is at address {c.addr}, not {addr}")
        q = q_bits(wave, window, vdd)
        if q[bit] == 1 - background(*cell):
            seen.add(cell)
        wrong += sum(1 for (r, col), value in zip(word_cells(*cell), q) if states[(r, col)] is None
                     or value != states[(r, col)])
    return seen, wrong


def write_figures(wave, cyc, windows, weak, vdd):
    """(settled levels of the good cells' pulled lines, held lines' lowest, WDEN less WL at
    VDD/2 of each weak write on time, the same late) in V, V, s, s."""
    pulled, held, skews, late_skews = [], [], [], []
    writes = [(c, w) for c, w in zip(cyc, windows) if c.op == "W"]
    if len(writes) != len(weak):
        raise MeasError(f"{len(writes)} weak writes for {len(weak)} weak cells")
    for (c, window), cell in zip(writes, weak):
        row = cell[0]
        wl = wave.col(f"wlf_{row}")
        rises = m.crossings(wave.t, wl, vdd / 2, *window, +1)
        if len(rises) == 0:
            raise MeasError(f"the weak write of cell {cell}: wordline {row} never rose")
        falls = m.crossings(wave.t, wl, vdd / 2, rises[0], window[1], -1)
        if len(falls) == 0:
            raise MeasError(f"the weak write of cell {cell}: wordline {row} did not fall within the cycle")
        for name, out in (("wden", skews), ("wden_late", late_skews)):
            enables = m.crossings(wave.t, wave.col(name), vdd / 2, *window, +1)
            if len(enables) == 0:
                raise MeasError(f"the weak write of cell {cell}: {name.upper()} never rose")
            out.append(float(enables[0] - rises[0]))
        inside = (wave.t >= rises[0]) & (wave.t <= falls[0])
        for r, col in word_cells(*cell):
            if (r, col) == cell:
                continue
            # D is the complement: a cell storing 1 has its BL pulled, one storing 0 its BLB
            pull, hold = ("bl", "blb") if background(r, col) == 1 else ("blb", "bl")
            pulled.append(m.at(wave, f"{pull}{col}", falls[0] - LEVEL_BEFORE))
            h = wave.col(f"{hold}{col}")
            held.append(float(min(np.min(h[inside], initial=np.inf), *np.interp((rises[0], falls[0]), wave.t, h))))
    return pulled, held, skews, late_skews


def cycle_windows(wave, cyc, vdd):
    """(start, end) of each cycle, from its CLK rise through VDD/2 near the schedule's, for
    that cycle's own period; the last ends no later than the time axis."""
    rise = starts(cyc)
    if wave.t[0] > rise[0] - schedule.PERIOD / 4 or wave.t[-1] < rise[-1] * (1 - 1e-9):
        raise MeasError(f"the waves cover {wave.t[0] * 1e9:.3f} to {wave.t[-1] * 1e9:.3f} ns, but the "
                        f"schedule runs from {rise[0] * 1e9:.3f} to {rise[-1] * 1e9:.3f} ns")
    out = []
    for k, c in enumerate(cyc):
        found = m.crossings(wave.t, wave.col("clk"), vdd / 2, rise[k] - schedule.PERIOD / 4,
                            rise[k] + schedule.PERIOD / 4, +1)
        if len(found) == 0:
            raise MeasError(f"cycle {k}: no CLK rise through VDD/2 near {rise[k] * 1e9:.3f} ns")
        start = float(found[0])
        out.append((start, min(start + c.period, float(wave.t[-1]))))
    return out


def measure(folder, log_text, cyc, weak, vdd):
    states = cell_states(log_text, vdd)
    weak_flipped, good = flips(states, set(weak))
    names = ["clk", "wden", "wden_late"] + [f"q{b}" for b in range(schedule.BITS)]
    names += [f"wlf_{r}" for r, _ in weak] + [f"{s}{c}" for c in columns(weak) for s in ("bl", "blb")]
    wave = m.read_wave(str(Path(folder) / "stress.dat"), names)
    windows = cycle_windows(wave, cyc, vdd)
    seen, wrong = reads(wave, cyc, windows, weak, states, vdd)
    pulled, held, skews, late_skews = write_figures(wave, cyc, windows, weak, vdd)
    in_words = {cell for w in weak for cell in word_cells(*w)} - set(weak)
    late = {(r, c) for r, c in in_words if c >> 2 in LATE}
    return {"weak_detected": len(weak_flipped & seen), "weak_flipped": len(weak_flipped),
            "good_flipped": len(good), "good_flipped_words": len(good & in_words),
            "good_flipped_late": len(good & late), "read_wrong": wrong,
            "level_mv": max(pulled) * 1e3, "level_least_mv": min(pulled) * 1e3,
            "held_least_mv": min(held) * 1e3, "wden_after_wl_ps": min(skews) * 1e12,
            "wden_late_after_wl_ps": max(late_skews) * 1e12}


# ---------------------------------------------------------------- the bench

def settings(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    for name in ("dir", "header", "netlist", "vdd", "corner"):
        parser.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}"))
    parser.add_argument("--by-process", action="store_true",
                        help="take the step of the corner's process (SIGNOFF_PROCESS), for the crossings' corners")
    args = parser.parse_args(argv)
    if args.by_process:
        args.corner = os.environ.get("SIGNOFF_PROCESS")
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
        args.step = weak_column.step_for(args.corner)
    except weak_column.BenchError as error:
        raise MeasError(str(error)) from None
    return args


def main(argv=None):
    args = settings(argv)
    folder = Path(args.dir).resolve()
    weak = check_weak(WEAK)
    try:
        ohms = weak_column.r_weak_of((ROOT / "benches" / "snm.sp").read_text())
    except weak_column.BenchError as error:
        raise MeasError(str(error)) from None
    (folder / "lib.spice").write_text(library(args.netlist, {cell: ohms for cell in weak}))
    cyc = cycles(args.step, weak)
    (folder / "stim.spice").write_text(stim_text(cyc))
    title = f"UMARS weak write, corner {args.corner}, step {args.step}"
    log_text = run_deck(folder, deck(title, Path(args.header).resolve(), args.vdd, cyc, weak))
    figures = measure(folder, log_text, cyc, weak, args.vdd)
    figures |= {"step": args.step, "r_weak_kohm": ohms / 1e3}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60
    m.report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"stress.py: error: {error}", file=sys.stderr)
        sys.exit(1)
