# ---------------------------------------------------------------------------
# test_logic.py  logic bench output reading and error paths
# ---------------------------------------------------------------------------

import pytest

from maepix import logic

OUTPUT = """\
connect_clocks = 8
ready_clocks = 72
FAIL 155501.0 ns: on=0000 settled wrong for en=1 sel=1
UNKNOWN 2.0 ns: on=xxxx inj=xxxx ready=x
checks = 87
failures = 3
unknowns = 9
FAIL
"""


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_figures_known_answer():
    assert logic.parse_figures(OUTPUT) == {
        "connect_clocks": 8, "ready_clocks": 72, "checks": 87, "failures": 3, "unknowns": 9}


@pytest.mark.parametrize("line", ["failures = three", "failures = ", "unknowns = 1.5"])
def test_garbled_figure_fails(line):
    text = OUTPUT.replace("failures = 3", "").replace("unknowns = 9", "") + line + "\n"
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text)


@pytest.mark.parametrize("name", ["failures", "unknowns", "checks"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figures("")


def test_repeated_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figures(OUTPUT + "failures = 0\n")


def test_bench_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figures(OUTPUT.replace("checks = 87", "checks = 0"))


# ---------------------------------------------------------------------------
# Sums over views and cases
# ---------------------------------------------------------------------------

def test_totals_add_every_view_and_case(tmp_path, monkeypatch):
    counts = iter(range(1, 100))
    seen = []

    def fake_run(image, case, plusargs=(), time_limit=None):
        value = next(counts)
        seen.append((image.name, case, tuple(plusargs)))
        return {"failures": value, "unknowns": 2 * value, "checks": 1}, ""

    monkeypatch.setattr(logic, "view_sources", lambda view: [])
    monkeypatch.setattr(logic, "compile_bench", lambda sources, image: image)
    monkeypatch.setattr(logic, "run_case", fake_run)
    totals = logic.run_bench(tmp_path)

    runs = 2 * (3 + logic.SCAN_SEEDS)
    assert len(seen) == runs
    assert totals == {"failures": runs * (runs + 1) // 2, "unknowns": runs * (runs + 1)}
    assert ("chsel_gates.vvp", "scan", (f"+seed={logic.SCAN_SEEDS}",)) in seen
    assert ("chsel_rtl.vvp", "reset", ()) in seen


# ---------------------------------------------------------------------------
# Runs that cannot be judged
# ---------------------------------------------------------------------------

def test_missing_netlist_names_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "GATES", tmp_path / "chsel.v")
    with pytest.raises(logic.LogicError, match="run make all"):
        logic.view_sources("gates")


def test_missing_netlist_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "GATES", tmp_path / "chsel.v")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["maepix.logic"]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire x = ; endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.compile_bench([source], tmp_path / "broken.vvp")


def test_bench_that_never_ends_fails(tmp_path):
    source = tmp_path / "hang.sv"
    source.write_text("module hang; initial forever #1; endmodule\n")
    image = logic.compile_bench([source], tmp_path / "hang.vvp")
    with pytest.raises(logic.LogicError, match="ran past"):
        logic.run_case(image, "select", time_limit=1)


def test_bench_without_figures_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text('module silent; initial begin $display("PASS"); $finish; end endmodule\n')
    image = logic.compile_bench([source], tmp_path / "silent.vvp")
    with pytest.raises(logic.LogicError, match="no failures line"):
        logic.run_case(image, "select")


def test_missing_image_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_case(tmp_path / "none.vvp", "select")
