"""Tests of the model bench's fitting and of the model's parameter file (benches/model_fit.py,
rtl/umars_model.sv).

The waveforms are synthetic, with answers known in closed form; the Icarus cases run the
model on a short read sequence and need iverilog and the kit's Verilog (skipped, and said
so, where either is missing).
"""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_fit as f  # noqa: E402
from umars_meas import MeasError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_VERILOG = Path(PDK_ROOT) / f.KIT_VERILOG

PARAMS = {"i_read_ua": 30.0, "i_rep_ua": 25.0, "c_bl_ff": 40.0, "c_rbl_ff": 20.0, "v_trip_v": 0.9,
          "n_rep": 4, "t_clk2wl_ps": 1200.0, "t_det_ps": 250.0, "k_dl": 0.7, "t_sa_ps": 300.0,
          "t_out_ps": 100.0, "sigma_os_mv": 5.0, "mean_os_mv": -2.0, "weak_write_step": 4}


# ---------------------------------------------------------------- charge and current

def ramp(c, i_pull, leak=0.0, vdd=1.8, dt=1e-12, t_start=0.5e-9, t_end=3e-9):
    """A node of capacitance c held at vdd, then pulled down by a steady i_pull from t_start;
    the source also carries a leakage current from the start."""
    t = np.arange(0, t_end, dt)
    v = np.where(t < t_start, vdd, vdd - i_pull * (t - t_start) / c)
    i = np.where(t < t_start, 0.0, i_pull) + leak
    return t, v, i


def test_charge_capacitance_of_a_known_ramp():
    t, v, i = ramp(40e-15, 100e-6)
    assert f.charge_capacitance(t, v, i, 1.75, 1.55) == pytest.approx(40e-15, rel=1e-3)


def test_charge_capacitance_takes_off_the_leakage():
    t, v, i = ramp(20e-15, 50e-6, leak=2e-6)
    assert f.charge_capacitance(t, v, i, 1.8 - 1e-3, 0.9) == pytest.approx(20e-15, rel=1e-3)


def test_charge_capacitance_sees_twice_the_capacitance():
    t, v, i = ramp(20e-15, 50e-6)
    t2, v2, i2 = ramp(40e-15, 50e-6)
    ratio = f.charge_capacitance(t2, v2, i2, 1.7, 1.5) / f.charge_capacitance(t, v, i, 1.7, 1.5)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_charge_capacitance_fails_on_a_node_that_does_not_fall():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasError):
        f.charge_capacitance(t, np.full(100, 1.8), np.full(100, 1e-6), 1.75, 1.55)


def test_charge_capacitance_fails_on_a_wrong_sign():
    t, v, i = ramp(40e-15, 100e-6)
    with pytest.raises(MeasError):
        f.charge_capacitance(t, v, -i, 1.75, 1.55)


def test_effective_current_of_a_steady_current():
    v = np.linspace(0, 1.8, 50)
    assert f.effective_current(v, np.full(50, 30e-6), 1.8, 1.55) == pytest.approx(30e-6, rel=1e-9)


def test_effective_current_of_a_resistor_is_the_log_mean():
    # i = v / R: a capacitance falls from v_hi to v_lo in R C ln(v_hi / v_lo)
    v = np.linspace(0, 1.8, 361)
    got = f.effective_current(v, v / 10e3, 1.8, 0.9)
    assert got == pytest.approx((1.8 - 0.9) / (10e3 * math.log(2)), rel=1e-4)


def test_effective_current_in_either_order_of_the_sweep():
    v = np.linspace(0, 1.8, 361)
    assert f.effective_current(v[::-1], (v / 10e3)[::-1], 1.8, 0.9) == pytest.approx(
        f.effective_current(v, v / 10e3, 1.8, 0.9))


def test_effective_current_fails_on_a_dead_device_or_a_short_sweep():
    v = np.linspace(0, 1.8, 50)
    with pytest.raises(MeasError):
        f.effective_current(v, np.zeros(50), 1.8, 0.9)
    with pytest.raises(MeasError):
        f.effective_current(v, -np.full(50, 1e-5), 1.8, 0.9)
    with pytest.raises(MeasError):
        f.effective_current(np.linspace(1.0, 1.8, 50), np.full(50, 1e-5), 1.8, 0.9)


# ---------------------------------------------------------------- the budget's arithmetic

def test_margin():
    # 6 x 1.23 x 5 = 36.9
    assert f.margin(200.0, 5.0, 3.0) == pytest.approx(160.1)
    assert f.margin(200.0, 5.0, -3.0) == pytest.approx(160.1)
    assert f.margin(30.0, 5.0, 0.0) < 0


def test_error_pct_both_ways():
    assert f.error_pct(2.2e-9, 2.0e-9) == pytest.approx(10.0)
    assert f.error_pct(1.8e-9, 2.0e-9) == pytest.approx(10.0)
    assert f.error_pct(2.0e-9, 2.2e-9) == pytest.approx(100 * 0.2 / 2.2)


def test_error_pct_fails_on_a_missing_access():
    for model, spice in ((0.0, 2e-9), (2e-9, 0.0), (-1e-9, 2e-9), (float("nan"), 2e-9)):
        with pytest.raises(MeasError):
            f.error_pct(model, spice)


def test_offset_stats():
    x = [-1.0, 1.0] * 20
    mean, sigma = f.offset_stats([v + 2.0 for v in x])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(40 / 39))


def test_offset_stats_fails_on_a_short_or_garbled_list():
    with pytest.raises(MeasError):
        f.offset_stats([1.0] * 39)
    with pytest.raises(MeasError):
        f.offset_stats([1.0] * 39 + [float("nan")])


# ---------------------------------------------------------------- netlists and headers

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 klu method=gear reltol=1e-3
.temp 27
"""


def test_mismatch_header():
    text = f.mismatch_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=17 klu method=gear" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_mismatch_header_fails_without_its_switch_or_seed():
    with pytest.raises(MeasError):
        f.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)
    with pytest.raises(MeasError):
        f.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


REPLICA = """.subckt umars_replica RWL RBL RWL_FAR PCH_B VDD VSS
xr0 RBL RWL VDD VSS umars_repcell
xr1 RBL
+ RWL_FAR VDD VSS umars_repcell
xr2 RBL VSS VDD VSS umars_repcell
xo4 RBL VDD VSS VDD VSS umars_bitcell
crbl RBL VSS 4.8f
.ends umars_replica
"""


def test_replica_cells_counts_those_on_a_wordline():
    assert f.replica_cells(REPLICA) == 2


def test_replica_cells_fails_without_the_block_or_its_cells():
    with pytest.raises(MeasError):
        f.replica_cells(".subckt other A\n.ends\n")
    with pytest.raises(MeasError):
        f.replica_cells(".subckt umars_replica RBL VSS\ncrbl RBL VSS 1f\n.ends\n")


def test_subckts_fails_on_a_missing_ends():
    with pytest.raises(MeasError):
        f.subckts(".subckt a X\nr1 X 0 1k\n")


# a kit cell as the sign-off netlist gives it once extracted, and as the kit's plain netlist has it
NAND_EXTRACTED = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A a_113_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
Cw0 A Y 8.548e-17
.ends sky130_fd_sc_hd__nand2_1
"""
NAND_PLAIN = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A a_113_47 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__nand2_1
"""
BLOCK = """.subckt umars_blk A Y VDD VSS
x1 A A VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
.ends umars_blk
"""


def test_kit_cells_takes_the_netlists_cells():
    assert f.kit_cells(f.subckts(NAND_EXTRACTED), [BLOCK]) == ["sky130_fd_sc_hd__nand2_1"]
    assert f.kit_cells(f.subckts(NAND_EXTRACTED), [".subckt umars_blk A\nr1 A 0 1k\n.ends\n"]) == []


def test_kit_cells_fails_on_a_cell_the_netlist_lacks():
    with pytest.raises(MeasError, match="nand2_1"):
        f.kit_cells({}, [BLOCK])


def test_kit_cells_fails_on_a_cell_without_junction_areas():
    with pytest.raises(MeasError, match="X0 has no ad, as, pd, ps"):
        f.kit_cells(f.subckts(NAND_PLAIN), [BLOCK])
    one_lacking = NAND_EXTRACTED.replace(" as=0.08775", "")
    with pytest.raises(MeasError, match="X1 has no as:"):
        f.kit_cells(f.subckts(one_lacking), [BLOCK])


def test_junction_areas_of_a_schematic_device_with_expressions():
    body = (".subckt umars_x A VDD VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 "
            "ad='0.6*0.29' as='0.6*0.29' pd='2*(0.6+0.29)'\n+ ps='2*(0.6+0.29)' m=1\n.ends\n")
    f.junction_areas("umars_x", f.subckts(body)["umars_x"])
    with pytest.raises(MeasError, match="XM1 has no ps"):
        f.junction_areas("umars_x", f.subckts(body.replace("+ ps='2*(0.6+0.29)' ", "+ "))["umars_x"])


def test_the_kits_plain_netlist_has_no_junction_areas():
    """The kit's own netlist of the cell: the reason each kit cell is taken extracted."""
    path = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    plain = f.subckts(path.read_text())
    with pytest.raises(MeasError, match="has no ad"):
        f.junction_areas("sky130_fd_sc_hd__nand2_1", plain["sky130_fd_sc_hd__nand2_1"])


def test_latch_nodes():
    extracted = ".subckt umars_slice DL DLB VSS\nX1 xsa_ol xsa_or VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    schematic = ".subckt umars_slice DL DLB VSS\nxsa DL DLB VSS umars_senseamp\n.ends\n"
    assert f.latch_nodes(extracted) == ("xsa_ol", "xsa_or")
    assert f.latch_nodes(schematic) == ("xsa.ol", "xsa.or")
    with pytest.raises(MeasError):
        f.latch_nodes(".subckt umars_slice DL DLB VSS\nr1 DL DLB 1k\n.ends\n")


# ---------------------------------------------------------------- block-run figures

def test_front_delays():
    t = np.linspace(9e-9, 13e-9, 4001)
    step = lambda at, up=True: np.clip((t - at) / 100e-12 + 0.5, 0, 1) * 1.8 if up else \
        (1 - np.clip((t - at) / 100e-12 + 0.5, 0, 1)) * 1.8
    w = {"time": t, "clk": step(10e-9), "wlf": step(11.2e-9), "rwlf": step(11.1e-9),
         "rbl_det": step(11.5e-9, up=False), "sae": step(11.8e-9)}
    clk2wl, det, lag = f.front_delays(w, 1.8, 0.9, 10e-9)
    assert (clk2wl, det, lag) == (pytest.approx(1.2e-9, abs=1e-13), pytest.approx(0.3e-9, abs=1e-13),
                                  pytest.approx(-0.1e-9, abs=1e-13))
    w["sae"] = step(11.4e-9)    # SAE before the trip: a swapped edge
    with pytest.raises(MeasError):
        f.front_delays(w, 1.8, 0.9, 10e-9)


def sense_wave(q_delays):
    """Two reads (1 then 0) from 0 and 5 ns: SAE at +2 ns, SA_done 300 ps later, Q after the
    given delays; BL differential 200 mV at SAE and the data lines 140 mV."""
    t = np.linspace(0, 10e-9, 10001)
    vdd = 1.8
    edge = lambda at: np.clip((t - at) / 50e-12 + 0.5, 0, 1)
    sae = vdd * (edge(2e-9) - edge(4e-9) + edge(7e-9) - edge(9e-9))
    sad = vdd * (edge(2.3e-9) - edge(4.2e-9) + edge(7.3e-9) - edge(9.2e-9))
    q = vdd * (edge(2e-9 + q_delays[0]) - edge(7e-9 + q_delays[1]))
    sign = np.where(t < 5e-9, 1.0, -1.0)
    bl = vdd - np.where(sign < 0, 0.2, 0.0)
    blb = vdd - np.where(sign > 0, 0.2, 0.0)
    dl = vdd - np.where(sign < 0, 0.14, 0.0)
    dlb = vdd - np.where(sign > 0, 0.14, 0.0)
    return {"time": t, "sae": sae, "sad3": sad, "q3": q, "bl": bl, "blb": blb, "dl3": dl, "dlb3": dlb}


def test_sense_figures_take_the_slower_q_in_either_order():
    reads = [(0.0, 5e-9, 1), (5e-9, 10e-9, 0)]
    for delays in ((0.40e-9, 0.45e-9), (0.45e-9, 0.40e-9)):
        k_dl, t_sa, t_out = f.sense_figures(sense_wave(delays), 1.8, reads, "bl", "blb")
        assert k_dl == pytest.approx(0.7)
        assert t_sa == pytest.approx(0.3e-9, abs=1e-13)
        assert t_out == pytest.approx(0.15e-9, abs=1e-13)


def test_sense_figures_fail_on_a_wrong_sign():
    w = sense_wave((0.4e-9, 0.4e-9))
    with pytest.raises(MeasError):
        f.sense_figures(w, 1.8, [(0.0, 5e-9, 0), (5e-9, 10e-9, 1)], "bl", "blb")


# ---------------------------------------------------------------- the model's output

def tb_line(k, access, q):
    return (f"read {k} access_ps {access:.3f} q={q} t_rep_ps 144.000 dv_bl_mv 296.2500 "
            f"dv_dl_mv 207.3750 margin_mv 168.4750")


def test_model_reads_takes_the_worst_in_either_order():
    for a, b in ((1900.0, 2000.0), (2000.0, 1900.0)):
        text = "\n".join([tb_line(1, a, "1111"), tb_line(3, b, "0000"), "done 4 cycles"])
        worst, figures = f.model_reads(text, {1: 0xF, 3: 0x0})
        assert worst == pytest.approx(2000.0)
        assert figures["t_rep_ps"] == pytest.approx(144.0)


def test_model_reads_fails_on_bad_output():
    good = [tb_line(1, 2000.0, "1111"), "done 2 cycles"]
    with pytest.raises(MeasError):                        # unfinished
        f.model_reads(good[0], {1: 0xF})
    with pytest.raises(MeasError):                        # a wrong word
        f.model_reads("\n".join(good), {1: 0x0})
    with pytest.raises(MeasError):                        # an unknown word
        f.model_reads("\n".join([tb_line(1, 2000.0, "1x11"), "done 2 cycles"]), {1: 0xF})
    with pytest.raises(MeasError):                        # a timed read missing
        f.model_reads("\n".join(good), {1: 0xF, 3: 0x0})
    with pytest.raises(MeasError):                        # Q never changed
        f.model_reads("read 1 no_change q=xxxx\ndone 2 cycles", {1: 0xF})
    with pytest.raises(MeasError):                        # a garbled line
        f.model_reads("read 1 access_ps 2000 q=1111\ndone 2 cycles", {1: 0xF})


# ---------------------------------------------------------------- the parameter file

def test_write_params_round_trip(tmp_path):
    path = tmp_path / "p.params"
    f.write_params(path, PARAMS, ["generated by a test"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by a test"
    values = dict(line.split() for line in lines[1:])
    assert list(values) == list(f.PARAMS)
    assert {k: float(v) for k, v in values.items()} == pytest.approx(PARAMS)


def test_weak_write_step_by_corner():
    assert [f.weak_write_step(c) for c in ("tt", "ss", "ff", "sf", "fs")] == [6, 3, 8, 6, 5]


def test_weak_write_step_fails_on_a_corner_not_in_the_table():
    with pytest.raises(MeasError, match="no weak-write step"):
        f.weak_write_step("ss_hot")


def test_write_params_fails_on_a_missing_value(tmp_path):
    bad = dict(PARAMS)
    del bad["t_det_ps"]
    with pytest.raises(MeasError):
        f.write_params(tmp_path / "p.params", bad, ["x"])
    assert not (tmp_path / "p.params").exists()


# ---------------------------------------------------------------- the bench's inputs

ENV = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")


@pytest.fixture
def env(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(REPLICA)
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8",
              "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def test_settings_from_the_environment(env):
    args = f.settings([])
    assert args.vdd == 1.8 and args.temp == 27 and args.corner == "tt"


@pytest.mark.parametrize("name", ENV)
def test_settings_fail_on_a_missing_variable(env, name):
    env.delenv(name)
    with pytest.raises(MeasError, match=name):
        f.settings([])


@pytest.mark.parametrize("vdd", ["1.8V", "", "x", "0", "nan"])
def test_settings_fail_on_a_bad_supply(env, vdd):
    env.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(MeasError):
        f.settings([])


def test_settings_fail_on_missing_files(env, tmp_path):
    env.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(MeasError):
        f.settings([])


def test_main_stops_at_once_on_a_corner_without_a_weak_write_step(env, tmp_path):
    env.setenv("SIGNOFF_CORNER", "tt_cold")
    with pytest.raises(MeasError, match="no weak-write step"):
        f.main([])
    assert not list(tmp_path.glob("*.sp"))


def test_main_exits_non_zero_on_bad_input(env):
    import subprocess
    env.setenv("SIGNOFF_VDD", "fast")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_fit.py")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a number" in run.stderr


# ---------------------------------------------------------------- the model in Icarus

icarus = pytest.mark.skipif(shutil.which("iverilog") is None or not KIT_VERILOG.is_dir(),
                            reason="iverilog or the kit's Verilog models are missing")


@icarus
def test_model_access_is_its_equation(tmp_path):
    path = tmp_path / "p.params"
    f.write_params(path, PARAMS, ["test"])
    access, figures = f.run_model(tmp_path, path, f.read_cycles(), 1.8, PDK_ROOT)
    t_rep = 20.0 * (1.8 - 0.9) / (4 * 25.0) * 1e3        # 180 ps
    assert figures["t_rep_ps"] == pytest.approx(t_rep)
    assert figures["dv_bl_mv"] == pytest.approx(30.0 * (t_rep + 250.0) / 40.0)
    assert figures["margin_mv"] == pytest.approx(0.7 * 30.0 * 430.0 / 40.0 - 36.9 - 2.0)
    assert access == pytest.approx((1200 + t_rep + 250 + 300 + 100) * 1e-12, abs=1e-15)


@icarus
def test_model_reads_x_below_the_offset_bound(tmp_path):
    # margin 225.75 - 295.2 - 2 mV is below zero: Q stays unknown, and the bench fails
    path = tmp_path / "p.params"
    f.write_params(path, dict(PARAMS, sigma_os_mv=40.0), ["test"])
    with pytest.raises(MeasError, match="did not change"):
        f.run_model(tmp_path, path, f.read_cycles(), 1.8, PDK_ROOT)


@icarus
@pytest.mark.parametrize("step", ["9", "-1", "4.5"])
def test_model_stops_on_a_weak_write_step_out_of_range(tmp_path, step):
    path = tmp_path / "p.params"
    f.write_params(path, PARAMS, ["test"])
    lines = [("weak_write_step " + step if line.startswith("weak_write_step ") else line)
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="model's simulation failed"):
        f.run_model(tmp_path, path, f.read_cycles(), 1.8, PDK_ROOT)
    assert "not a step from 0 to 8" in (tmp_path / "model_sim.log").read_text()


@icarus
@pytest.mark.parametrize("edit", ["drop", "garble", "no_file"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, edit):
    path = tmp_path / "p.params"
    f.write_params(path, PARAMS, ["test"])
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("c_rbl_ff ")]
    elif edit == "garble":
        lines = [("c_rbl_ff twenty" if line.startswith("c_rbl_ff ") else line) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    if edit == "no_file":
        path = tmp_path / "none.params"
    with pytest.raises(MeasError, match="model's simulation failed"):
        f.run_model(tmp_path, path, f.read_cycles(), 1.8, PDK_ROOT)
    log = (tmp_path / "model_sim.log").read_text()
    assert "umars_model" in log and "FATAL" in log
