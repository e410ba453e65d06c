"""Tests of tools/kitlib_run.py: the deck it writes, and bad input."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import kitlib_run  # noqa: E402


def call(*args):
    return subprocess.run([sys.executable, "tools/kitlib_run.py", *args], cwd=ROOT, capture_output=True, text=True)


def test_deck_has_the_section_supply_and_absolute_includes(tmp_path):
    leaves = os.path.join(ROOT, "build", "xschem")
    if not os.path.isdir(leaves) or not os.listdir(leaves):
        subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True)
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench snm\n.subckt umars_bitcell BL BLB WL VDD VSS\n.ends\n")
    text = kitlib_run.deck_text("snm", "ss", 1.62, -40, os.environ.get("PDK_ROOT", "/opt/pdk"), cells)
    lines = text.splitlines()
    assert lines[0].startswith("UMARS") and "section ss" in lines[0]
    assert any(l.startswith(".lib ") and l.endswith("sky130.lib.spice ss") for l in lines)
    assert ".temp -40" in lines and ".param vdd=1.62" in lines
    includes = [l.split()[1] for l in lines if l.lower().startswith(".include")]
    assert includes and all(os.path.isabs(p) for p in includes)
    assert any(p.endswith("umars_bitcell.spice") for p in includes)
    # the run's netlist first, so that its cells stand; no plain kit netlist
    assert includes[0] == str(cells) and not any("sky130_fd_sc_hd.spice" in p for p in includes)


def test_missing_or_empty_netlist_fails(tmp_path):
    r = call("snm", "ss", "1.62", "-40", str(tmp_path / "o"))
    assert r.returncode != 0 and "--cells" in r.stderr
    r = call("snm", "ss", "1.62", "-40", str(tmp_path / "o"), "--cells", str(tmp_path / "none.spice"))
    assert r.returncode != 0 and "no netlist of a sign-off run" in r.stderr
    (tmp_path / "empty.spice").write_text("* nothing\n")
    r = call("snm", "ss", "1.62", "-40", str(tmp_path / "o"), "--cells", str(tmp_path / "empty.spice"))
    assert r.returncode != 0 and "no netlist of a sign-off run" in r.stderr


def test_unknown_bench_fails(tmp_path):
    r = call("nobench", "ss", "1.62", "-40", str(tmp_path), "--cells", str(tmp_path / "c.spice"))
    assert r.returncode != 0 and "benches/nobench.sp" in r.stderr


def test_unknown_section_and_bad_numbers_fail(tmp_path):
    cells = ["--cells", str(tmp_path / "c.spice")]
    assert call("snm", "nokit", "1.62", "-40", str(tmp_path), *cells).returncode != 0
    r = call("snm", "ss", "18", "-40", str(tmp_path), *cells)
    assert r.returncode != 0 and "18.0 V" in r.stderr
    r = call("snm", "ss", "1.62", "-400", str(tmp_path), *cells)
    assert r.returncode != 0 and "-400.0 C" in r.stderr
    assert call("snm", "ss", "high", "-40", str(tmp_path), *cells).returncode != 0


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    (tmp_path / "c.spice").write_text(".subckt umars_bitcell BL BLB WL VDD VSS\n.ends\n")
    r = subprocess.run([sys.executable, "tools/kitlib_run.py", "snm", "ss", "1.62", "-40", str(tmp_path / "o"),
                        "--cells", str(tmp_path / "c.spice")],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "the kit has no" in r.stderr
