# ---------------------------------------------------------------------------
# test_chsel.py  Icarus checks of the channel controller
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "chsel.sv"
BENCH = ROOT / "tests" / "cases" / "chsel_tb.sv"
GATES = ROOT / "build" / "synth" / "chsel.v"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def compile_bench(tmp_path, sources, name="bench"):
    image = tmp_path / name
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


def run_bench(image, case, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), f"+case={case}", *plusargs],
                            check=True, capture_output=True, text=True, timeout=120)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.M)}
    assert "failures" in figures and "unknowns" in figures, result.stdout
    return figures, result.stdout


def mutant(tmp_path, original, replacement):
    text = RTL.read_text()
    assert original in text, f"mutation target not found: {original}"
    path = tmp_path / "chsel_mutant.sv"
    path.write_text(text.replace(original, replacement))
    return compile_bench(tmp_path, [path, BENCH], "mutant")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rtl"), [RTL, BENCH])


# ---------------------------------------------------------------------------
# Design against the bench
# ---------------------------------------------------------------------------

def test_select_connects_and_readies(bench):
    figures, log = run_bench(bench, "select")
    assert figures["failures"] == 0, log
    assert figures["unknowns"] == 0, log
    assert 70 <= figures["ready_clocks"] <= 76
    assert figures["ready_clocks"] - figures["connect_clocks"] == 64


def test_ready_falls_with_clock_stopped(bench):
    figures, log = run_bench(bench, "stop")
    assert figures["failures"] == 0, log
    assert figures["unknowns"] == 0, log


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_scan_keeps_break_before_make(bench, seed):
    figures, log = run_bench(bench, "scan", f"+seed={seed}")
    assert figures["failures"] == 0, log
    assert figures["unknowns"] == 0, log
    assert figures["connections"] >= 20


# ---------------------------------------------------------------------------
# The checker itself
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("plusarg", ["+expect_on=2", "+ready_min=80", "+ready_max=60", "+dwell=65"])
def test_checker_reports_wrong_expectation(bench, plusarg):
    figures, _ = run_bench(bench, "select", plusarg)
    assert figures["failures"] > 0


def test_checker_reports_short_gap(bench):
    figures, _ = run_bench(bench, "scan", "+min_gap=4")
    assert figures["failures"] > 0


MUTANTS = {
    "ready_without_pins": ("select", "stop",
                           "assign ready = dwell_done & en & (sel == channel);",
                           "assign ready = dwell_done;"),
    "short_dwell":        ("select", "select",
                           "assign dwell_done = dwell[DWELL_BIT];",
                           "assign dwell_done = dwell[DWELL_BIT - 1];"),
    "no_break":           ("select", "scan",
                           "if (settle != SETTLE_CLOCKS) begin",
                           "if (settle != 0) begin"),
    "inj_ungated":        ("select", "select",
                           "inj       <= on_next & {4{st_meta}};",
                           "inj       <= {4{st_meta}};"),
    "unreset_on":         ("select", "select",
                           "            on        <= '0;\n",
                           ""),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_mutant(tmp_path, name):
    _, case, original, replacement = MUTANTS[name]
    image = mutant(tmp_path, original, replacement)
    figures, _ = run_bench(image, case)
    assert figures["failures"] + figures["unknowns"] > 0


# ---------------------------------------------------------------------------
# Synthesised netlist, when built
# ---------------------------------------------------------------------------

@pytest.mark.skipif(not GATES.exists(), reason="build/synth/chsel.v not built (make build/spice/chsel.spice)")
@pytest.mark.parametrize("case", ["select", "stop", "scan"])
def test_gate_netlist(tmp_path, case):
    models = [CELL_MODELS / "sg13g2_udp.v", CELL_MODELS / "sg13g2_stdcell.v"]
    image = compile_bench(tmp_path, [GATES, *models, BENCH], "gates")
    figures, log = run_bench(image, case)
    assert figures["failures"] == 0, log
    assert figures["unknowns"] == 0, log
