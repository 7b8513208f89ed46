# ---------------------------------------------------------------------------
# test_chsel.py  checks of the chsel bench and its co-simulation
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from maepix import logic

ROOT = logic.ROOT
RTL = logic.RTL
BENCH = logic.BENCH
IMAGE = ROOT / "build" / "synth" / "chsel.vvp"
CLUSTER = ROOT / "spice" / "cluster.spice"


def test_tools_are_installed():
    for tool in ("iverilog", "vvp", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def mutant(tmp_path, original, replacement):
    text = RTL.read_text()
    assert original in text, f"mutation target not found: {original}"
    path = tmp_path / "chsel_mutant.sv"
    path.write_text(text.replace(original, replacement))
    return logic.compile_bench([path, BENCH], tmp_path / "mutant.vvp")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return logic.compile_bench([RTL, BENCH], tmp_path_factory.mktemp("rtl") / "bench.vvp")


def built(path):
    assert path.exists(), f"{path.relative_to(ROOT)} is missing: run make all"
    return path


# ---------------------------------------------------------------------------
# The checker itself
# ---------------------------------------------------------------------------

# The design's own runs are the logic bench (maepix/logic.py). These runs
# only show that a wrong expectation or a broken design is reported.
@pytest.mark.parametrize("plusarg", ["+expect_on=2", "+ready_min=80", "+ready_max=60",
                                     "+dwell=63", "+dwell=65", "+model_gap=2", "+model_gap=4"])
def test_checker_reports_wrong_expectation(bench, plusarg):
    figures, _ = logic.run_case(bench, "select", [plusarg])
    assert figures["failures"] > 0


@pytest.mark.parametrize("plusarg", ["+min_gap=4", "+model_gap=2"])
def test_checker_reports_wrong_gap_in_scan(bench, plusarg):
    figures, _ = logic.run_case(bench, "scan", [plusarg])
    assert figures["failures"] > 0


MUTANTS = {
    "ready_without_pins": ("stop",
                           "assign ready = dwell_done & en & (sel == channel);",
                           "assign ready = dwell_done;"),
    "ready_without_sel":  ("scan",
                           "assign ready = dwell_done & en & (sel == channel);",
                           "assign ready = dwell_done & en;"),
    "short_dwell":        ("select",
                           "assign dwell_done = dwell[DWELL_BIT];",
                           "assign dwell_done = dwell[DWELL_BIT - 1];"),
    "no_break":           ("scan",
                           "if (settle != SETTLE_CLOCKS) begin",
                           "if (settle != 0) begin"),
    "inj_ungated":        ("select",
                           "inj       <= on_next & {4{st_meta}};",
                           "inj       <= {4{st_meta}};"),
    "inj_one_stage_late": ("scan",
                           "inj       <= on_next & {4{st_meta}};",
                           "inj       <= on & {4{st_meta}};"),
    "unreset_on":         ("select",
                           "            on        <= '0;\n",
                           ""),
    "en_one_stage":       ("scan",
                           "en_sync   <= en_meta;",
                           "en_sync   <= en;"),
    "reset_unsynchronised": ("reset",
                             "assign reset_n = reset_sync[1];",
                             "assign reset_n = rst_n;"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_mutant(tmp_path, name):
    case, original, replacement = MUTANTS[name]
    image = mutant(tmp_path, original, replacement)
    figures, _ = logic.run_case(image, case)
    assert figures["failures"] + figures["unknowns"] > 0


# ---------------------------------------------------------------------------
# Gate-level image in ngspice d_cosim
# ---------------------------------------------------------------------------

def cosim_lines():
    """The bridges, the d_cosim instance and the bridge models of the cluster."""
    text = re.sub(r"\n\+", " ", CLUSTER.read_text())
    lines = [line for line in text.split("\n") if re.match(r"a\w+\s", line)]
    lines += [line for line in text.split("\n") if re.match(r"\.model chsel_(in|out)\s", line)]
    assert len(lines) == 5, lines
    return "\n".join(lines)


COSIM_DECK = """* chsel alone in d_cosim, ports as in the cluster
.param vddd=1.2
.model chsel_logic d_cosim simulation="ivlng" sim_args=["./chsel_image"]
{cosim}
vclk clk 0 pulse(0 1.2 0.5u 5n 5n 0.495u 1u)
vrst rst_n 0 pwl(0 0 10u 0 10.005u 1.2)
ven en 0 1.2
vst st 0 pwl(0 0 200.2u 0 200.205u 1.2)
vsel1 sel1 0 pwl(0 1.2 100.2u 1.2 100.205u 0)
vsel0 sel0 0 pwl(0 0 100.2u 0 100.205u 1.2)
.control
tran 10n 220u
meas tran on2_rise when v(a_on2)=0.6 rise=1
meas tran on2_fall when v(a_on2)=0.6 fall=1
meas tran on1_rise when v(a_on1)=0.6 rise=1
meas tran ready_rise when v(a_ready)=0.6 rise=1
meas tran ready_fall when v(a_ready)=0.6 fall=1
meas tran ready_again when v(a_ready)=0.6 rise=2
meas tran inj1_rise when v(a_inj1)=0.6 rise=1
let others = v(a_on0) + v(a_on3) + v(a_inj0) + v(a_inj2) + v(a_inj3)
meas tran others max others
.endc
.end
"""


def test_cosim_ports_follow_the_cluster(tmp_path):
    image = built(IMAGE)
    (tmp_path / "chsel_image").symlink_to(image)
    (tmp_path / "run.sp").write_text(COSIM_DECK.format(cosim=cosim_lines()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"mismatched|can not be reused|failed", log, re.I), log
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}
    # sel = 2 connects 7.5 clocks after reset release, ready 64 clocks later
    assert 16e-6 < found["on2_rise"] < 20e-6
    assert found["ready_rise"] - found["on2_rise"] == pytest.approx(64e-6, abs=0.1e-6)
    # sel = 1 drops ready at once and connects channel 1 after break before make
    assert found["ready_fall"] == pytest.approx(100.2e-6, abs=0.1e-6)
    assert 100.2e-6 < found["on2_fall"] < found["on1_rise"] < 110e-6
    assert found["ready_again"] - found["on1_rise"] == pytest.approx(64e-6, abs=0.1e-6)
    assert 200.2e-6 < found["inj1_rise"] < 204e-6
    assert found["others"] < 0.1
