#!/usr/bin/env python3
"""Fit of the timed model (rtl/umars_model.sv) at one corner, and the read path's error budget.

    python3 benches/model_fit.py      (signoff's command bench: SIGNOFF_DIR, _HEADER,
                                       _NETLIST, _VDD, _TEMP and _CORNER set)

Block runs of the transistors fit each parameter: the read and replica currents (dc), the
detector's threshold (a slow fall of RBL), the bitline and replica-bitline capacitances by
charge (loads), CLK to the far wordline and the detector's delay with RBL driven (front),
the data lines' lag and the sense amplifier's delays on a real column (sense), the offset's
mean and sigma over 40 mismatch samples, seeds 1 to 40, one run each (offset). The model
then reads in Icarus, with the parameters just fitted and with the committed file
rtl/params/umars_CORNER.params, and a short read of the whole macro at the same corner gives
the access that both are compared with, and the dV_BL and dV_DL of the budget. Every run
takes the slice and the kit's standard cells as the sign-off netlist gives them, extracted
from their layouts.
"""

import argparse
import glob
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_stimuli  # noqa: E402
import read_post  # noqa: E402
import schedule  # noqa: E402
import umars_meas as m  # noqa: E402
from umars_meas import MeasError  # noqa: E402

PARAMS = ("i_read_ua", "i_rep_ua", "c_bl_ff", "c_rbl_ff", "v_trip_v", "n_rep", "t_clk2wl_ps",
          "t_det_ps", "k_dl", "t_sa_ps", "t_out_ps", "sigma_os_mv", "mean_os_mv", "weak_write_step")
# The weakest weak-write step (TS) that writes a good cell, 8 where none does, by corner:
# the sweep (make sweep, docs/weak_sweep.md: benches/weak_column.py's column with the slice
# extracted, the wordline up 20 ns as in a weak write with CLK high 20 ns, nominal devices),
# each step against a good cell. Not a block run of this bench: a corner that it
# does not name has no value, and the bench fails there.
WEAK_WRITE_STEP = {"tt": 6, "ss": 3, "ff": 8, "sf": 6, "fs": 5}
SAMPLES = 40          # mismatch samples of the offset
K_SIGMA = 1.23        # 95% upper bound of a 40-sample sigma (R14)
DV_BL_FIT = 0.25      # V: bitline swing over which I_read and C_BL are taken
OFFSET_RANGE = (-0.06, 0.0617)   # V, off-centre so that no trial sits at exactly 0 V
OFFSET_STEPS = 6    # halvings: 1.9 mV steps, which add 0.55 mV in quadrature to a 5.5 mV sigma (0.5%)
OFFSET_JUDGE, OFFSET_TSTOP, OFFSET_TMAX = 1.5e-9, 1.6e-9, 20e-12   # s: a trial's decision, end, largest step
SIM_TIMEOUT = 1200    # s, for any one ngspice run
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
COMMITTED_PARAMS = "rtl/params/umars_{corner}.params"
PROJECT_SPICE = ("build/xschem/*.spice", "build/spice/umars_array.spice", "spice/umars_rowdec.spice",
                 "spice/umars_replica.spice", "build/spice/umars_io.spice", "spice/umars_top.spice")
# the timed reads at the read bench's address: W0 R0 W1 R1 W0 R0, 40% duty, Q flips both ways
ADDRESS = schedule.LONGEST
ROW, COLUMNS = ADDRESS >> 2, [4 * bit + (ADDRESS & 3) for bit in range(schedule.BITS)]


def read_cycles():
    c = schedule.Cycle
    return [c("W", ADDRESS, 0x0, 0.4), c("R", ADDRESS, 0x0, 0.4),
            c("W", ADDRESS, 0xF, 0.4), c("R", ADDRESS, 0xF, 0.4, timed=True),
            c("W", ADDRESS, 0x0, 0.4), c("R", ADDRESS, 0x0, 0.4, timed=True)]


# ---------------------------------------------------------------- netlists

def subckts(text):
    """{name: text of .subckt ... .ends} of a SPICE file, names in lower case."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if name is not None:
                raise MeasError(f".subckt {words[1]} inside .subckt {name}")
            name, lines = words[1].lower(), []
        if name is not None:
            lines.append(line)
            if key == ".ends":
                found[name] = "\n".join(lines) + "\n"
                name = None
    if name is not None:
        raise MeasError(f".subckt {name} has no .ends")
    return found


def elements(body):
    """The element lines of a subckt text, continuations joined, comments dropped."""
    out = []
    for line in body.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasError("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def replica_cells(text):
    """N_rep: umars_repcell instances in umars_replica whose gate (RWL pin) is not on VSS."""
    cells = subckts(text)
    if "umars_replica" not in cells:
        raise MeasError("no .subckt umars_replica in the netlist")
    count = 0
    for line in elements(cells["umars_replica"]):
        words = line.split()
        if words[0][0].lower() == "x" and words[-1].lower() == "umars_repcell":
            if len(words) != 6:
                raise MeasError(f"umars_repcell takes 4 pins: {line}")
            if words[2].lower() not in ("vss", "0", "gnd"):
                count += 1
    if count == 0:
        raise MeasError("umars_replica holds no replica cell on a wordline")
    return count


def caps_on(text, subckt, net):
    """Capacitor lines of a subckt with one end on net (the other on VSS), as (name, value)."""
    cells = subckts(text)
    if subckt not in cells:
        raise MeasError(f"no .subckt {subckt} in the netlist")
    found = []
    for line in elements(cells[subckt]):
        words = line.split()
        if words[0][0].lower() == "c" and net.lower() in (words[1].lower(), words[2].lower()):
            if {words[1].lower(), words[2].lower()} != {net.lower(), "vss"}:
                raise MeasError(f"{subckt}: {line}: a capacitor on {net} not to VSS")
            found.append((words[0], words[3]))
    return found


MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


def junction_areas(name, body):
    """Every MOS device of a subckt gives its drain and source junctions (ad, as, pd, ps):
    the kit's models take them as zero where a netlist leaves them out."""
    for line in elements(body):
        words = line.split()
        if words[0][0].lower() not in "xm" or not any(MOS.fullmatch(w) for w in words):
            continue
        given = {w.split("=", 1)[0].lower() for w in words if "=" in w}
        lacking = [key for key in ("ad", "as", "pd", "ps") if key not in given]
        if lacking:
            raise MeasError(f"{name}: the device {words[0]} has no {', '.join(lacking)}: its "
                            f"junctions would be simulated as none")


def kit_cells(given, blocks):
    """The kit's standard cells that the blocks use, as the sign-off netlist gives them (each
    extracted from the kit's layout: a [[cell]] with parasitics = "c", named in the bench's
    cell). A kit cell that the netlist lacks, or one without junction areas, is an error."""
    used = set()
    for body in blocks:
        used |= {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", body, flags=re.I)}
    missing = sorted(name for name in used if name not in given)
    if missing:
        raise MeasError(f"the sign-off netlist has no {', '.join(missing)}: name each in the "
                        f"bench's cell, with a [[cell]] entry (parasitics = \"c\")")
    for name in sorted(used):
        junction_areas(name, given[name])
    return sorted(used)


def library(netlist_path):
    """One SPICE text: the sign-off netlist's cells (the extracted slice and the kit's
    standard cells), and the project's blocks that it does not hold. Every MOS device in it
    must give its junction areas."""
    netlist = Path(netlist_path).read_text()
    given = subckts(netlist)
    if "umars_slice" not in given:
        raise MeasError(f"{netlist_path} holds no umars_slice (the bench needs cell = \"umars_slice\")")
    parts = [f"* cells of the sign-off netlist {netlist_path}", netlist]
    own = {}
    for pattern in PROJECT_SPICE:
        files = sorted(glob.glob(str(ROOT / pattern)))
        if not files:
            raise MeasError(f"no {pattern}: build the project first (make all)")
        for path in files:
            for name, body in subckts(Path(path).read_text()).items():
                if name not in given:
                    own[name] = body
    kit_cells(given, own.values())
    for name, body in {**given, **own}.items():
        junction_areas(name, body)
    parts += [f"* project blocks"] + list(own.values())
    return "\n".join(parts) + "\n", netlist + "\n".join(own.values())


def cut_top(text):
    """umars_top as umars_top_cut: the control's RBL input apart from the replica, as a
    port RBL_DET, so that a bench drives the detector."""
    body = subckts(text).get("umars_top")
    if body is None:
        raise MeasError("no .subckt umars_top in the netlist")
    lines = elements(body)
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = "umars_top_cut"
            words.append("RBL_DET")
        elif words[0].lower() == "xctrl":
            if words[4].upper() != "RBL":
                raise MeasError(f"umars_top: the control's fourth pin is not RBL: {line}")
            words[4] = "RBL_DET"
        elif words[0].lower() == ".ends":
            words = [".ends", "umars_top_cut"]
        out.append(" ".join(words))
    if not any(w.lower().startswith("xctrl ") for w in out):
        raise MeasError("umars_top has no instance xctrl")
    return "\n".join(out) + "\n"


def mismatch_header(text, seed):
    """The corner's header with mismatch on and a fixed seed."""
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text, flags=re.M | re.I):
        raise MeasError("the header has no line '.param MC_MM_SWITCH=0'")
    text = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M | re.I)
    if not re.search(r"^\.option.*\bseed\s*=\s*\d+", text, flags=re.M | re.I):
        raise MeasError("the header has no '.option seed=N'")
    return re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", text, flags=re.I)


# ---------------------------------------------------------------- measurements

def read_table(path, needed):
    """A wrdata file (wr_vecnames, wr_singlescale): {column: array}; the first column is the scale."""
    if not os.path.isfile(path):
        raise MeasError(f"no data file {path}")
    with open(path, errors="replace") as file:
        names = [m.column_name(word) for word in file.readline().split()]
    missing = [name for name in needed if name not in names]
    if not names or missing:
        raise MeasError(f"{path} has no column {', '.join(missing) or 'at all'}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None, dtype=float)
    except ValueError as error:
        raise MeasError(f"{path}: unreadable: {error}") from None
    if data.shape[1] != len(names) or len(data) < 2:
        raise MeasError(f"{path}: {data.shape[1]} columns for {len(names)} names, {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def level_at(x, y, level, what):
    """The x at which y first crosses level (either way), by straight lines."""
    t = m.crossings(np.asarray(x, float), np.asarray(y, float), level)
    if len(t) == 0:
        raise MeasError(f"{what} never crosses {level:.4g}")
    return float(t[0])


def effective_current(v, i, v_hi, v_lo):
    """The steady current that takes a fixed capacitance from v_hi to v_lo in the same time
    as i(v) does: (v_hi - v_lo) / integral of dv / i(v)."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    order = np.argsort(v)
    v, i = v[order], i[order]
    if not (v[0] <= v_lo < v_hi <= v[-1] * (1 + 1e-9)):
        raise MeasError(f"the sweep {v[0]:.3f}..{v[-1]:.3f} V does not span {v_lo:.3f}..{v_hi:.3f} V")
    grid = np.linspace(v_lo, min(v_hi, v[-1]), 401)
    current = np.interp(grid, v, i)
    if np.any(current <= 0):
        raise MeasError(f"the current is not positive over {v_lo:.3f}..{v_hi:.3f} V (a sign or a dead device)")
    time_per_farad = float(np.sum((1 / current[1:] + 1 / current[:-1]) * np.diff(grid)) / 2)
    return (grid[-1] - grid[0]) / time_per_farad


def charge_capacitance(t, v, i, v_hi, v_lo):
    """Capacitance of a node pulled down by a source: charge into the source (i, leakage at
    the start taken off) between v falling through v_hi and through v_lo, over v_hi - v_lo."""
    t, v, i = (np.asarray(a, float) for a in (t, v, i))
    t_hi = m.crossings(t, v, v_hi, direction=-1)
    t_lo = m.crossings(t, v, v_lo, direction=-1)
    if len(t_hi) == 0 or len(t_lo) == 0 or t_lo[0] <= t_hi[0]:
        raise MeasError(f"the node does not fall from {v_hi:.3f} to {v_lo:.3f} V")
    leak = float(i[0])
    inside = (t > t_hi[0]) & (t < t_lo[0])
    times = np.concatenate(([t_hi[0]], t[inside], [t_lo[0]]))
    values = np.interp(times, t, i) - leak
    charge = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)
    c = charge / (v_hi - v_lo)
    if c <= 0:
        raise MeasError(f"a capacitance of {c:.3g} F: the charge runs the wrong way")
    return c


def offset_stats(samples):
    """(mean, sigma) of the offset samples, sigma over n - 1."""
    x = np.asarray(samples, float)
    if len(x) != SAMPLES:
        raise MeasError(f"{len(x)} offset samples, not {SAMPLES}")
    if not np.all(np.isfinite(x)):
        raise MeasError("an offset sample is not a number")
    return float(np.mean(x)), float(np.std(x, ddof=1))


def margin(dv_dl_mv, sigma_mv, mean_mv):
    """dV_DL less 6 x 1.23 sigma less |mean| (R14, S4)."""
    return dv_dl_mv - 6 * K_SIGMA * sigma_mv - abs(mean_mv)


def error_pct(model, spice):
    if not spice > 0 or not model > 0:
        raise MeasError(f"accesses {model} and {spice}: not both positive")
    return 100 * abs(model - spice) / spice


def model_reads(text, timed):
    """Figures of the model's testbench output: (worst access in ps over the timed reads,
    {t_rep_ps, dv_bl_mv, dv_dl_mv, margin_mv} of the last read)."""
    reads = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["read"]:
            continue
        if len(words) >= 3 and words[2] == "no_change":
            reads[int(words[1])] = None
            continue
        if len(words) != 13 or words[2] != "access_ps" or not words[4].startswith("q="):
            raise MeasError(f"unparsed testbench line: {line}")
        figures = {"access_ps": float(words[3]), "q": words[4][2:]}
        for k in range(5, 13, 2):
            figures[words[k]] = float(words[k + 1])
        reads[int(words[1])] = figures
    if not any(line.startswith("done ") for line in text.splitlines()):
        raise MeasError("the model's testbench did not finish")
    worst, last = None, None
    for k, want in timed.items():
        if k not in reads:
            raise MeasError(f"the model's testbench printed no read {k}")
        if reads[k] is None:
            raise MeasError(f"the model's Q did not change in timed read {k}")
        got = reads[k]["q"]
        if set(got) - {"0", "1"} or int(got, 2) != want:
            raise MeasError(f"the model read {got} in timed read {k}, not {want:04b}")
        worst = reads[k]["access_ps"] if worst is None else max(worst, reads[k]["access_ps"])
        last = reads[k]
    if worst is None:
        raise MeasError("no timed read")
    return worst, {key: last[key] for key in ("t_rep_ps", "dv_bl_mv", "dv_dl_mv", "margin_mv")}


def weak_write_step(corner):
    if corner not in WEAK_WRITE_STEP:
        raise MeasError(f"no weak-write step for the corner {corner!r}: the table has "
                        f"{', '.join(WEAK_WRITE_STEP)}")
    return WEAK_WRITE_STEP[corner]


def write_params(path, values, comment):
    missing = [name for name in PARAMS if name not in values]
    if missing:
        raise MeasError(f"no fitted value for {', '.join(missing)}")
    lines = [f"# {line}" for line in comment] + [f"{name} {values[name]:.6g}" for name in PARAMS]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- runs

class Runner:
    def __init__(self, folder, header, lib_name, given):
        """given: the sign-off netlist's subckts, where each deck's kit cells must be."""
        self.folder, self.header, self.lib, self.given = Path(folder), header, lib_name, given
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    def deck(self, name, title, body, header=None):
        kit_cells(self.given, [body])
        text = (f"{title}\n.include {header or self.header}\n.include {self.lib}\n{body}\n.end\n")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            try:
                rc = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=SIM_TIMEOUT).returncode
            except subprocess.TimeoutExpired:
                raise MeasError(f"{name}.sp ran over {SIM_TIMEOUT} s") from None
        log_text = (self.folder / f"{name}.log").read_text(errors="replace")
        if rc != 0 or re.search(r"^(Error|.*\berror:)", log_text, flags=re.M | re.I):
            raise MeasError(f"{name}.sp failed (exit {rc}); see {self.folder / (name + '.log')}")
        return log_text


def fit_dc(run, vdd):
    """I_read and I_rep by dc; V_trip from a slow fall of the control's RBL input."""
    step = 0.005
    body = f"""* read current of a bitcell holding 0 on BL's side, wordline on; one replica cell
vdd vdd 0 {vdd}
xc bl vdd vdd vdd 0 umars_bitcell
vbl bl 0 {vdd}
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
xr rbl vdd vdd 0 umars_repcell
vrbl rbl 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
op
dc vbl {vdd - 2 * DV_BL_FIT:.4f} {vdd:.4f} {step}
let ibl = -i(vbl)
let q = v(xc.q)
wrdata dc_bl.dat ibl q
dc vrbl 0 {vdd:.4f} {step}
let irbl = -i(vrbl)
wrdata dc_rbl.dat irbl
.endc"""
    run.deck("dc", "model fit: read and replica currents", body)
    bl = read_table(run.folder / "dc_bl.dat", ["ibl", "q"])
    if np.max(bl["q"]) > 0.3 * vdd:
        raise MeasError("the bitcell's 0 node rose above 30% of VDD in the read-current sweep")
    v_bl = list(bl.values())[0]
    i_read = effective_current(v_bl, bl["ibl"], vdd, vdd - DV_BL_FIT)
    # the detector: the control idle, RBL falling at 0.1 V/ns, about a fortieth of the replica's slope
    t_fall = vdd / 0.1e9
    body = f"""* the control idle (CLK, CS_Q, WE_Q low), its RBL input falling slowly from VDD
vdd vdd 0 PWL(0 0 1n {vdd})
vrbl rbl 0 PWL(0 0 1n {vdd} 3n {vdd} {3e-9 + t_fall:.4e} 0)
xd 0 0 0 rbl 0 0 0 0 0 d_wlen d_rwlen d_pch d_eq d_sae d_wden d_k vdd 0 umars_ctrl
.tran 20p {3e-9 + t_fall:.4e} 0 100p
.control
set wr_singlescale
set wr_vecnames
run
let trip = v(xd.trip)
wrdata det.dat rbl trip
.endc"""
    run.deck("det", "model fit: detector threshold", body)
    det = read_table(run.folder / "det.dat", ["time", "rbl", "trip"])
    late = det["time"] > 3e-9
    t_trip = level_at(det["time"][late], det["trip"][late], vdd / 2, "the detector's output")
    v_trip = float(np.interp(t_trip, det["time"], det["rbl"]))
    rbl = read_table(run.folder / "dc_rbl.dat", ["irbl"])
    i_rep = effective_current(list(rbl.values())[0], rbl["irbl"], vdd, v_trip)
    return i_read, i_rep, v_trip


def fit_loads(run, vdd, v_trip, top_text):
    """C_BL (bitline 15 with its cells, slice 3 selected and its data lines) and C_RBL
    (replica column, the top's RBL wire, the control's detector gates), by charge."""
    arr = ["vdd"] * 15 + ["bl15"] + ["vdd"] * 16 + ["0"] * 16 + ["vdd", "0"]
    wires = "\n".join(f"{name}_t rbl 0 {value}" for name, value in caps_on(top_text, "umars_top", "RBL"))
    body = f"""vdd vdd 0 {vdd}
* bitline 15: the array with every wordline off, every other bitline at VDD; slice 3 with
* select 3 on, precharge off; its write driver off
xarr {' '.join(arr)} umars_array
xs3 vdd vdd vdd bl15 vdd vdd vdd vdd vdd vdd 0 0 0 vdd vdd vdd vdd 0 0 dl dlb q sad vdd 0 umars_slice
xw 0 0 0 0 0 0 0 0 0 0 0 dl dlb vdd 0 umars_wdrv
cq q 0 20f
vb bl15 0 pwl(0 {vdd} 0.5n {vdd} 2.5n {vdd - 2 * DV_BL_FIT})
* replica bitline: the column with its wordline off and precharge off, the wire that
* umars_top puts on RBL, the control's detector
xrep 0 rbl rwlf vdd vdd 0 umars_replica
{wires}
xd 0 0 0 rbl 0 0 0 0 0 d_wlen d_rwlen d_pch d_eq d_sae d_wden d_k vdd 0 umars_ctrl
vr rbl 0 pwl(0 {vdd} 0.5n {vdd} 2.5n 0)
.tran 2p 2.6n 0 10p
.control
set wr_singlescale
set wr_vecnames
run
let ib = i(vb)
let ir = i(vr)
wrdata loads.dat bl15 ib rbl ir
.endc"""
    run.deck("loads", "model fit: bitline and replica bitline capacitance by charge", body)
    w = read_table(run.folder / "loads.dat", ["time", "bl15", "ib", "rbl", "ir"])
    c_bl = charge_capacitance(w["time"], w["bl15"], w["ib"], vdd - 0.05, vdd - DV_BL_FIT)
    c_rbl = charge_capacitance(w["time"], w["rbl"], w["ir"], vdd, v_trip)
    return c_bl, c_rbl


def stim_file(path, cycles):
    lines = [f"* written by benches/model_fit.py: {len(cycles)} cycles",
             f".param tstop={schedule.end_time(cycles):.4e}"]
    for pin, points in gen_stimuli.levels(cycles).items():
        node = pin.lower()
        words = gen_stimuli.pwl(points)
        lines.append(f"v{node} src_{node} 0 PWL(")
        lines += [f"+ {' '.join(words[i:i + 6])}" for i in range(0, len(words), 6)]
        lines.append("+ )")
        lines.append(f"r{node} src_{node} {node} {gen_stimuli.RSRC}")
    Path(path).write_text("\n".join(lines) + "\n")


def fit_front(run, vdd, v_trip, slope):
    """t_clk2wl (CLK to the far wordline of the read's row) and t_det (RBL through V_trip
    to SAE): the macro with the detector's input driven by a ramp of the replica's slope."""
    cycles = [schedule.Cycle("R", ADDRESS, 0xF, 0.4)]
    stim_file(run.folder / "front_stim.spice", cycles)
    clk = schedule.cycle_start(0)
    t0 = clk + 2.5e-9
    t1 = t0 + vdd / slope
    body = f""".include front_top.spice
.include front_stim.spice
vio vdd_io 0 PWL(0 0 0.2n 0 2.2n {vdd})
vctl vdd_ctl 0 PWL(0 0 0.2n 0 2.2n {vdd})
vdec vdd_dec 0 PWL(0 0 0.2n 0 2.2n {vdd})
varr vdd_arr 0 PWL(0 0 0.2n 0 2.2n {vdd})
vsl vdd_sl 0 PWL(0 0 0.2n 0 2.2n {vdd})
* the detector's input: RBL as the replica would bring it, up with the supply, down at
* the replica's slope from {t0 * 1e9:.3f} ns
vrbl rbl_det 0 PWL(0 0 0.2n 0 2.2n {vdd} {t0:.4e} {vdd} {t1:.4e} 0)
xtop clk cs we tm ts0 ts1 ts2 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 rbl_det umars_top_cut
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
.save v(clk) v(rbl_det) v(xtop.sae) v(xtop.xarr.wlf_{ROW}) v(xtop.rwl_far)
.tran 10p {t1 + 1.0e-9:.4e} 0 100p
.control
set wr_singlescale
set wr_vecnames
run
let sae = v(xtop.sae)
let wlf = v(xtop.xarr.wlf_{ROW})
let rwlf = v(xtop.rwl_far)
wrdata front.dat clk rbl_det sae wlf rwlf
.endc"""
    run.deck("front", "model fit: CLK to the far wordline, RBL to SAE", body)
    w = read_table(run.folder / "front.dat", ["time", "clk", "rbl_det", "sae", "wlf", "rwlf"])
    return front_delays(w, vdd, v_trip, clk)


def front_delays(w, vdd, v_trip, clk_nominal):
    t = w["time"]
    half = vdd / 2
    clk = m.crossings(t, w["clk"], half, clk_nominal - 1e-9, clk_nominal + 1e-9, +1)
    if len(clk) == 0:
        raise MeasError("CLK does not rise through VDD/2 near its edge")
    wl = m.crossings(t, w["wlf"], half, clk[0], np.inf, +1)
    if len(wl) == 0:
        raise MeasError("the far wordline never rises through VDD/2")
    rbl = m.crossings(t, w["rbl_det"], v_trip, wl[0], np.inf, -1)
    if len(rbl) == 0:
        raise MeasError("RBL never falls through V_trip after the wordline rises")
    sae = m.crossings(t, w["sae"], half, clk[0], np.inf, +1)
    if len(sae) == 0:
        raise MeasError("SAE never rises through VDD/2")
    if sae[0] < rbl[0]:
        raise MeasError("SAE rises before RBL reaches V_trip")
    rwl = m.crossings(t, w["rwlf"], half, clk[0], np.inf, +1)
    if len(rwl) == 0:
        raise MeasError("the replica wordline's far end never rises through VDD/2")
    return float(wl[0] - clk[0]), float(sae[0] - rbl[0]), float(rwl[0] - wl[0])


def fit_sense(run, vdd, t_wl_sae):
    """k_dl, t_sa and t_out: the array and the four slices, rows 14 and 15 read in turn
    (0, 1, 0) through a wordline driver, SAE from the control's two output cells at
    t_wl_sae after the driver's input."""
    period, t_first = 5e-9, 1e-9
    rows = (ROW - 1, ROW, ROW - 1)
    arr = ([f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)]
           + [f"wl{r}" if r in rows else "0" for r in range(16)] + ["vdd", "0"])
    slices = "\n".join(
        f"xs{i} {' '.join(f'bl{4 * i + k}' for k in range(4))} {' '.join(f'blb{4 * i + k}' for k in range(4))} "
        f"pch_b eq_b {' '.join(f'sel{k}' for k in range(4))} {' '.join(f'selb{k}' for k in range(4))} "
        f"sae dl{i} dlb{i} q{i} sad{i} vdd 0 umars_slice\n"
        f"xw{i} 0 0 0 0 0 0 0 0 0 0 0 dl{i} dlb{i} vdd 0 umars_wdrv\ncq{i} q{i} 0 20f" for i in range(4))
    sel = ADDRESS & 3
    sels = "\n".join(f"vsel{k} sel{k} 0 {vdd if k == sel else 0}\nvselb{k} selb{k} 0 {0 if k == sel else vdd}"
                     for k in range(4))
    ics = []
    for r, q in ((ROW - 1, 0), (ROW, 1)):
        for c in COLUMNS:
            ics.append(f".ic v(xarr.xc_{r}_{c}.q)={q * vdd} v(xarr.xc_{r}_{c}.qb)={(1 - q) * vdd}")

    def pulse(starts, width, edge=100e-12):
        words = ["0 0"]
        for s in starts:
            words += [f"{s:.4e} 0", f"{s + edge:.4e} {vdd}", f"{s + width:.4e} {vdd}", f"{s + width + edge:.4e} 0"]
        return " ".join(words)

    starts = [t_first + k * period for k in range(3)]
    wl_on = 0.2e-9
    wl_src = "\n".join(
        f"vwl{r} wli{r} 0 PWL({pulse([s + wl_on for s, rr in zip(starts, rows) if rr == r], t_wl_sae)})\n"
        f"xwd{r} wli{r} wli{r} wl{r} vdd 0 umars_wldrv" for r in sorted(set(rows)))
    body = f"""vdd vdd 0 {vdd}
xarr {' '.join(arr)} umars_array
{slices}
{sels}
* precharge off over each read, as the control's last inverters drive it
vpch pchi 0 PWL({pulse(starts, 3.0e-9)})
xpch1 pchi 0 0 vdd vdd pchn sky130_fd_sc_hd__inv_2
xpch2 pchn 0 0 vdd vdd pch_b sky130_fd_sc_hd__inv_4
xeq2 pchn 0 0 vdd vdd eq_b sky130_fd_sc_hd__inv_2
* wordline drivers of rows {rows[0]} and {rows[1]}
{wl_src}
* SAE through the control's own output cells (nand2_4, inv_8)
vsae saei 0 PWL({pulse([s + wl_on + t_wl_sae for s in starts], 2.0e-9)})
xsae1 saei vdd 0 0 vdd vdd saeb sky130_fd_sc_hd__nand2_4
xsae2 saeb 0 0 vdd vdd sae sky130_fd_sc_hd__inv_8
{chr(10).join(ics)}
.tran 5p {starts[-1] + period:.4e} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sense.dat sae sad3 q3 bl{COLUMNS[3]} blb{COLUMNS[3]} dl3 dlb3 wl{ROW}
.endc"""
    run.deck("sense", "model fit: data-line lag and sense amplifier, a real column", body)
    w = read_table(run.folder / "sense.dat",
                   ["time", "sae", "sad3", "q3", f"bl{COLUMNS[3]}", f"blb{COLUMNS[3]}", "dl3", "dlb3"])
    return sense_figures(w, vdd, [(s, s + period, want) for s, want in zip(starts[1:], (1, 0))],
                         f"bl{COLUMNS[3]}", f"blb{COLUMNS[3]}")


def sense_figures(w, vdd, reads, bl, blb):
    """(k_dl, t_sa, t_out) over timed reads [(start, end, data)]: k_dl the mean of dV_DL / dV_BL
    at SAE; t_sa (SAE to SA_done) and t_out (SA_done to Q) of the read with the slowest Q."""
    t, half = w["time"], vdd / 2
    ratios, worst = [], None
    for start, end, want in reads:
        sae = m.crossings(t, w["sae"], half, start, end, +1)
        if len(sae) == 0:
            raise MeasError(f"SAE never rises in the read from {start * 1e9:.2f} ns")
        sign = 1 if want else -1
        dv_bl = sign * float(np.interp(sae[0], t, w[bl] - w[blb]))
        dv_dl = sign * float(np.interp(sae[0], t, w["dl3"] - w["dlb3"]))
        if dv_bl <= 0 or dv_dl <= 0:
            raise MeasError(f"the read from {start * 1e9:.2f} ns has the wrong sign at SAE "
                            f"(dV_BL {dv_bl * 1e3:.1f} mV, dV_DL {dv_dl * 1e3:.1f} mV)")
        ratios.append(dv_dl / dv_bl)
        done = m.crossings(t, w["sad3"], half, sae[0], end, +1)
        q = m.crossings(t, w["q3"], half, sae[0], end, +1 if want else -1)
        if len(done) == 0 or len(q) == 0:
            raise MeasError(f"SA_done or Q does not switch in the read from {start * 1e9:.2f} ns")
        t_sa, t_q = float(done[0] - sae[0]), float(q[0] - sae[0])
        if worst is None or t_q > worst[1]:
            worst = (t_sa, t_q)
    return float(np.mean(ratios)), worst[0], worst[1] - worst[0]


def latch_nodes(netlist_text):
    """The sense latch's two outputs inside umars_slice, as the extraction or the schematic
    names them."""
    body = subckts(netlist_text).get("umars_slice", "")
    for left, right in (("xsa_ol", "xsa_or"), ("xsa.ol", "xsa.or")):
        if re.search(rf"\s{re.escape(left)}\s", body, flags=re.I):
            return left, right
    if "umars_senseamp" in body.lower():
        return "xsa.ol", "xsa.or"
    raise MeasError("umars_slice has no latch output xsa_ol (extracted) or instance xsa (schematic)")


def offset_deck(vdd, nodes):
    """One mismatch sample: the slice's input offset by a binary search over one read a
    trial. Column 0 selected, precharge off, its bitlines at VDD - 50 mV +/- vin/2 through
    10 kohm with a bitline's load, settled by the operating point; SAE at 0.2 ns through the
    control's output cells; each trial judged by the sign of the latch's outputs 1.2 ns
    after SAE (the ends of the range must resolve fully)."""
    lo, hi = OFFSET_RANGE
    ol, orr = (f"v(xs.{n})" for n in nodes)
    return f"""vdd vdd 0 {vdd}
vpch pch_b 0 {vdd}
vsel sel_on 0 {vdd}
* the input pair's sources, set by each trial
vbl bs 0 {vdd - 0.05}
vblb bbs 0 {vdd - 0.05}
rbl bs bl 10k
rblb bbs blb 10k
xlb bl 0 bl_load
xlbb blb 0 bl_load
xs bl vdd vdd vdd blb vdd vdd vdd pch_b pch_b sel_on 0 0 0 0 vdd vdd vdd sae dl dlb q sad vdd 0 umars_slice
cq q 0 20f
cdone sad 0 5f
vsae saei 0 PWL(0 0 0.2n 0 0.3n {vdd})
xsae1 saei vdd 0 0 vdd vdd saeb sky130_fd_sc_hd__nand2_4
xsae2 saeb 0 0 vdd vdd sae sky130_fd_sc_hd__inv_8
* a bitline's 16 cells and wire: 20 fF and 16 access devices' junctions
.subckt bl_load bl vss
cbl bl vss 20f
xacc bl vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0 nrd=0.043 nrs=0.043
.ends bl_load
.save {ol} {orr}
.control
setplot const
let lo = {lo}
let hi = {hi}
let vt = 0
let v_bl = 0
let v_blb = 0
let k = -2
while k < {OFFSET_STEPS}
  setplot const
  if k = -2
    let const.vt = hi
  else
    if k = -1
      let const.vt = lo
    else
      let const.vt = (lo + hi)/2
    end
  end
  * the sources altered in place, so that the next tran starts from a new operating point:
  * alterparam and reset would rebuild the circuit, 40% of the bench's offset time
  let const.v_bl = {vdd - 0.05} + const.vt/2
  let const.v_blb = {vdd - 0.05} - const.vt/2
  alter vbl dc = const.v_bl
  alter vblb dc = const.v_blb
  tran 5p {OFFSET_TSTOP:.3e} 0 {OFFSET_TMAX:.3e}
  meas tran vol find {ol} at={OFFSET_JUDGE:.3e}
  meas tran vor find {orr} at={OFFSET_JUDGE:.3e}
  * a failed measure leaves its vector out, so that neither test holds
  let dec = -1
  if (vor - vol > 0)
    let dec = 1
  end
  if (vol - vor >= 0)
    let dec = 0
  end
  if dec = -1
    echo "error: no latch decision at vin = $&const.vt V"
    quit 1
  end
  if k < 0
    if abs(vor - vol) < {vdd / 2}
      echo "error: the latch does not resolve at vin = $&const.vt V, an end of the search range"
      quit 1
    end
  end
  if k = -2
    if dec = 0
      echo "error: vin = $&const.vt V does not read 1: the offset is outside the search range"
      quit 1
    end
  else
    if k = -1
      if dec = 1
        echo "error: vin = $&const.vt V does not read 0: the offset is outside the search range"
        quit 1
      end
    else
      if dec = 1
        let const.hi = const.vt
      else
        let const.lo = const.vt
      end
    end
  end
  let const.k = const.k + 1
end
setplot const
if k < {OFFSET_STEPS}
  echo "error: the search stopped early"
  quit 1
end
let vos_mv = 1000*(lo + hi)/2
print vos_mv
.endc"""


def fit_offset(run, vdd, header_text, nodes):
    """(mean, sigma) of the input offset over SAMPLES mismatch samples, seeds 1..SAMPLES,
    one run a sample."""
    values = []
    for seed in range(1, SAMPLES + 1):
        header = run.folder / f"header_mm{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        log = run.deck(f"offset{seed}", f"model fit: sense-amplifier offset, seed {seed}",
                       offset_deck(vdd, nodes), header.name)
        found = re.findall(r"^vos_mv\s*=\s*(\S+)", log, flags=re.M)
        if len(found) != 1:
            raise MeasError(f"the offset run of seed {seed} printed no vos_mv")
        value = float(found[0])
        step = (OFFSET_RANGE[1] - OFFSET_RANGE[0]) / 2 ** OFFSET_STEPS * 1e3
        if not OFFSET_RANGE[0] * 1e3 + 2 * step < value < OFFSET_RANGE[1] * 1e3 - 2 * step:
            raise MeasError(f"offset of seed {seed}, {value:.2f} mV, is at an end of the search range")
        values.append(value)
    return offset_stats(values)


def short_read(run, vdd):
    """The whole macro: W0 R0 W1 R1 W0 R0 at the read bench's address; read_post's figures."""
    cycles = read_cycles()
    stim_file(run.folder / "read_stim.spice", cycles)
    deck = (ROOT / "benches" / "read.sp").read_text()
    # the read bench's deck, bypass and all
    for old, new in ((".include spice/umars_top.spice\n", ""),
                     (".include build/stim/read_stim.spice\n", ".include read_stim.spice\n")):
        if old not in deck:
            raise MeasError(f"benches/read.sp has no line {old.strip()!r}")
        deck = deck.replace(old, new)
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".end\n", "")
    if rest.rstrip().endswith(".end"):
        rest = rest.rstrip()[:-4]
    run.deck("read", "model fit: " + title, rest)
    return read_post.measure(str(run.folder), vdd, cycles, both_states=False)


def run_model(folder, params_path, cycles, vdd, pdk_root, tag="model"):
    """Compile and run the model on the cycles; (worst access of the timed reads in s, figures).
    The simulation's log is TAG_sim.log."""
    folder = Path(folder)
    lines = [f"{c.op} {c.addr:x} {c.data:x} {c.duty}" for c in cycles]
    (folder / "model_cycles.txt").write_text("\n".join(lines) + "\n")
    kit = Path(pdk_root) / KIT_VERILOG
    sources = [ROOT / "rtl/umars_model.sv", ROOT / "rtl/umars_io.sv", kit / "primitives.v",
               kit / "sky130_fd_sc_hd.v", ROOT / "benches/model_tb.sv"]
    for path in sources:
        if not path.is_file():
            raise MeasError(f"no {path}")
    compile_run = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o",
                                  str(folder / "model_tb.vvp")] + [str(p) for p in sources],
                                 capture_output=True, text=True)
    (folder / "model_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise MeasError(f"iverilog failed; see {folder / 'model_compile.log'}")
    sim = subprocess.run(["vvp", "-n", str(folder / "model_tb.vvp"), f"+umars_params={params_path}",
                          f"+cycles={folder / 'model_cycles.txt'}", f"+vdd={vdd}"],
                         capture_output=True, text=True, timeout=300)
    (folder / f"{tag}_sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "FATAL" in sim.stdout + sim.stderr:
        raise MeasError(f"the model's simulation failed; see {folder / (tag + '_sim.log')}")
    timed = {k: c.data for k, c in enumerate(cycles) if c.timed}
    worst_ps, figures = model_reads(sim.stdout, timed)
    return worst_ps * 1e-12, figures


# ---------------------------------------------------------------- the bench

def settings(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    for name in ("dir", "header", "netlist", "vdd", "temp", "corner"):
        parser.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "vdd", "temp", "corner"):
        if not getattr(args, name):
            raise MeasError(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
    for name in ("header", "netlist"):
        if not os.path.isfile(getattr(args, name)):
            raise MeasError(f"no {name} file {getattr(args, name)}")
    if not os.path.isdir(args.dir):
        raise MeasError(f"no run folder {args.dir}")
    for name, what in (("vdd", "supply"), ("temp", "temperature")):
        try:
            setattr(args, name, float(getattr(args, name)))
        except ValueError:
            raise MeasError(f"the {what} {getattr(args, name)!r} is not a number") from None
    if not 0.5 < args.vdd < 5:
        raise MeasError(f"the supply {args.vdd} V is out of any sense")
    if not re.fullmatch(r"\w+", args.corner):
        raise MeasError(f"the corner name {args.corner!r} is not a plain word")
    return args


def main(argv=None):
    args = settings(argv)
    step = weak_write_step(args.corner)
    folder, vdd = Path(args.dir).resolve(), args.vdd
    lib_text, netlist_text = library(args.netlist)
    (folder / "lib.spice").write_text(lib_text)
    (folder / "front_top.spice").write_text(cut_top(netlist_text))
    run = Runner(folder, Path(args.header).resolve(), "lib.spice", subckts(Path(args.netlist).read_text()))

    p = {"n_rep": replica_cells(netlist_text)}
    i_read, i_rep, p["v_trip_v"] = fit_dc(run, vdd)
    p["i_read_ua"], p["i_rep_ua"] = i_read * 1e6, i_rep * 1e6
    c_bl, c_rbl = fit_loads(run, vdd, p["v_trip_v"], netlist_text)
    p["c_bl_ff"], p["c_rbl_ff"] = c_bl * 1e15, c_rbl * 1e15
    t_rep = c_rbl * (vdd - p["v_trip_v"]) / (p["n_rep"] * i_rep)
    slope = p["n_rep"] * i_rep / c_rbl
    t_clk2wl, t_det, rwl_lag = fit_front(run, vdd, p["v_trip_v"], slope)
    p["t_clk2wl_ps"], p["t_det_ps"] = t_clk2wl * 1e12, t_det * 1e12
    k_dl, t_sa, t_out = fit_sense(run, vdd, t_rep + t_det)
    p["k_dl"], p["t_sa_ps"], p["t_out_ps"] = k_dl, t_sa * 1e12, t_out * 1e12
    p["mean_os_mv"], p["sigma_os_mv"] = fit_offset(run, vdd, Path(args.header).read_text(),
                                                         latch_nodes(netlist_text))
    p["weak_write_step"] = step

    # the file takes its name only once every run and figure below has come out
    params_path = folder / f"umars_{args.corner}.params.fitting"
    write_params(params_path, p, [
        f"UMARS timed-model parameters, corner {args.corner}: {vdd:g} V, {args.temp:g} C.",
        "Generated by benches/model_fit.py, the model bench of signoff/umars.toml",
        f"(signoff sim signoff/umars.toml model --corner {args.corner}; make model-params), from",
        "block runs of the transistors with the slice and the kit's standard cells extracted;",
        "weak_write_step from the table in benches/model_fit.py. Do not edit: run it again."])
    model_access, model = run_model(folder, params_path, read_cycles(), vdd, args.pdk_root)
    # the parameter file that the product ships (make model-params), on the same reads
    committed = ROOT / COMMITTED_PARAMS.format(corner=args.corner)
    if not committed.is_file():
        raise MeasError(f"no parameter file {committed} for the corner: make model-params writes it")
    committed_access, _ = run_model(folder, committed, read_cycles(), vdd, args.pdk_root, tag="committed")
    spice = short_read(run, vdd)
    if spice["errors"]:
        raise MeasError(f"the transistor read got {spice['errors']} bits wrong")
    spice_access = spice["access_ns"] * 1e-9

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "access_error_pct": error_pct(model_access, spice_access),
        "model_access_ns": model_access * 1e9,
        "committed_access_error_pct": error_pct(committed_access, spice_access),
        "committed_model_access_ns": committed_access * 1e9,
        "spice_access_ns": spice_access * 1e9,
        "i_read_ua": p["i_read_ua"],
        "i_rep_ua": p["i_rep_ua"],
        "c_bl_ff": p["c_bl_ff"],
        "c_rbl_ff": p["c_rbl_ff"],
        "n_rep": p["n_rep"],
        "v_trip_v": p["v_trip_v"],
        "t_clk2wl_ps": p["t_clk2wl_ps"],
        "t_rep_ps": model["t_rep_ps"],
        "t_det_ps": p["t_det_ps"],
        "t_sa_ps": p["t_sa_ps"],
        "t_out_ps": p["t_out_ps"],
        "k_dl": p["k_dl"],
        "rwl_lag_ps": rwl_lag * 1e12,
        "dvbl_mv": spice["dvbl_mv"],
        "dvdl_mv": spice["dvdl_mv"],
        "spice_t_rep_ps": spice["t_rep_ps"],
        "spice_t_det_ps": spice["t_det_ps"],
        "sigma_os_mv": p["sigma_os_mv"],
        "mean_os_mv": p["mean_os_mv"],
        "margin_mv": margin(spice["dvdl_mv"], p["sigma_os_mv"], p["mean_os_mv"]),
        "model_dvbl_mv": model["dv_bl_mv"],
        "model_dvdl_mv": model["dv_dl_mv"],
        "model_margin_mv": model["margin_mv"],
        "cpu_min": (cpu.ru_utime + cpu.ru_stime) / 60,
    }
    params_path.replace(folder / f"umars_{args.corner}.params")
    m.report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"model_fit.py: error: {error}", file=sys.stderr)
        sys.exit(1)
