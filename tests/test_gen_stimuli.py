"""Tests of benches/gen_stimuli.py: each input's PWL crosses half the supply where the
schedule says, and a wrong schedule name fails."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import schedule  # noqa: E402


def sources(tmp_path, name):
    out = tmp_path / f"{name}.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_stimuli.py"), name, str(out)], check=True)
    text = out.read_text()
    found = {}
    for pin, body in re.findall(r"(?s)^v(\w+) src_\w+ 0 PWL\(\n(.*?)\n\+ \)", text, re.M):
        words = body.replace("+", " ").split()
        points = [(float(t), 1.0 if v == "{vdd}" else 0.0) for t, v in zip(words[::2], words[1::2])]
        found[pin] = points
    return text, found


def halfway(points):
    """(time, rising) where the PWL crosses 0.5 between two points of different level."""
    return [((t0 + t1) / 2, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_clock_edges_at_cycle_starts_with_the_duty(tmp_path):
    text, found = sources(tmp_path, "read")
    cycles = schedule.read_cycles()
    edges = halfway(found["clk"])
    rises = [t for t, up in edges if up]
    falls = [t for t, up in edges if not up]
    assert rises == pytest.approx([schedule.cycle_start(k) for k in range(len(cycles))], abs=1e-13)
    assert falls == pytest.approx([schedule.cycle_start(k) + c.duty * schedule.PERIOD for k, c in enumerate(cycles)], abs=1e-13)
    assert f".param tstop={schedule.end_time(cycles):.4e}" in text
    assert re.search(r"(?m)^rclk src_clk clk 200$", text)


def test_address_and_we_follow_the_schedule(tmp_path):
    _, found = sources(tmp_path, "pattern")
    cycles = schedule.pattern_cycles()
    for k, cycle in enumerate(cycles):
        probe = schedule.cycle_start(k)  # the level at the rising edge
        for bit in range(6):
            assert level(found[f"a{bit}"], probe) == (cycle.addr >> bit) & 1
        assert level(found["we"], probe) == cycle.we_level
        assert level(found["cs"], probe) == cycle.cs


@pytest.mark.parametrize("name", ["pattern", "read", "walk", "powerup", "race"])
def test_test_mode_pins_held_low_behind_the_source_impedance(tmp_path, name):
    text, found = sources(tmp_path, name)
    for pin in ("tm", "ts0", "ts1", "ts2"):
        assert pin in found, f"no source for {pin}"
        assert {v for _, v in found[pin]} == {0.0}
        assert re.search(rf"(?m)^r{pin} src_{pin} {pin} 200$", text)


def test_unknown_schedule_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gen_stimuli.py"), "nothing", str(tmp_path / "x")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no schedule named" in done.stderr


def level(points, time):
    value = points[0][1]
    for t, v in points:
        if t <= time:
            value = v
    return int(value)

