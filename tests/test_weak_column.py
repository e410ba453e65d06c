"""Tests of the one-column weak-write bench (benches/weak_column.py): its deck, its log
parser, its figures and statistic, the sweep's bisection, classes and per-die search, with
known answers and no simulation."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import weak_column as w  # noqa: E402

VDD = 1.8


def result(step=2, level=0.60, level0=0.601, held=1.70, window=0.62, start=1.8, dq_window=1.5, dq_end=1.8,
           trip=0.54, trip0=1.5, r="none"):
    return (f"RESULT step={step} r={r} level={level} level0={level0} held={held} level_window={window} "
            f"dq_start={start} dq_window={dq_window} dq_end={dq_end} trip={trip} dq_trip0={trip0}")


# ---------------------------------------------------------------- the deck

def test_every_corner_has_a_step_and_an_unknown_one_fails():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        assert w.step_for(corner) in range(8)
    with pytest.raises(w.BenchError):
        w.step_for("nokit")


def test_the_deck_selects_one_step_and_writes_0_into_a_cell_storing_1():
    text = w.deck("title", "* header", "/x/cells.spice", VDD, [5])
    assert "alter vtw5 dc = 1.8" in text
    assert all(f"alter vtw{k} dc = 0" in text for k in range(8) if k != 5)
    assert "rd s_lo d 200" in text               # D = 0: the weak write pulls DL
    assert "rtm s_hi tm 200" in text             # TM high
    assert ".nodeset v(xc.q)=1.8 v(xc.qb)=0" in text
    assert text.count("umars_bitcell") == w.CELLS
    assert "rweak" not in text.split(".control")[0]


def test_the_weak_write_rises_before_the_wordline_falls_and_the_trip_keeps_the_wordline_up():
    waves = w.waves(VDD)
    wl = waves["vwl"]
    assert wl[2] == pytest.approx(w.T_ON) and wl[5] == VDD
    assert wl[6] - wl[4] == pytest.approx(w.T_SETTLE - w.EDGE)
    assert waves["vwden"][6] > wl[6]              # WDEN falls after the wordline, as in the control
    assert waves["vpch"][2] < w.T_ON              # precharge off before the write
    trip = w.waves(VDD, trip=True)
    assert trip["vwl"] == [0, VDD] and trip["vwden"] == [0, 0] and trip["vpch"] == [0, VDD]
    level, drift, window, stop = w.times()
    assert drift == pytest.approx(level - 2e-9) and level < w.T_ON + w.T_SETTLE < stop
    assert window == pytest.approx(w.T_ON + 5.5e-9)


def test_a_step_out_of_the_ladder_fails():
    with pytest.raises(w.BenchError):
        w.control(VDD, [8])


def test_a_weak_deck_holds_its_resistor():
    assert "rweak xc.q xc.qb 164500" in w.column(VDD, r_weak=164.5e3)


# ---------------------------------------------------------------- the log

def test_the_parser_reads_each_value():
    rows = w.parse("noise\n" + result(step=3, level=0.612, trip=0.531) + "\n", VDD)
    assert rows == [{"step": 3, "r": None, "level": 0.612, "level0": 0.601, "held": 1.70, "level_window": 0.62,
                     "dq_start": 1.8, "dq_window": 1.5, "dq_end": 1.8, "trip": 0.531, "dq_trip0": 1.5,
                     "unstored": False}]
    assert w.parse(result(r="164500"), VDD)[0]["r"] == pytest.approx(164.5e3)


@pytest.mark.parametrize("log", ["", "nothing here\n", result().replace("trip=0.54 ", ""),
                                 result().replace("level=0.6 ", "level= "), result(level="1e+09"),
                                 result(start=0.3), result(trip0=0.2)])
def test_a_missing_garbled_or_unmeasured_result_fails(log):
    with pytest.raises(w.BenchError):
        w.parse(log, VDD)


def test_a_weak_cell_needs_no_trip():
    assert w.parse(result(trip0=0.2), VDD, trip=False)[0]["dq_trip0"] == 0.2


# ---------------------------------------------------------------- judging and figures

def row(**kw):
    return w.parse(result(**kw), VDD)[0]


def test_judge_margin_is_level_less_trip():
    j = w.judge(row(level=0.60, trip=0.54), VDD)
    assert j["margin"] == pytest.approx(0.06) and not j["written"] and not j["flipped"]
    j = w.judge(row(level=0.001, trip=0.54, dq_end=-1.8), VDD)
    assert j["margin"] == pytest.approx(-0.539) and j["written"] and j["flipped"]


def test_judge_counts_a_cell_between_its_states_as_written_but_not_flipped():
    j = w.judge(row(dq_end=0.3), VDD)
    assert j["written"] and not j["flipped"]


def test_judge_takes_no_trip_as_zero():
    assert w.judge(row(level=0.5, trip=-1), VDD)["trip"] == 0.0


def test_figures_of_known_seeds():
    rows = [row(level=0.60, trip=0.54), row(level=0.62, trip=0.54), row(level=0.64, trip=0.54)]
    f = w.figures(rows, VDD)
    assert f["margin_mean_mv"] == pytest.approx(80.0)
    assert f["margin_sigma_mv"] == pytest.approx(20.0)
    assert f["margin_4sigma_mv"] == pytest.approx(0.0)
    assert f["good_written"] == 0 and f["seeds"] == 3 and f["step"] == 2
    assert f["level_mean_mv"] == pytest.approx(620.0) and f["trip_mean_mv"] == pytest.approx(540.0)


def test_figures_pick_the_least_and_the_most_in_either_order():
    a = row(level=0.60, level0=0.605, held=1.5, trip=0.54)
    b = row(level=0.70, level0=0.701, held=1.2, trip=0.55, dq_window=0.2)
    c = row(level=0.001, level0=0.0012, held=1.8, dq_end=-1.8)
    for rows in ([a, b, c], [c, b, a]):
        f = w.figures(rows, VDD)
        assert f["margin_least_mv"] == pytest.approx(-539.0)
        assert f["held_least_mv"] == pytest.approx(1200.0)
        assert f["drift_most_mv"] == pytest.approx(5.0)
        assert f["good_written"] == 1 and f["good_written_window"] == 1


def test_figures_need_two_seeds():
    with pytest.raises(w.BenchError):
        w.figures([row()], VDD)


# ---------------------------------------------------------------- the sweep's pieces

def test_bisect_finds_a_known_threshold():
    calls = []

    def flips(r):
        calls.append(r)
        return r < 250e3

    threshold, status = w.bisect(flips, 80e3, 10e6, 10)
    assert status == "found"
    assert 250e3 / 1.006 < threshold < 250e3
    assert len(calls) == 12


def test_bisect_all_none_and_a_bad_range():
    assert w.bisect(lambda r: True, 80e3, 10e6, 10) == (10e6, "all")
    assert w.bisect(lambda r: False, 80e3, 10e6, 10) == (None, "none")
    with pytest.raises(w.BenchError):
        w.bisect(lambda r: True, 10e6, 80e3, 10)


def test_classify():
    assert w.classify(True, True) == "write-good"
    assert w.classify(False, True) == "detect"
    assert w.classify(False, False) == "hold"


def test_search_takes_the_step_below_the_first_over_the_share():
    detects = [False, False, True, True, True, True, True, True]
    shares = [0, 0, 0, 0.025, 0.5, 1, 1, 1]
    assert w.search(shares, detects, 0.10) == (3, 4, True)
    assert w.search([0] * 8, detects, 0.10) == (7, None, True)       # never over: the strongest
    assert w.search([0.2] + [1] * 7, detects, 0.10) == (None, 0, False)
    assert w.search([0, 0.5] + [1] * 6, detects, 0.10) == (0, 1, False)
    with pytest.raises(w.BenchError):
        w.search([0] * 7, detects)


def test_r_weak_is_read_from_the_snm_bench():
    assert w.r_weak_of(".param r_weak=164.5k\n") == pytest.approx(164.5e3)
    assert w.r_weak_of("* x\n.param r_weak=1.2meg\n") == pytest.approx(1.2e6)
    assert w.r_weak_of((ROOT / "benches" / "snm.sp").read_text()) > 1e3
    for bad in ("", ".param r_weak=abc\n", ".param r_weak=1k\n.param r_weak=2k\n", ".param r_weak=5\n"):
        with pytest.raises(w.BenchError):
            w.r_weak_of(bad)


def test_missing_environment_fails_plainly(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "weak_column.py")], env=env,
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_a_weak_cell_that_stores_no_1_counts_as_flipped_in_the_sweep_and_fails_elsewhere():
    vdd = 1.62
    line = ("RESULT step=0 r=1.645e5 level=0.5 level0=0.5 held=1.2 level_window=0.5 dq_start=-1.0 "
            "dq_window=-1.0 dq_end=-1.0 trip=0.4 dq_trip0=1.0")
    with pytest.raises(w.BenchError, match="does not store 1"):
        w.parse(line, vdd)
    row = w.parse(line, vdd, trip=False, unstored_ok=True)[0]
    assert row["unstored"] and w.judge(row, vdd)["flipped"]
    good = w.parse(line.replace("dq_start=-1.0", "dq_start=1.0").replace("dq_end=-1.0", "dq_end=1.0"), vdd)[0]
    assert not good["unstored"] and not w.judge(good, vdd)["flipped"]
