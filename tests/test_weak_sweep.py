"""Tests of the weak-write sweep's doc writer (tools/weak_sweep.py): the verdict on the
threshold against the step, the valid steps, the table by test condition, and the failure
of a missing or garbled run, with made-up sweep files."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import weak_sweep as ws  # noqa: E402


def step(k, status="found", ohms=None, cls="detect", share=0.0, four=20.0):
    return {"step": k, "l_um": 2.31 - 0.2 * k, "class": cls, "threshold_status": status,
            "threshold_ohm": ohms if status == "found" else (10e6 if status == "all" else None),
            "read_snm_weak_mv": 100.0 if status == "found" else None, "good_level_mv": 600.0, "good_held_mv": 1500.0,
            "good_trip_mv": 540.0, "good_written_window": False, "weak_flipped_window": True, "seeds": 40,
            "share_written": share, "share_written_window": share, "margin_mean_mv": 60.0,
            "margin_sigma_mv": 10.0, "margin_4sigma_mv": four}


def sweep(corner, steps, vdd=1.8, temp="27"):
    return {"corner": corner, "vdd": vdd, "temp": temp, "r_weak_ohm": 164.5e3, "read_snm_weak_mv": 184.5,
            "steps": steps}


RISING = [step(k, ohms=100e3 * (k + 1)) for k in range(8)]


def test_a_rising_threshold_moves_and_a_fall_is_erratic_in_either_place():
    assert ws.verdict(RISING)[0] == "moves"
    assert ws.verdict(list(reversed(RISING)))[0] == "moves"        # judged in step order, not list order
    fall = [dict(s) for s in RISING]
    fall[5]["threshold_ohm"] = 150e3
    kind, reason = ws.verdict(fall)
    assert kind == "erratic" and "step 4 to step 5" in reason
    fall = [dict(s) for s in RISING]
    fall[1]["threshold_ohm"] = 50e3
    assert "step 0 to step 1" in ws.verdict(fall)[1]


def test_none_below_and_all_above_still_move_but_all_alike_is_flat():
    mixed = [step(0, "none")] + RISING[1:6] + [step(6, "all", cls="write-good"), step(7, "all", cls="write-good")]
    assert ws.verdict(mixed)[0] == "moves"
    kind, reason = ws.verdict([step(k, "all", cls="write-good") for k in range(8)])
    assert kind == "flat" and "good one too" in reason
    kind, reason = ws.verdict([step(k, "none", cls="hold") for k in range(8)])
    assert kind == "flat" and "no step flips" in reason
    assert ws.verdict([step(k, ohms=2e5) for k in range(8)])[0] == "flat"
    assert ws.verdict([step(0, "all")] + RISING[1:])[0] == "erratic"
    one = [step(0, ohms=3e6)] + [step(k, "all", cls="write-good") for k in range(1, 8)]
    kind, reason = ws.verdict(one)
    assert kind == "flat" and reason.startswith("only step 0 has a threshold")
    assert ws.verdict([step(0, "none"), step(1, ohms=3e5)] + [step(k, "all") for k in range(2, 8)])[0] == "flat"


def test_a_garbled_threshold_fails():
    with pytest.raises(ws.SweepError):
        ws.threshold_level(step(0, status="maybe"))
    assert ws.threshold_level(step(0, "all")) == math.inf and ws.threshold_level(step(0, "none")) == 0.0


def test_the_search_takes_the_step_below_the_first_with_a_seed_written():
    steps = [step(k, cls="detect" if k >= 2 else "hold", share=[0, 0, 0, 0, 0.025, 1, 1, 1][k]) for k in range(8)]
    assert ws.die_search(sweep("ff", steps)) == (3, 4, True)
    assert ws.die_search(sweep("ff", list(reversed(steps)))) == (3, 4, True)


def test_valid_steps_need_detection_no_seed_written_and_four_sigma():
    steps = [step(0, cls="hold"), step(1), step(2, share=0.025), step(3, four=-1.0), step(4, cls="write-good")]
    data = sweep("tt", steps)
    assert ws.valid_steps(data) == [1]
    assert ws.valid_steps(data, four_sigma=False) == [1, 3]


def test_the_condition_table_takes_common_steps_and_names_failed_corners():
    ss = sweep("ss", [step(k, cls="detect" if k in (2, 3, 4) else "hold", share=0.5 * (k >= 5)) for k in range(8)],
               1.62, "-40")
    fs = sweep("fs", [step(k, cls="detect" if k in (4, 5) else "hold", share=0.025 * (k >= 6)) for k in range(8)],
               1.62, "-40")
    text = "\n".join(ws.condition_section({"ss": ss, "fs": fs}))
    assert "| 1.62 V, -40 C | ss, fs | 4 | ss: 4, yes; fs: 5, yes |" in text
    assert "| 1.8 V, 27 C | tt | not swept: tt failed | - |" in text
    fs["steps"][4]["class"] = "hold"
    assert "| 1.62 V, -40 C | ss, fs | none |" in "\n".join(ws.condition_section({"ss": ss, "fs": fs}))


def test_a_corner_section_prints_each_step_and_the_search(tmp_path):
    path = tmp_path / "sweep.json"
    path.write_text("{}")
    first_written = [dict(s, share_written=0.05) for s in RISING]
    lines = ws.corner_section("tt", sweep("tt", first_written), path)
    text = "\n".join(lines)
    assert "| 3 | 1.71 | detect | 400.0 | 100.0 | 600; 540; 1500 | no; yes | 5; 0 | 60; 10.0; 20 |" in text
    assert "**moves**" in text and "reaches no step" in text
    assert f"The benches' step here is {ws.STEPS['tt']}." in text
    written = "\n".join(ws.corner_section("tt", sweep("tt", [step(k, "all", cls="write-good") for k in range(8)]), path))
    assert "| 0 | 2.31 | write-good | all (good cell written) | - | written; 540; - |" in written


def write(out, corner, data):
    path = Path(out) / corner / "spec" / "weak_column" / corner / "sweep.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_load_of_a_missing_or_garbled_run(tmp_path):
    assert ws.load(tmp_path, "tt")[0] is None
    write(tmp_path, "tt", sweep("tt", RISING[:7]))
    with pytest.raises(ws.SweepError):
        ws.load(tmp_path, "tt")
    write(tmp_path, "tt", sweep("tt", RISING))
    assert ws.load(tmp_path, "tt")[0]["corner"] == "tt"


def test_render_only_writes_the_doc_and_fails_on_a_missing_corner(tmp_path):
    write(tmp_path, "tt", sweep("tt", RISING))
    doc = tmp_path / "weak_sweep.md"
    assert ws.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc), "--corners", "tt"]) == 0
    assert "## tt: 1.8 V, 27 C" in doc.read_text()
    assert ws.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc), "--corners", "tt,ss"]) == 1
    assert "The sweep failed here" in doc.read_text()
    with pytest.raises(ws.SweepError):
        ws.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc), "--corners", "nokit"])
