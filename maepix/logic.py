# ---------------------------------------------------------------------------
# logic.py  chsel self-checking bench on RTL and gates
# ---------------------------------------------------------------------------
"""python3 -m maepix.logic

A command bench of the sign-off tool. Compiles tests/cases/chsel_tb.sv with
the RTL and with the synthesised netlist in Icarus, runs every case on both,
and prints the sums of the bench's own counts:

    failures   mismatches against the reference model and broken properties
    unknowns   output bits that are X or Z at a check after reset

The breakdown for each view and case goes to stderr."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "chsel.sv"
BENCH = ROOT / "tests" / "cases" / "chsel_tb.sv"
GATES = ROOT / "build" / "synth" / "chsel.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

VIEWS = ("rtl", "gates")
SCAN_SEEDS = 5
TIME_LIMIT_S = 120


class LogicError(Exception):
    """A compile, a run or an output that cannot be judged."""


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def view_sources(view):
    """Source files of a view, bench last."""
    if view == "rtl":
        return [RTL, BENCH]
    if view == "gates":
        if not GATES.exists():
            raise LogicError(f"{GATES} is missing: run make all")
        # The netlist has no `timescale and takes the kit models' 1 ns only
        # when it is compiled after them.
        return [CELL_MODELS / "sg13g2_udp.v", CELL_MODELS / "sg13g2_stdcell.v", GATES, BENCH]
    raise LogicError(f"unknown view {view}")


def compile_bench(sources, image):
    """Compile sources into the vvp image. Returns the image."""
    for source in sources:
        if not Path(source).exists():
            raise LogicError(f"{source} is missing")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not Path(image).exists():
        raise LogicError(f"iverilog failed on {Path(image).name}:\n{done.stdout}{done.stderr}")
    return Path(image)


def parse_figures(output):
    """{name: int} from the `name = N` lines of a bench run. A figure line
    that does not hold an integer, a repeated name, or a missing failures,
    unknowns or checks line raises LogicError."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"-?\d+", value.strip()):
            raise LogicError(f"unreadable figure line: {line!r}")
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(value)
    for name in ("failures", "unknowns", "checks"):
        if name not in found:
            raise LogicError(f"no {name} line in the bench output")
    if found["checks"] <= 0:
        raise LogicError("the bench made no checks")
    return found


def run_case(image, case, plusargs=(), time_limit=TIME_LIMIT_S):
    """Run one case of a compiled bench. Returns (figures, output)."""
    command = ["vvp", "-n", str(image), f"+case={case}", *plusargs]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=time_limit,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran past {time_limit} s on case {case}") from None
    if done.returncode != 0:
        raise LogicError(f"vvp failed on case {case}:\n{done.stdout}{done.stderr}")
    return parse_figures(done.stdout), done.stdout


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench_runs():
    """(label, case, plusargs) of every run on each view."""
    runs = [(case, case, ()) for case in ("select", "stop", "reset")]
    runs += [(f"scan seed {seed}", "scan", (f"+seed={seed}",)) for seed in range(1, SCAN_SEEDS + 1)]
    return runs


def run_bench(work):
    """Every case on both views, compiled in work. Returns the summed
    failures and unknowns."""
    totals = {"failures": 0, "unknowns": 0}
    sources = {view: view_sources(view) for view in VIEWS}
    for view in VIEWS:
        image = compile_bench(sources[view], Path(work) / f"chsel_{view}.vvp")
        for label, case, plusargs in bench_runs():
            figures, output = run_case(image, case, plusargs)
            (Path(work) / f"{view}_{label.replace(' ', '_')}.log").write_text(output)
            print(f"logic: {view:5s} {label:12s} failures {figures['failures']:4d}, "
                  f"unknowns {figures['unknowns']:4d}, checks {figures['checks']}", file=sys.stderr)
            for name in totals:
                totals[name] += figures[name]
    return totals


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m maepix.logic", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            totals = run_bench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="chsel_logic_") as scratch:
                totals = run_bench(scratch)
    except LogicError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
