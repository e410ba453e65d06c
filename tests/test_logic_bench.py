"""Tests of benches/logic.sh: umars_io's self-checking bench and reset test in Icarus.

Each test runs the bench in a copy of rtl/, benches/ and the parameter case, so that it can
break one file: a bench that does not compile or run makes the command exit non-zero, a
planted slip shows in its figure, and the clean copy prints zero failures.
"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = "tests/cases/logic/typical.params"


@pytest.fixture
def copy(tmp_path):
    for folder in ("rtl", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder,
                        ignore=shutil.ignore_patterns("*.sp", "*.py"))
    os.makedirs(tmp_path / "tests" / "cases" / "logic")
    shutil.copy(os.path.join(ROOT, PARAMS), tmp_path / PARAMS)
    shutil.copytree(os.path.join(ROOT, "tests", "faults"), tmp_path / "tests" / "faults")
    return tmp_path


def run(where, *args):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run(["bash", "benches/logic.sh", *args], cwd=where, env=env,
                            capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return result, {name: int(value) for name, value in found.items()}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_copy_passes(copy):
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["addresses_covered"] == 64 and figures["selects_covered"] == 4
    # typical.params holds the tt step, 6: weak writes both held and written
    assert "weak_write_step 6" in result.stdout
    assert figures["weak_steps_covered"] == 8
    assert figures["weak_writes_held"] > 0 and figures["weak_writes_written"] > 0
    assert figures["reads_with_tm"] > 0 and figures["returns_to_normal_writes"] > 0
    assert figures["tm_ts_changes_between_writes"] > 0


def test_default_parameters_say_so(copy):
    # with no fitted file in rtl/params, the round typical figures are used, and named
    (copy / "rtl" / "params" / "umars_tt.params").unlink()
    result, figures = run(copy)
    assert result.returncode == 0, result.stderr
    assert f"note: no rtl/params/umars_tt.params yet; the model runs on {PARAMS}" in result.stdout


@pytest.mark.parametrize("bench", ["logic_tb", "logic_reset_tb"])
def test_bench_that_does_not_compile_fails(copy, bench):
    path = copy / "benches" / f"{bench}.sv"
    path.write_text(path.read_text().replace("endmodule", "  this is not verilog;\nendmodule"))
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode != 0
    assert f"logic: {bench} does not compile" in result.stderr


def test_rtl_that_does_not_compile_fails(copy):
    edit(copy / "rtl" / "umars_io.sv", "    DQ   <= D;", "    DQ   <= ;")
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode != 0 and "does not compile" in result.stderr
    assert "failures" not in figures


def test_model_that_stops_fails(copy, tmp_path):
    # a parameter file without one value stops the model with $fatal
    short = tmp_path / "short.params"
    short.write_text("".join(line for line in (copy / PARAMS).read_text().splitlines(True)
                             if not line.startswith("k_dl")))
    result, figures = run(copy, str(short), str(copy / "out"))
    assert result.returncode != 0 and "stopped with an error" in result.stderr


def test_missing_parameter_file_fails(copy):
    result, figures = run(copy, "tests/cases/logic/absent.params", str(copy / "out"))
    assert result.returncode != 0 and "no such file" in result.stderr


def test_hung_bench_fails(copy):
    # a bench that never ends stops at its cycle limit, with an error
    edit(copy / "benches" / "logic_tb.sv", "    $finish;\n", "    forever @(posedge CLK);\n")
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode != 0 and "timed out" in result.stdout


def test_reversed_select_fails_the_bench(copy):
    # the planted fault of signoff/umars.toml, applied as signoff applies it
    patch = subprocess.run(["patch", "-p1", "-i", "tests/faults/logic_select_reversed.patch"], cwd=copy,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert "SEL for A[1:0] 0 is 1000, expected 0001" in result.stdout


def test_data_flops_clocked_on_reads_are_caught(copy):
    # the clock gate opened by CS alone loads D, unknown on reads, into DQ
    edit(copy / "rtl" / "umars_io.sv", ".GATE(CS & WE)", ".GATE(CS)")
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0 and figures["unknown_outputs"] > 0


def test_bit_placement_is_checked(copy):
    # the model writing bit i of a word to column 4k + i instead of 4i + k
    edit(copy / "rtl" / "umars_model.sv", "mem[ar][4*i+k] = dq[i]", "mem[ar][4*k+i] = dq[i]")
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert figures["failures"] > 0
    assert "cell row 0 column" in result.stdout


def test_missing_weak_write_step_stops_the_model(copy, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("".join(line for line in (copy / PARAMS).read_text().splitlines(True)
                             if not line.startswith("weak_write_step")))
    result, figures = run(copy, str(short), str(copy / "out"))
    assert result.returncode != 0 and "stopped with an error" in result.stderr
    assert "no value for weak_write_step" in result.stdout


@pytest.mark.parametrize("step, held, written", [(0, 0, None), (8, None, 0)])
def test_a_step_at_either_end_holds_or_writes_every_weak_write(copy, tmp_path, step, held, written):
    # ff's 8: no step writes a good cell; 0: every step does
    params = tmp_path / "edge.params"
    params.write_text((copy / PARAMS).read_text().replace("weak_write_step  6", f"weak_write_step  {step}"))
    result, figures = run(copy, str(params), str(copy / "out"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    if held is not None:
        assert figures["weak_writes_held"] == held and figures["weak_writes_written"] > 0
    if written is not None:
        assert figures["weak_writes_written"] == written and figures["weak_writes_held"] > 0


@pytest.mark.parametrize("path, old, new, message", [
    # the step not gated by TM: a normal write drives a ladder step
    ("rtl/umars_io.sv", "TW[s] <= TM & (TS == 3'(s));", "TW[s] <= (TS == 3'(s));",
     "TW after the write A 0 D 1010 TM 0 TS 0 is 00000001, expected 00000000"),
    # the step decoded in reverse: TS = 0 raises the strongest step
    ("rtl/umars_io.sv", "TW[s] <= TM & (TS == 3'(s));", "TW[s] <= TM & (TS == 3'(7 - s));",
     "TW after the weak write"),
    # the model's weak write one step off: the corner's own step holds
    ("rtl/umars_model.sv", "return s >= weak_write_step;", "return s > weak_write_step;",
     "cell row"),
    # the model writing at every step, as a normal write
    ("rtl/umars_model.sv", "takes = (tm_q === 1'b0) ? 1'b1", "takes = 1'b1 ? 1'b1", "cell row"),
    # the model ignoring the step: a weak write never writes
    ("rtl/umars_model.sv", "if (takes !== 1'b0)", "if (takes !== 1'b0 && tm_q !== 1'b1)", "cell row"),
])
def test_weak_write_slips_are_caught(copy, path, old, new, message):
    edit(copy / path, old, new)
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert message in result.stdout


def test_test_mode_taken_on_every_cycle_is_caught_by_the_reset_test(copy):
    # TM_Q clocked by CLK: a read with TM unknown leaves TM_Q unknown
    edit(copy / "rtl" / "umars_io.sv", "    TM_Q <= TM;\n", "")
    edit(copy / "rtl" / "umars_io.sv", "    col_q <= A[1:0];\n", "    col_q <= A[1:0];\n    TM_Q  <= TM;\n")
    result, figures = run(copy, PARAMS, str(copy / "out"))
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0
    assert "UNKNOWN TM_Q" in result.stdout
