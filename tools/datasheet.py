#!/usr/bin/env python3
"""UMARS datasheet: the figure tables of docs/datasheet.md and its plots, from a sign-off run.

    make datasheet
    python3 tools/datasheet.py [--run build/signoff/umars] [--slice-run build/signoff/slice]
                               [--read-dat FILE] [--optional "model logic flow"] [--no-plots]

The figures are read, never judged: a spec row's value from the run's spec/values.csv,
and a figure with no row from what its bench printed ("name = number") in the run's
folder spec/BENCH/CORNER. A missing file or figure is an error, unless the figure's bench
(or the figure itself, BENCH.NAME) is listed with --optional: then its cell says 'not in
this run'. The write energy by supply group is measured here, on the tt read bench's
read.dat. Only the text between the generated markers of the datasheet is replaced.
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_stimuli  # noqa: E402
import schedule  # noqa: E402
import umars_meas as meas  # noqa: E402

NOT_IN_RUN = "not in this run"
GROUPS = (("io", "umars_io", "VDD_IO"), ("ctl", "control", "VDD_CTL"),
          ("dec", "row decoder", "VDD_DEC"), ("arr", "array and replica", "VDD_ARR"),
          ("sl", "slices and write drivers", "VDD_SL"))
HEADER = ["row", "where", "value", "unit", "netlist"]
BITCELL_UM2 = 3.0 * 4.0     # the bitcell's footprint budget (architecture); not drawn yet
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODEL_FIGURES = ["access_error_pct", "i_read_ua", "c_bl_ff", "c_rbl_ff", "n_rep", "v_trip_v",
                 "t_rep_ps", "t_det_ps", "dvbl_mv", "dvdl_mv", "sigma_os_mv", "mean_os_mv",
                 "margin_mv"]


class SheetError(Exception):
    pass


class Missing:
    """A figure that an optional bench has not printed in this run."""

    def __str__(self):
        return NOT_IN_RUN


# ---------------------------------------------------------------- inputs

def need_file(path, what):
    if not Path(path).is_file():
        raise SheetError(f"missing {what}: {path}")
    return Path(path)


def load_config(path, root=ROOT):
    """A signoff configuration with its includes (one file or a list) merged:
    {'corner': [...], 'spec': [...], ...}."""
    merged = read_config(path, root)
    if not merged["corner"]:
        raise SheetError(f"{path}: no [[corner]]")
    return merged


def read_config(path, root):
    path = need_file(path, "sign-off configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": []}
    include = data.get("include", [])
    for one in [include] if isinstance(include, str) else include:
        for key, value in read_config(Path(root) / one, root).items():
            merged.setdefault(key, [])
            merged[key] += value if isinstance(value, list) else []
    for key in merged:
        merged[key] += data.get(key, [])
    merged["name"] = data.get("name", path.stem)
    return merged


def parse_where(where):
    """'sf, 3sigma of 40 samples' -> ('sf', '3sigma', 40); 'tt' -> ('tt', None, None); a row
    run at conditions or one sample of a row that every sample must hold, 'tt state=0' or
    'ff sample 1', -> the corner alone: its values at a corner are all of those."""
    parts = [p.strip() for p in where.split(",")]
    if len(parts) == 1 and re.fullmatch(r"the .+ of \S+", parts[0]):
        return parts[0], None, None     # a layout figure: 'the bounding box of umars_slice'
    if len(parts) == 1 and parts[0]:
        corner, rest = (parts[0].split(None, 1) + [""])[:2]
        if not re.fullmatch(r"(\s*(\w+=\S+|sample \d+))*", rest):
            raise SheetError(f"cannot read the 'where' field {where!r}")
        return corner, None, None
    match = re.fullmatch(r"(\S+) of (\d+) samples", parts[1]) if len(parts) == 2 else None
    if not match:
        raise SheetError(f"cannot read the 'where' field {where!r}")
    return parts[0], match.group(1), int(match.group(2))


def read_values(path):
    """The rows of signoff's spec/values.csv: [{row, corner, statistic, samples, value, unit, netlist}]."""
    path = need_file(path, "values file (signoff's spec/values.csv)")
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != HEADER:
            raise SheetError(f"{path}: the header is {header}, not {','.join(HEADER)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise SheetError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise SheetError(f"{path} line {number}: the value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise SheetError(f"{path} line {number}: the value is {fields[2]}")
            corner, statistic, samples = parse_where(fields[1])
            rows.append({"row": fields[0], "corner": corner, "statistic": statistic,
                         "samples": samples, "value": value, "unit": fields[3], "netlist": fields[4]})
    if not rows:
        raise SheetError(f"{path} holds no figure")
    return rows


def read_report(path):
    path = need_file(path, "sign-off report (report.json of a whole `signoff run`)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise SheetError(f"{path} holds no verdict")
    return report


def drawn_size(gds, cell):
    """Width and height of a drawn cell, um, from its GDS's bounding box (the sign-off's
    report gives its area and wiring, not its sides)."""
    if not gds.is_file():
        raise SheetError(f"no layout {gds}: build it first (make layout)")
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise SheetError(f"{gds} has no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


def report_figure(report, name, path):
    """A figure of report.json: the value under the key NAME, or of an entry whose name or
    figure is NAME, anywhere in the report; every match must agree."""
    found = []

    def walk(node):
        if isinstance(node, dict):
            for key, value in node.items():
                if key == name and isinstance(value, (int, float)) and not isinstance(value, bool):
                    found.append(float(value))
                walk(value)
            if name in (node.get("name"), node.get("figure")) and isinstance(node.get("value"), (int, float)):
                found.append(float(node["value"]))
        elif isinstance(node, list):
            for item in node:
                walk(item)

    walk(report)
    if not found:
        raise SheetError(f"{path} has no figure {name}")
    if max(found) - min(found) > 1e-9 * max(1.0, abs(max(found))):
        raise SheetError(f"{path} gives {name} as {sorted(set(found))}: more than one value")
    return found[0]


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed(folder, name):
    """The value a bench printed as 'name = number' in its run folder: post.log, run.log,
    or a command bench's command.log."""
    values = []
    for log in ("post.log", "run.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match and match.group(1) == name:
                    values.append(float(match.group(2)))
    if not values:
        return None
    if len(set(values)) > 1:
        raise SheetError(f"{folder}: {name} is printed {len(values)} times with different values")
    return values[0]


def energy_budget(path):
    """{group key: (budget fJ, floor fJ)} and the total, from the table of docs/energy.md."""
    path = need_file(path, "energy table")
    lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    if not lines or "budget, fJ" not in lines[0]:
        raise SheetError(f"{path}: no table with a 'budget, fJ' column")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    b, f = head.index("budget, fJ"), head.index("floor, fJ")

    def number(text, what):
        text = text.replace("about", "").strip()
        try:
            return sum(float(part) for part in text.split("+"))
        except ValueError:
            raise SheetError(f"{path}: the {what} {text!r} is not a number or a sum") from None

    table = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        key = ["total"] if cells[0] == "total" else [k for k, _, pin in GROUPS if f"({pin})" in cells[0]]
        if key:
            table[key[0]] = (number(cells[b], f"budget of {cells[0]}"), number(cells[f], f"floor of {cells[0]}"))
    missing = [k for k in [g[0] for g in GROUPS] + ["total"] if k not in table]
    if missing:
        raise SheetError(f"{path}: the energy table has no line for {', '.join(missing)}")
    return table


# ---------------------------------------------------------------- the run

LAYOUT_LINE = re.compile(r"^\*\s+(\S+), extracted by\b")
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")


class Run:
    """A sign-off run's figures, read by spec row or by bench figure."""

    def __init__(self, config, values, folder, optional=(), source=""):
        self.config = config
        self.values = values
        self.folder = Path(folder) if folder else None
        self.optional = set(optional)
        self.source = source
        self.corners = [c["name"] for c in config["corner"]]
        self.vdd = {c["name"]: float(c["vdd"]) for c in config["corner"]}
        self.specs = {s["name"]: s for s in config["spec"]}
        self.missing = set()

    def is_optional(self, figure):
        return figure in self.optional or figure.split(".")[0] in self.optional

    def spec(self, row):
        if row not in self.specs:
            raise SheetError(f"the configuration has no spec row {row}")
        return self.specs[row]

    def row_corners(self, row):
        spec = self.spec(row)
        if "corners" in spec:
            return spec["corners"]
        return ["tt"] if "samples" in spec else self.corners     # mismatch runs at typical

    def row_values(self, row, corner):
        """Every value of a spec row at a corner (two for a 3sigma row), or Missing."""
        spec = self.spec(row)
        found = [v for v in self.values if v["row"] == row and v["corner"] == corner]
        if not found:
            if self.is_optional(spec["figure"]):
                self.missing.add(spec["figure"])
                return Missing()
            raise SheetError(f"the run has no value of row {row} ({spec['figure']}) at {corner}")
        return found

    def row(self, row, corner):
        """The one value of a spec row at a corner: (value, netlist), or Missing."""
        found = self.row_values(row, corner)
        if isinstance(found, Missing):
            return found
        if len(found) != 1:
            raise SheetError(f"row {row} has {len(found)} values at {corner}, where one was expected")
        return found[0]["value"], found[0]["netlist"]

    def layout_blocks(self, bench):
        """The blocks that a bench's runs simulated from their extracted layout, as each run's
        own netlist (spec/BENCH/CORNER/cells.spice) says ('* NAME, extracted by ...'), or
        Missing. A run folder without its cells.spice is an error."""
        folder = self.folder / "spec" / bench if self.folder else None
        runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder and folder.is_dir() else []
        if not runs:
            if self.is_optional(bench):
                self.missing.add(bench)
                return Missing()
            raise SheetError(f"the run has no folder of bench {bench} under {self.folder}/spec")
        blocks = set()
        for run in runs:
            netlist = run / "cells.spice"
            if not netlist.is_file():
                raise SheetError(f"cannot tell what {run} simulated from layout: no {netlist}")
            for line in netlist.read_text().splitlines():
                found = LAYOUT_LINE.match(line)
                if found:
                    blocks.add(found.group(1))
        return sorted(blocks)

    def figure(self, figure, corner):
        """A bench figure: through its spec row (nominal, no statistic) if it has one,
        else as its bench printed it in spec/BENCH/CORNER. (value, netlist) or Missing."""
        rows = [s["name"] for s in self.config["spec"] if s["figure"] == figure
                and "statistic" not in s and "samples" not in s
                and corner in s.get("corners", self.corners)]
        for row in rows:
            found = [v for v in self.values if v["row"] == row and v["corner"] == corner]
            if len(found) == 1:
                return found[0]["value"], found[0]["netlist"]
        bench, name = figure.split(".", 1)
        folder = self.folder / "spec" / bench / corner if self.folder else None
        value = printed(folder, name) if folder and folder.is_dir() else None
        if value is not None:
            netlists = {v["netlist"] for v in self.values if v["corner"] == corner
                        and self.specs.get(v["row"], {}).get("figure", "").startswith(bench + ".")}
            return value, "/".join(sorted(netlists)) or "as printed by the bench"
        if self.is_optional(figure):
            self.missing.add(figure)
            return Missing()
        where = f" nor printed in {folder}" if folder else ""
        named = f"its row {', '.join(rows)}" if rows else "a spec row"
        raise SheetError(f"the run has no figure {figure} at {corner}: no value of {named} in values.csv{where}")


# ---------------------------------------------------------------- formatting

def fmt(value, digits=3):
    if isinstance(value, Missing):
        return NOT_IN_RUN
    if value == round(value) and abs(value) < 1e6:
        return str(int(round(value)))
    if abs(value) >= 100:
        return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.1f}"
    return f"{value:#.{digits}g}".rstrip(".")


def limit_text(spec):
    words = []
    if "min" in spec:
        words.append(f"at least {spec['min']:g}")
    if "max" in spec:
        words.append(f"at most {spec['max']:g}")
    text = " and ".join(words)
    if spec.get("stretch"):
        text = f"target: {text}" if text else "(printed)"
    return text or "-"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return lines


# ---------------------------------------------------------------- the generated blocks

RESULT_ROWS = [
    ("pattern", "pattern: bits wrong (checkerboard and inverse, every row and select)"),
    ("pattern_rows", "pattern: rows covered"),
    ("pattern_selects", "pattern: column selects covered"),
    ("access", "read access, CLK to Q at 50%, 20 fF, worst timed read, ns"),
    ("access_stretch", "read access, stretch target at tt, ns"),
    ("dvbl", "bitline differential at the sense enable, least, mV"),
    ("dvdl", "data-line differential at the sense enable, least, mV"),
    ("offset", "sense-amplifier input offset, untrimmed, sigma over the seeds, mV"),
    ("read_snm", "bitcell read SNM, nominal devices, mV"),
    ("snm_halfselect", "read SNM with mismatch, mean less and plus 3 sigma, mV"),
    ("snm_halfselect_sigma", "read SNM with mismatch, sigma, mV"),
    ("read_energy", "read energy a read, pJ"),
    ("read_errors", "read bench: bits read wrong"),
    ("walk", "walk: bits wrong at addresses 0, 1, 2, 4, 8, 16, 32"),
    ("powerup", "power-up from two forced states: bits wrong"),
    ("powerup_precharge", "power-up: forced start to precharge on, ns"),
    ("wl_pulses", "wordline pulses in one cycle, most"),
    ("wl_unselected", "unselected wordline, largest, mV"),
    ("pch_overlap", "precharge on while a wordline is high, ps"),
    ("idle_wordline", "wordline pulses in idle cycles (CS low)"),
    ("idle_q", "Q bits that change in idle cycles"),
    ("pch_after_write", "precharge on before the next CLK rise after a 60%-duty write, ns"),
    ("stress_weak_detected", "test mode: weak cells detected (flipped and read back), of 2"),
    ("stress_no_false_flip", "test mode: good cells flipped by the weak writes"),
    ("stress_no_false_flip_mismatch", "test mode: good cells flipped by the weak writes, 3 seeds"),
    ("stress_no_false_flip_late", "test mode: good cells flipped in the slices with WDEN 300 ps late"),
    ("stress_level_least", "test mode: weak-written line as the wordline falls, good cells, lowest, mV"),
    ("stress_held", "test mode: held line while the wordline is up, lowest, mV"),
    ("weak_seeds_written", "test mode: good cells written, one column, 40 seeds"),
    ("weak_seeds_4sigma", "test mode: settled level less write trip, mean less 4 sigma of 40 seeds, mV"),
]

TIMING_ROWS = [
    ("access", "CLK to Q at 50%, 20 fF (worst timed read)", "ns"),
    ("clk_wlen", "CLK to WLEN", "ns"),
    ("t_rep", "wordline far end to RBL at 50% (t_rep), least", "ps"),
    ("t_det", "RBL at 50% to SAE at 50% (t_det), worst", "ps"),
    ("wl_on", "wordline far end above VDD/2, worst", "ps"),
    ("sense_time", "SAE to SA_done, 100 mV in, nominal devices", "ps"),
    ("swing_target", "bitline swing when the wordline turns off", "mV"),
    ("rbl_min", "lowest RBL", "mV"),
]


def netlists_of(cells):
    kinds = sorted({c for c in cells if c})
    return ", ".join(kinds) if kinds else "-"


def corner_cells(run, row):
    """(cells by corner, netlists) of a spec row: '-' where the row is not run."""
    cells, kinds = [], []
    for corner in run.corners:
        if corner not in run.row_corners(row):
            cells.append("-")
            continue
        found = run.row_values(row, corner)
        if isinstance(found, Missing):
            cells.append(NOT_IN_RUN)
            continue
        values = sorted(v["value"] for v in found)
        cells.append(" to ".join(fmt(v) for v in values))
        kinds += [v["netlist"] for v in found]
    return cells, netlists_of(kinds)


def from_layout(run, row):
    """The blocks that a row's bench simulated from layout, read from its runs' netlists."""
    blocks = run.layout_blocks(run.spec(row)["figure"].split(".")[0])
    if isinstance(blocks, Missing):
        return NOT_IN_RUN
    if not blocks:
        return "none (all schematic)"
    kit = [b for b in blocks if KIT_CELL.fullmatch(b)]
    own = [b for b in blocks if b not in kit]
    return ", ".join(own + [f"{len(kit)} kit cells (sky130_fd_sc_hd)"] * bool(kit))


def block_results(run):
    rows = []
    for row, label in RESULT_ROWS:
        cells, kinds = corner_cells(run, row)
        rows.append([label, row, limit_text(run.spec(row)), *cells, kinds, from_layout(run, row)])
    corner_head = [f"{c} ({fmt(run.vdd[c])} V, {fmt(next(x['temp'] for x in run.config['corner'] if x['name'] == c))} C)"
                   for c in run.corners]
    return table(["figure", "row", "limit", *corner_head, "signoff's label", "from layout (the run's cells.spice)"],
                 rows)


def block_timing(run):
    rows = []
    for row, label, unit in TIMING_ROWS:
        cells, kinds = corner_cells(run, row)
        rows.append([f"{label}, {unit}", limit_text(run.spec(row)), *cells, kinds])
    lines = table(["figure", "limit or target", *run.corners, "netlist"], rows)
    return lines


def applied_timing():
    """What the whole-circuit benches apply, from benches/schedule.py and gen_stimuli.py."""
    period = schedule.PERIOD
    setup = (1 - schedule.INPUT_AT) * period
    hold = schedule.INPUT_AT * period
    duties = sorted({c.duty for c in schedule.read_cycles() + schedule.pattern_cycles()})
    rows = [
        ["CLK period", f"{period * 1e9:g} ns ({1 / period / 1e6:g} MHz)"],
        ["CLK high", " and ".join(f"{d * 100:g}%" for d in duties) + " of the period"],
        ["edge of every input, 0 to 100%", f"{schedule.EDGE * 1e12:g} ps, behind {gen_stimuli.RSRC} ohm"],
        ["CS, WE, A, D change (centre of the edge)", f"{schedule.INPUT_AT * period * 1e9:g} ns after each CLK rise"],
        ["setup applied before the CLK rise (50% to 50%)", f"{setup * 1e9:g} ns"],
        ["hold applied after the CLK rise (50% to 50%)", f"{hold * 1e9:g} ns; after the CLK fall: "
         + ", ".join(f"{(schedule.INPUT_AT - d) * period * 1e9:g} ns at {d * 100:g}% high" for d in duties)],
        ["Q judged at", f"{schedule.Q_SAMPLE * period * 1e9:g} ns after the CLK rise"],
    ]
    return table(["condition", "applied"], rows)


def write_energy(path, vdd, cycles=None):
    """{group: fJ} mean over the read bench's writes of VDD x each group's charge in the cycle,
    and the number of writes."""
    cycles = cycles or schedule.read_cycles()
    try:
        wave = meas.read_wave(str(need_file(path, "read bench waveform (read.dat)")),
                              ["time", "clk"] + [f"i_{g}" for g, _, _ in GROUPS])
        windows = meas.cycle_windows(wave, cycles, vdd)
        writes = [w for c, w in zip(cycles, windows) if c.op == "W"]
        if not writes:
            raise SheetError("the read schedule has no write")
        energy = {g: float(np.mean([vdd * meas.integral(wave, f"i_{g}", *w) for w in writes])) * 1e15
                  for g, _, _ in GROUPS}
    except meas.MeasError as error:
        raise SheetError(str(error)) from None
    return energy, len(writes)


def block_energy(run, budget, writes, wave_kind):
    write, count = writes
    rows = []
    total = 0.0
    kinds = []
    for key, name, pin in GROUPS:
        found = run.row(f"energy_{key}", "tt")
        if isinstance(found, Missing):
            raise SheetError(f"the run has no read energy of the group {key} (row energy_{key})")
        value, kind = found
        kinds.append(kind)
        total += value
        rows.append([f"{name} ({pin})", fmt(budget[key][0]), fmt(budget[key][1]), fmt(value * 1e3), fmt(write[key])])
    read_total, kind = run.row("read_energy", "tt")
    kinds.append(kind)
    if abs(read_total - total) > 0.01 * read_total:
        raise SheetError(f"the groups' read energy sums to {total:.4g} pJ, but row read_energy is {read_total:.4g} pJ")
    rows.append(["total", fmt(budget["total"][0]), fmt(budget["total"][1]), fmt(read_total * 1e3),
                 fmt(sum(write.values()))])
    lines = table(["group (supply pin)", "budget, fJ", "floor, fJ", "read, fJ", "write, fJ"], rows)
    reads = sum(1 for c in schedule.pattern_cycles() if c.op == "R")
    lines += ["", f"Read: the pattern bench at tt, mean over its {reads} reads, half of which turn Q over "
              f"({netlists_of(kinds)}). Write: the read bench at tt, mean over its {count} writes "
              f"({wave_kind}; measured by tools/datasheet.py on its read.dat). Limit: read energy at most "
              f"{run.spec('read_energy')['max']:g} pJ at tt."]
    return lines


def block_error_budget(run):
    rows = []
    for name in MODEL_FIGURES:
        cells, kinds = [], []
        for corner in run.corners:
            found = run.figure(f"model.{name}", corner)
            cells.append(fmt(found) if isinstance(found, Missing) else fmt(found[0]))
            kinds += [] if isinstance(found, Missing) else [found[1]]
        rows.append([name, *cells, netlists_of(kinds)])
    lines = table(["model figure", *run.corners, "netlist"], rows)
    spec = run.spec("model_agreement")
    lines += ["", f"Limit: access_error_pct {limit_text(spec)} at {', '.join(spec.get('corners', run.corners))}."]
    return lines


def block_logic(run):
    rows = []
    for row in ("logic_bench", "logic_reset", "flow_violations", "flow_setup", "flow_hold"):
        spec = run.spec(row)
        cells = []
        for corner in spec.get("corners", run.corners):
            found = run.row(row, corner)
            cells.append(fmt(found) if isinstance(found, Missing) else f"{fmt(found[0])} ({found[1]})")
        rows.append([spec["figure"], spec.get("unit", ""), limit_text(spec), "; ".join(cells)])
    return table(["figure", "unit", "limit", "value"], rows)


# ---------------------------------------------------------------- area

def read_netlists(paths):
    """{subckt: [(instance, cell)]} of X lines, and {subckt: transistors} of sky130_fd_pr fets."""
    subckts = {}
    for path in paths:
        text = need_file(path, "netlist").read_text()
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                subckts[current] = []
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0] in "xX":
                cell = [w for w in words[1:] if "=" not in w][-1]
                subckts[current].append((words[0], cell))
    return subckts


def liberty_areas(path):
    path = need_file(path, "kit Liberty (cell areas)")
    areas, cell = {}, None
    with open(path) as file:
        for line in file:
            match = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
            if match:
                cell = match.group(1)
                continue
            match = re.match(r"\s*area\s*:\s*([\d.]+)", line)
            if match and cell and cell not in areas:
                areas[cell] = float(match.group(1))
    return areas


def count(subckts, cell, what, seen=()):
    """Instances of leaves matching what(cell) under a subckt, counted through the hierarchy."""
    if what(cell):
        return 1
    if cell not in subckts or cell in seen:
        return 0
    return sum(count(subckts, child, what, seen + (cell,)) for _, child in subckts[cell])


def is_fet(cell):
    return cell.startswith("sky130_fd_pr__nfet") or cell.startswith("sky130_fd_pr__pfet")


def block_area(subckts, cell, slice_um2, fet_um2, kit):
    """Estimated area of one block: drawn slices, bitcell footprints, kit cells by Liberty,
    other transistors at fet_um2 each."""
    if cell == "umars_slice":
        return slice_um2
    if cell in ("umars_bitcell", "umars_repcell"):
        return BITCELL_UM2
    if cell.startswith("sky130_fd_sc_hd__"):
        if cell not in kit:
            raise SheetError(f"the kit's Liberty has no cell {cell}")
        return kit[cell]
    if is_fet(cell):
        return fet_um2
    if cell not in subckts:
        raise SheetError(f"no netlist holds the subckt {cell}")
    return sum(block_area(subckts, child, slice_um2, fet_um2, kit) for _, child in subckts[cell])


def area_estimate(slice_um2, root=ROOT, pdk=None):
    """[(block, instances, um2 each, how)] of umars_top, and the drawn slice's um2 a transistor."""
    root = Path(root)
    pdk = Path(pdk or os.environ.get("PDK_ROOT", "/opt/pdk"))
    paths = ([root / "spice" / n for n in ("umars_top.spice", "umars_rowdec.spice", "umars_replica.spice")]
             + [root / "build" / "spice" / n for n in ("umars_array.spice", "umars_io.spice", "umars_slice_cell.spice")]
             + sorted((root / "build" / "xschem").glob("*.spice")))
    for path in paths:
        need_file(path, "netlist (run `make all`)")
    subckts = read_netlists(paths)
    kit = liberty_areas(pdk / LIBERTY)
    fets = count(subckts, "umars_slice", is_fet)
    if not fets:
        raise SheetError("the slice's netlist holds no transistor")
    fet_um2 = slice_um2 / fets
    if "umars_top" not in subckts:
        raise SheetError("no netlist holds umars_top")
    how = {"umars_slice": "drawn (sign-off layout figure)",
           "umars_array": f"256 bitcells at the {BITCELL_UM2:g} um2 footprint budget (not drawn)",
           "umars_replica": "its cells at the bitcell footprint, other transistors at the slice's density",
           "umars_io": "kit cells at their Liberty area",
           "umars_ctrl": "kit cells at their Liberty area, own transistors at the slice's density"}
    blocks = {}
    for _, cell in subckts["umars_top"]:
        area = block_area(subckts, cell, slice_um2, fet_um2, kit)
        if cell in blocks:
            blocks[cell][1] += 1
        else:
            blocks[cell] = [cell, 1, area, how.get(cell, "own transistors at the slice's density")]
    return [tuple(b) for b in blocks.values()], fet_um2, fets


def block_area_table(slice_figures, estimate):
    area, width, height, wiring, kind = slice_figures
    blocks, fet_um2, fets = estimate
    rows = [[cell, n, fmt(each), fmt(n * each), how] for cell, n, each, how in blocks]
    total = sum(n * each for _, n, each, _ in blocks)
    rows.append(["umars_top, sum of the blocks", "", "", fmt(total), "estimate; no floorplan wiring or spacing"])
    lines = [f"The slice as drawn: {fmt(width)} x {fmt(height)} um, {fmt(area)} um2 "
             f"({kind}), {fmt(wiring)} fF of extracted wiring.", ""]
    lines += table(["block", "instances", "um2 each", "um2", "how"], rows)
    lines += ["", f"Own transistors outside the slice are counted at the drawn slice's "
              f"{fmt(fet_um2)} um2 a transistor ({fmt(area)} um2 over its {fets} transistors)."]
    return lines


# ---------------------------------------------------------------- open items

def block_pending(path):
    path = need_file(path, "open items (signoff/pending)")
    rows, section, previous = [], "", ""
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            if not previous.startswith("#"):     # the first comment line of a paragraph names its items
                section = line.lstrip("# ").strip().rstrip(".")
            previous = line
            continue
        previous = line
        words = line.split(None, 1)
        if not words:
            continue
        if len(words) < 2:
            raise SheetError(f"{path}: the item {words[0]} has no reason")
        rows.append([f"`{words[0]}`", section, words[1]])
    if not rows:
        raise SheetError(f"{path} lists no item")
    return table(["item", "kind", "figure and reason"], rows)


# ---------------------------------------------------------------- plots

def plot_access(run, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    values, kinds = [], set()
    for corner in run.corners:
        found = run.row("access", corner)
        if isinstance(found, Missing):
            raise SheetError(f"the access plot needs row access at {corner}")
        values.append(found[0])
        kinds.add(found[1])
    limit = run.spec("access")["max"]
    fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=100)
    ax.bar(run.corners, values, color="#4a7ab0", width=0.55)
    for x, v in enumerate(values):
        ax.text(x, v + 0.05, f"{v:.2f}", ha="center", va="bottom", fontsize=8)
    ax.axhline(limit, color="#b03030", lw=1.2)
    ax.text(len(values) - 0.5, limit, f"limit {limit:g} ns", color="#b03030", ha="right", va="bottom", fontsize=8)
    stretch = run.spec("access_stretch")
    ax.plot([-0.35, 0.35], [stretch["max"]] * 2, color="#d08020", lw=1.2, ls="--")
    ax.text(-0.35, stretch["max"] + 0.05, f"stretch {stretch['max']:g} ns", color="#d08020", va="bottom", fontsize=7)
    ax.set_ylabel("CLK to Q at 50%, ns")
    ax.set_ylim(0, limit * 1.15)
    ax.set_title(f"read access by corner ({', '.join(sorted(kinds))})", fontsize=9)
    footer(fig, label)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def footer(fig, label):
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(label, 120)), fontsize=6, color="#555555", va="bottom")


def plot_read(dat, vdd, kind, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = schedule.read_cycles()
    k = next(i for i, c in enumerate(cycles) if c.timed)
    cycle = cycles[k]
    column = cycle.select      # bit 0: column 4 x 0 + select
    names = ["clk", f"wl{cycle.row}", "rbl", "sae", f"bl{column}", f"blb{column}", "dl0", "dlb0", "q0"]
    try:
        wave = meas.read_wave(str(need_file(dat, "read bench waveform (read.dat)")), ["time"] + names)
        start = meas.cycle_windows(wave, cycles, vdd)[k][0]
    except meas.MeasError as error:
        raise SheetError(str(error)) from None
    inside = (wave.t >= start - 0.3e-9) & (wave.t <= start + 3.7e-9)
    t = (wave.t[inside] - start) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 4.8), dpi=100, sharex=True)
    for name, text, colour in (("clk", "CLK", "#888888"), (f"wl{cycle.row}", f"WL{cycle.row} far end", "#2060b0"),
                               ("rbl", "RBL", "#c06020"), ("sae", "SAE", "#209040"), ("q0", "Q0 (20 fF)", "#a02080")):
        top.plot(t, wave.col(name)[inside], color=colour, lw=1.1, label=text)
    for name, text, colour, style in ((f"bl{column}", f"BL{column}", "#2060b0", "-"),
                                      (f"blb{column}", f"BLB{column}", "#2060b0", "--"),
                                      ("dl0", "DL0", "#c06020", "-"), ("dlb0", "DLB0", "#c06020", "--")):
        bottom.plot(t, wave.col(name)[inside], color=colour, ls=style, lw=1.1, label=text)
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel(f"time from the CLK rise at {start * 1e9:.2f} ns, ns")
    top.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    bottom.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top.set_title(f"read of row {cycle.row}, select {cycle.select}, Q 0 to {cycle.data:X}h, tt "
                  f"(cycle {k} of the read bench; {kind})", fontsize=9)
    footer(fig, label)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def plot_energy(run, budget, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = [name for _, name, _ in GROUPS]
    measured, kinds = [], set()
    for key, _, _ in GROUPS:
        found = run.row(f"energy_{key}", "tt")
        if isinstance(found, Missing):
            raise SheetError(f"the energy plot needs row energy_{key} at tt")
        measured.append(found[0] * 1e3)
        kinds.add(found[1])
    x = np.arange(len(names))
    fig, ax = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    ax.bar(x - 0.2, [budget[k][0] for k, _, _ in GROUPS], 0.4, color="#a0b8d0", label="budget (energy table)")
    ax.bar(x + 0.2, measured, 0.4, color="#b04040", label="measured")
    for xi, v in zip(x, measured):
        ax.text(xi + 0.2, v + 20, f"{v:.0f}", ha="center", va="bottom", fontsize=7)
    ax.set_xticks(x, [n.replace(" and ", " &\n") for n in names], fontsize=7)
    ax.set_ylabel("read energy, fJ")
    total = run.row("read_energy", "tt")[0]
    ax.set_title(f"read energy at tt by block: {total:.2f} pJ a read against a budget of "
                 f"{budget['total'][0] / 1e3:.2f} pJ and a limit of {run.spec('read_energy')['max']:g} pJ "
                 f"({', '.join(sorted(kinds))})", fontsize=8)
    ax.legend(fontsize=7)
    footer(fig, label)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


# ---------------------------------------------------------------- the markdown

BEGIN = "<!-- generated by tools/datasheet.py: {} -->"
END = "<!-- end of generated block: {} -->"


def replace_blocks(text, blocks):
    """Replace the text between each block's markers; every marker pair must be there once."""
    for name, lines in blocks.items():
        begin, end = BEGIN.format(name), END.format(name)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise SheetError(f"the datasheet must hold the markers of the generated block {name!r} once each")
        a = text.index(begin) + len(begin)
        b = text.index(end)
        if b < a:
            raise SheetError(f"the end marker of the generated block {name!r} comes before its start")
        text = text[:a] + "\n" + "\n".join(lines) + "\n" + text[b:]
    names = re.findall(r"<!-- generated by tools/datasheet.py: (\S+) -->", text)
    stray = [n for n in names if n not in blocks]
    if stray:
        raise SheetError(f"the datasheet has generated blocks that nothing writes: {', '.join(stray)}")
    return text


def generate(args):
    run_dir = Path(args.run)
    slice_dir = Path(args.slice_run)
    config = load_config(args.config)
    values = read_values(args.values or run_dir / "spec" / "values.csv")
    report = read_report(args.report or run_dir / "report.json")
    slice_config = load_config(args.slice_config)
    slice_values = read_values(args.slice_values or slice_dir / "spec" / "values.csv")
    slice_report_path = args.slice_report or slice_dir / "report.json"
    slice_report = read_report(slice_report_path)
    dat = Path(args.read_dat or run_dir / "spec" / "read" / "tt" / "read.dat")
    optional = args.optional.replace(",", " ").split()
    source = args.source or f"the whole sign-off run `signoff run {args.config}` ({run_dir}, {report['verdict']})"
    run = Run(config, values, run_dir, optional, source)
    budget = energy_budget(args.energy_table)
    if "tt" not in run.corners:
        raise SheetError("the configuration has no tt corner")
    writes = write_energy(dat, run.vdd["tt"])

    area_spec = next((s for s in slice_config["spec"] if s["figure"].endswith(".area_um2")), None)
    if area_spec is None:
        raise SheetError(f"{args.slice_config} has no area row")
    area = [v for v in slice_values if v["row"] == area_spec["name"]]
    if len(area) != 1:
        raise SheetError(f"the slice's values hold {len(area)} values of row {area_spec['name']}, not one")
    cell = area_spec["figure"].split(".")[0]
    width, height = drawn_size(Path(args.root) / "build" / "layout" / f"{cell}.gds", cell)
    slice_figures = (area[0]["value"], width, height,
                     report_figure(slice_report, f"{cell}.wiring_fF", slice_report_path),
                     area[0]["netlist"])
    estimate = area_estimate(slice_figures[0], args.root)

    wave_kind = waveform_netlist(dat)
    blocks = {
        "results": block_results(run),
        "timing": block_timing(run),
        "applied": applied_timing(),
        "energy": block_energy(run, budget, writes, wave_kind),
        "error_budget": block_error_budget(run),
        "logic": block_logic(run),
        "area": block_area_table(slice_figures, estimate),
        "pending": block_pending(args.pending),
    }
    missing = sorted(run.missing)
    kinds = sorted({v["netlist"] for v in values})
    stamp = (f"_Generated by tools/datasheet.py from {source}: {args.values or run_dir / 'spec' / 'values.csv'}; "
             f"the slice's: {args.slice_values or slice_dir / 'spec' / 'values.csv'} ({slice_report['verdict']}); "
             f"the read waveform at tt: {dat} ({wave_kind}). Netlists of the figures: {', '.join(kinds)}. "
             f"Do not edit by hand; `make datasheet` remakes it._")
    blocks["run"] = [stamp] + (["", f"Not in this run (optional: their parts are being built): "
                                    f"{', '.join(missing)}."] if missing else [])
    sheet = need_file(args.datasheet, "datasheet")
    text = sheet.read_text()
    replace_blocks(text, blocks)     # every marker is there before any plot is written

    if not args.no_plots:
        plots = Path(args.plots)
        plots.mkdir(parents=True, exist_ok=True)
        label = f"tools/datasheet.py; {source}"
        pictures = [("timing", plots / "datasheet_access.png",
                     f"read access at each corner against the limit ({corner_cells(run, 'access')[1]})", source),
                    ("timing", plots / "datasheet_read_tt.png",
                     f"the read waveforms at tt: the selected wordline's far end, RBL, SAE, Q0, the selected "
                     f"BL/BLB pair and DL/DLB of slice 0 ({wave_kind})",
                     args.read_source or f"the read bench's run that wrote {dat}"),
                    ("energy", plots / "datasheet_energy.png",
                     "read energy at tt by block against the energy table's budget "
                     f"({run.row('read_energy', 'tt')[1]})", source)]
        plot_access(run, pictures[0][1], label)
        plot_read(dat, run.vdd["tt"], wave_kind, pictures[1][1], f"tools/datasheet.py; {dat}")
        plot_energy(run, budget, pictures[2][1], label)
        for name, path, caption, origin in reversed(pictures):
            rel = os.path.relpath(path, sheet.parent)
            blocks[name] = [f"![{caption}]({rel})", "",
                            f"_Figure: {caption}. Plot by tools/datasheet.py from {origin}._", ""] + blocks[name]
    sheet.write_text(replace_blocks(text, blocks))
    for figure in missing:
        print(f"datasheet: {figure}: {NOT_IN_RUN} (optional)")
    print(f"datasheet: wrote {sheet}" + ("" if args.no_plots else f" and its plots in {args.plots}"))


def waveform_netlist(dat):
    """The netlist of the run that wrote read.dat (RUN/spec/read/CORNER/read.dat), from that
    run's values.csv."""
    values = Path(dat).resolve().parent.parent.parent / "values.csv"
    if not values.is_file():
        raise SheetError(f"cannot tell the netlist of {dat}: its run has no {values}")
    kinds = {v["netlist"] for v in read_values(values) if v["corner"] == "tt"
             and v["row"] in ("access", "dvbl", "read_errors")}
    if not kinds:
        raise SheetError(f"cannot tell the netlist of {dat}: {values} has no read row at tt")
    return "/".join(sorted(kinds))


def parser():
    p = argparse.ArgumentParser(prog="datasheet.py", description=__doc__.split("\n\n")[0])
    p.add_argument("--run", default="build/signoff/umars", help="the macro's sign-off run folder")
    p.add_argument("--slice-run", default="build/signoff/slice", help="the slice's sign-off run folder")
    p.add_argument("--values", help="default: RUN/spec/values.csv")
    p.add_argument("--report", help="default: RUN/report.json")
    p.add_argument("--slice-values", help="default: SLICE_RUN/spec/values.csv")
    p.add_argument("--slice-report", help="default: SLICE_RUN/report.json")
    p.add_argument("--read-dat", help="default: RUN/spec/read/tt/read.dat")
    p.add_argument("--config", default="signoff/umars.toml")
    p.add_argument("--slice-config", default="signoff/slice.toml")
    p.add_argument("--energy-table", default="docs/energy.md")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--datasheet", default="docs/datasheet.md")
    p.add_argument("--plots", default="docs", help="folder of the PNG plots")
    p.add_argument("--root", default=str(ROOT), help="the project (netlists under spice/ and build/)")
    p.add_argument("--optional", default="", help="benches or BENCH.FIGURE that may be 'not in this run'")
    p.add_argument("--source", help="words naming the run (default: from the report)")
    p.add_argument("--read-source", help="words naming the run of --read-dat (default: its path)")
    p.add_argument("--no-plots", action="store_true", help="the tables only")
    return p


def main(argv=None):
    try:
        generate(parser().parse_args(argv))
    except SheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
