"""Tests of tools/datasheet.py: its tables from a values file in signoff's format, its errors,
the write energy on a synthetic waveform, and the generated blocks replaced in place.

The run is tests/cases/datasheet/ (README.md there says what it holds), copied into a
temporary folder with a synthetic read.dat: CLK as the read schedule gives it, and each
supply group drawing a known current, ten times more in write cycles than in the others.
No plot is drawn (--no-plots), so matplotlib is not needed here. The area estimate reads
the built netlists (make all) and the kit's Liberty.
"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import datasheet as ds  # noqa: E402
import schedule  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
VDD = 1.8
AMPS = {"io": 10e-6, "ctl": 20e-6, "dec": 30e-6, "arr": 40e-6, "sl": 50e-6}   # in write cycles


def synthetic_read_dat(path):
    """CLK rising over 100 ps from each cycle's start (through VDD/2 at +50 ps); each group's
    current steps at that crossing, AMPS in a write cycle and a tenth of it otherwise."""
    cycles = schedule.read_cycles()
    edge = 100e-12
    starts = [schedule.cycle_start(k) for k in range(len(cycles))]
    crosses = [s + edge / 2 for s in starts]
    points = {0.0, schedule.end_time(cycles) + 1e-9}
    for start, cross, cycle in zip(starts, crosses, cycles):
        high = start + cycle.duty * schedule.PERIOD
        points |= {start, cross - 1e-15, cross + 1e-15, start + edge, high, high + edge}
    times = np.array(sorted(points))

    def clk(t):
        for start, cycle in zip(starts, cycles):
            high = start + cycle.duty * schedule.PERIOD
            if start <= t <= high + edge:
                return VDD * min(1.0, (t - start) / edge, (high + edge - t) / edge)
        return 0.0

    def scale(t):
        k = int(np.searchsorted(crosses, t, side="right")) - 1
        return 1.0 if k >= 0 and cycles[k].op == "W" else 0.1

    columns = [times, [clk(t) for t in times]]
    columns += [[AMPS[g] * scale(t) for t in times] for g in AMPS]
    names = ["time", "clk"] + [f"i_{g}" for g in AMPS]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


# Each run's own netlist, as signoff writes its head: the slice and two kit cells extracted in
# the benches of the whole macro, the slice in the offset bench, the bitcell's benches all
# schematic.
CELLS_SPICE = {"pattern": ["tt", "ss"], "read": ["tt", "ss"], "walk": ["tt"], "powerup": ["tt"],
               "offset": ["tt"], "snm": ["tt", "sf"]}


def cells_spice(bench):
    head = f"* The cells of bench {bench}\n"
    if bench == "snm":
        return head + ".subckt umars_bitcell BL BLB WL VDD VSS\n.ends\n"
    text = head + "* umars_slice, extracted by Magic\n.subckt umars_slice A B\n.ends\n"
    if bench != "offset":
        for cell in ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"):
            text += f"* {cell}, extracted by Magic\n.subckt {cell} A Y\n.ends\n"
    return text


@pytest.fixture
def run(tmp_path):
    """A copy of the case's runs, a synthetic read.dat and a copy of the datasheet."""
    umars = tmp_path / "umars"
    shutil.copytree(CASE / "umars", umars)
    shutil.copytree(CASE / "slice", tmp_path / "slice")
    (umars / "spec" / "read" / "tt").mkdir(parents=True)
    synthetic_read_dat(umars / "spec" / "read" / "tt" / "read.dat")
    for bench, corners in CELLS_SPICE.items():
        for corner in corners:
            folder = umars / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(cells_spice(bench))
    shutil.copy(ROOT / "docs" / "datasheet.md", tmp_path / "datasheet.md")
    return tmp_path


def args(run, *more):
    return ["--run", str(run / "umars"), "--slice-run", str(run / "slice"),
            "--datasheet", str(run / "datasheet.md"), "--no-plots",
            "--config", str(ROOT / "signoff" / "umars.toml"),
            "--slice-config", str(ROOT / "signoff" / "slice.toml"),
            "--energy-table", str(ROOT / "docs" / "energy.md"),
            "--pending", str(ROOT / "signoff" / "pending"), *more]


def block(text, name):
    begin, end = ds.BEGIN.format(name), ds.END.format(name)
    return text[text.index(begin) + len(begin):text.index(end)]


def line_of(text, name, label):
    return next(l for l in block(text, name).splitlines() if l.startswith(f"| {label}"))


def test_tables_from_the_case(run, capsys):
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 0
    text = (run / "datasheet.md").read_text()
    access = line_of(text, "results", "read access, CLK to Q")
    assert "| access | at most 4 | 2.08 | 3.38 | 1.60 | 2.56 | 2.54 | extracted |" in access
    assert "| 4.35 | - | - | - | - |" in line_of(text, "results", "sense-amplifier input offset")
    assert "| - | - | - | 275.7 to 311.3 | - |" in line_of(text, "results", "read SNM with mismatch, mean")
    assert "| target: at most 100 | 284 | 472 | 193 | 338 | 346 |" in line_of(text, "timing", "RBL at 50%")
    # read energy by group from the case (pJ to fJ), budget and floor from docs/energy.md
    assert line_of(text, "energy", "control (VDD_CTL)").startswith("| control (VDD_CTL) | 430 | 450 | 1464 |")
    assert "| 1640 | 1650 | 4457 |" in line_of(text, "energy", "total")
    assert "not in this run" in line_of(text, "error_budget", "i_read_ua")
    assert "not in this run" in line_of(text, "logic", "flow.setup_slack_ns")
    assert "444.8 um2" in block(text, "area")
    assert "`umars:spec:read_energy`" in block(text, "pending")
    assert "tests/cases/datasheet" not in block(text, "results")      # no path leaks into a table
    assert "SIGNOFF OPEN" in block(text, "run")
    assert "model.i_read_ua: not in this run" in capsys.readouterr().out


def test_write_energy_by_group(run):
    energy, writes = ds.write_energy(run / "umars" / "spec" / "read" / "tt" / "read.dat", VDD)
    assert writes == sum(1 for c in schedule.read_cycles() if c.op == "W")
    for group, amps in AMPS.items():     # VDD x I x one period, in fJ: 180, 360, ... 900
        assert energy[group] == pytest.approx(VDD * amps * schedule.PERIOD * 1e15, rel=1e-3)


def test_setup_and_hold_follow_the_schedule():
    text = "\n".join(ds.applied_timing())
    assert f"| setup applied before the CLK rise (50% to 50%) | {(1 - schedule.INPUT_AT) * 10:g} ns |" in text
    assert "1 ns at 60% high" in text and "3 ns at 40% high" in text


def test_missing_values_file(run, capsys):
    os.remove(run / "umars" / "spec" / "values.csv")
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 1
    error = capsys.readouterr().err
    assert "missing values file" in error and "values.csv" in error


def test_missing_read_waveform(run, capsys):
    os.remove(run / "umars" / "spec" / "read" / "tt" / "read.dat")
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 1
    assert "read.dat" in capsys.readouterr().err


def test_missing_report(run, capsys):
    os.remove(run / "slice" / "report.json")
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 1
    assert "slice/report.json" in capsys.readouterr().err


def test_missing_required_figure(run, capsys):
    path = run / "umars" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(l for l in lines if not l.startswith("dvbl,ss,")) + "\n")
    before = (run / "datasheet.md").read_text()
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 1
    error = capsys.readouterr().err
    assert "row dvbl" in error and "at ss" in error
    assert (run / "datasheet.md").read_text() == before        # nothing written on an error


def test_optional_figure_needs_to_be_told(run, capsys):
    """The model's figures are missing from the case: without --optional that is an error.
    (The case has no stress or weak_column bench either; they are told, so that the model's
    error shows.)"""
    assert ds.main(args(run, "--optional", "stress weak_column")) == 1
    error = capsys.readouterr().err
    assert "model.access_error_pct" in error and "model_agreement" in error


def test_garbled_value(run, capsys):
    path = run / "umars" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("access,ss,3.38", "access,ss,3.3.8"))
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 1
    assert "not a number" in capsys.readouterr().err


def test_block_replaced_in_place():
    text = ("# title\n\nhand text above\n\n" + ds.BEGIN.format("a") + "\nold line\n" + ds.END.format("a")
            + "\n\nhand text between\n\n" + ds.BEGIN.format("b") + "\n" + ds.END.format("b") + "\n\nhand text below\n")
    once = ds.replace_blocks(text, {"a": ["| new |"], "b": ["x", "y"]})
    assert "old line" not in once
    assert once.startswith("# title\n\nhand text above\n\n" + ds.BEGIN.format("a") + "\n| new |\n" + ds.END.format("a"))
    assert "hand text between" in once and once.endswith("hand text below\n")
    assert ds.replace_blocks(once, {"a": ["| new |"], "b": ["x", "y"]}) == once    # a second run changes nothing


def test_block_markers_checked():
    with pytest.raises(ds.SheetError, match="markers"):
        ds.replace_blocks("no markers here\n", {"a": ["x"]})
    text = ds.BEGIN.format("a") + "\n" + ds.END.format("a") + "\n" + ds.BEGIN.format("c") + "\n" + ds.END.format("c")
    with pytest.raises(ds.SheetError, match="nothing writes"):
        ds.replace_blocks(text, {"a": ["x"]})
    with pytest.raises(ds.SheetError, match="before its start"):
        ds.replace_blocks(ds.END.format("a") + "\n" + ds.BEGIN.format("a"), {"a": ["x"]})


def test_where_and_report_figures():
    assert ds.parse_where("sf, 3sigma of 40 samples") == ("sf", "3sigma", 40)
    assert ds.parse_where("tt") == ("tt", None, None)
    with pytest.raises(ds.SheetError):
        ds.parse_where("tt, some 40 samples")
    report = {"verdict": "x", "figures": {"c.width_um": 12.0}, "checks": [{"name": "c.height_um", "value": 37.1}]}
    assert ds.report_figure(report, "c.width_um", "r") == 12.0
    assert ds.report_figure(report, "c.height_um", "r") == 37.1
    with pytest.raises(ds.SheetError, match="no figure"):
        ds.report_figure(report, "c.wiring_fF", "r")
    report["more"] = {"c.width_um": 11.0}
    with pytest.raises(ds.SheetError, match="more than one value"):
        ds.report_figure(report, "c.width_um", "r")


def test_config_with_a_list_of_includes(tmp_path):
    (tmp_path / "a.limits.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "r1"\nfigure = "b.x"\n')
    (tmp_path / "cells.toml").write_text('[[cell]]\nname = "c1"\n')
    (tmp_path / "top.toml").write_text('include = ["a.limits.toml", "cells.toml"]\nname = "top"\n'
                                       '[[spec]]\nname = "r2"\nfigure = "b.y"\n')
    config = ds.load_config(tmp_path / "top.toml", tmp_path)
    assert [c["name"] for c in config["corner"]] == ["tt"]
    assert [r["name"] for r in config["spec"]] == ["r1", "r2"] and config["name"] == "top"
    (tmp_path / "top.toml").write_text('include = ["cells.toml"]\n')
    with pytest.raises(ds.SheetError, match="no \\[\\[corner"):
        ds.load_config(tmp_path / "top.toml", tmp_path)


def test_blocks_from_layout_read_from_each_runs_netlist(run):
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 0
    text = (run / "datasheet.md").read_text()
    rows = {line.split("|")[2].strip(): line for line in text.splitlines()
            if line.startswith("| ") and line.count("|") > 10}
    assert rows["access"].rstrip(" |").endswith("| umars_slice, 2 kit cells (sky130_fd_sc_hd)")
    assert rows["offset"].rstrip(" |").endswith("| umars_slice")
    assert rows["read_snm"].rstrip(" |").endswith("none (all schematic)")


def test_a_run_without_its_netlist_fails(run, capsys):
    (run / "umars" / "spec" / "walk" / "tt" / "cells.spice").unlink()
    assert ds.main(args(run, "--optional", "model logic flow stress weak_column")) == 1
    error = capsys.readouterr().err
    assert "walk" in error and "cells.spice" in error


@pytest.mark.parametrize("where, expected", [("tt state=0", ("tt", None, None)),
                                             ("ss state=1", ("ss", None, None)),
                                             ("ff sample 1", ("ff", None, None)),
                                             ("the bounding box of umars_slice",
                                              ("the bounding box of umars_slice", None, None)),
                                             ("sf, 3sigma of 40 samples", ("sf", "3sigma", 40))])
def test_where_of_a_row_run_at_conditions(where, expected):
    assert ds.parse_where(where) == expected


def test_where_garbled_fails():
    with pytest.raises(ds.SheetError):
        ds.parse_where("tt state")
