# ---------------------------------------------------------------------------
# settle.py  readout benches from a powered-up DC point
# ---------------------------------------------------------------------------
"""python3 -m maepix.settle {chain,crosstalk,dc,dc_range,mismatch,stability}

A command bench of the sign-off tool. The readout's DC point is not found
from a cold start at every corner and sample: gmin and source stepping fail
and ngspice falls back to a transient point that is not the circuit's. So
each bench first powers the readout up from 0 V in a transient (uic) until
the start-up branch and every loop have settled, takes the node voltages at
its end as .nodeset values, and then runs its own deck, whose DC point then
converges by Newton from that state. Any simulation error or transient
fallback fails the bench."""

import os
import re
import sys

from maepix import measure as m
from maepix import post
from maepix import segments

# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------

# VDD rises in 10 us, and the state is read 300 us later, after the bias
# start-up (at most 123 us at slow_cold on the fast ramp) and the loops.
# Some power-ups stop with 'timestep too small' at vwe, at VDD near 0.8 V,
# near the end of the ramp or as o1 falls from its clamp when WE reaches
# VWE, depending on the integration method and tolerance by corner and
# sample. The state is only a starting guess, so the power-up is tried with
# each method and relative tolerance in turn until one completes.
RAMP = "vdd vdd 0 pwl(0 0 10u {vdd})"
# A bypass capacitor on vwe in the power-up only. It carries no current in
# the state that the power-up hands on, and with it the power-ups no longer
# stop with 'timestep too small' at vwe near VDD = 0.8 V (design notes 3.12).
BYPASS = "cvwe_bypass vwe 0 100p"
VWE_NODE = re.compile(r"^[a-z]\S*\s.*\bvwe\b", re.I | re.M)
POWER_UPS = (("trap", "1e-4"), ("trap", "1e-5"), ("gear", "1e-5"), ("trap", "1e-6"),
             ("gear", "1e-4"))
POWER_UP = """.option method={method} reltol={reltol}
.control
tran 1u {stop} {start} 1u uic
set filetype=ascii
write state.raw
.endc"""
POWER_UP_TIME = 300e-6
SUPPLY = re.compile(r"^vdd vdd 0 \{vdd\}$", re.M)
CONTROL = re.compile(r"^\.control$.*?^\.endc$", re.M | re.S)


PWL = re.compile(r"pwl\(\s*(\S+)\s+(\S+)[^)]*\)", re.I)


def held_sources(deck):
    """The deck with every PWL source held at its value at t = 0, so inputs
    and VWE rest while the readout powers up."""
    lines = []
    for line in deck.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    held = []
    for line in lines:
        if line[:1].lower() in "vi" and "pwl(" in line.lower():
            line, count = PWL.subn(lambda match: f"dc {match.group(2)}", line)
            if count != 1:
                raise m.MeasureError(f"cannot hold the source '{line[:40]}'")
        held.append(line)
    return "\n".join(held)


def power_up_text(deck, method="trap", reltol="1e-4", time=POWER_UP_TIME):
    """The deck with VDD ramped from 0 V, every PWL source held at its start
    and a transient in place of its own analyses, whose state is read time
    after the start of the ramp."""
    if len(SUPPLY.findall(deck)) != 1 or len(CONTROL.findall(deck)) != 1:
        raise m.MeasureError("the deck needs exactly one 'vdd vdd 0 {vdd}' line and one .control section")
    if not VWE_NODE.search(deck):
        raise m.MeasureError("the deck has no node vwe")
    control = POWER_UP.format(method=method, reltol=reltol, start=f"{time:.9g}",
                              stop=f"{time + 10e-6:.9g}")
    return CONTROL.sub(lambda _: control, SUPPLY.sub(RAMP + "\n" + BYPASS, held_sources(deck)))


def read_raw(path):
    """{name: last value} of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise m.MeasureError(f"{path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise m.MeasureError(f"{path}: not an ASCII raw file ({error})") from error
    if points < 1 or len(values) != count * points:
        raise m.MeasureError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    try:
        last = [float(value) for value in values[-count:]]
    except ValueError as error:
        raise m.MeasureError(f"{path}: {error}") from error
    return dict(zip(names, last))


def nodeset_lines(state):
    """.nodeset lines for every circuit node of a final state. Device-inner
    nodes (with '#') are left to the models."""
    lines = [f".nodeset {name}={value:.9g}" for name, value in state.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise m.MeasureError("the power-up state holds no node voltage")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run(work, text, name):
    """Run text as run.sp in work and return its log, failing on any error or
    transient fallback."""
    return segments.ngspice(name, work, text)


INNER = re.compile(r"\b(xdut\.xcore\.x\w+)\.(\w+)")


def flat_core_names(deck, netlist):
    """The deck with probes inside the core's blocks renamed for a drawn
    core. Its extraction is one flat netlist, where x1/n is named x1_n, as
    the tool renames such probes in plain decks."""
    cells = segments.netlist_cells(netlist)
    if "core" not in cells or "pixel" in cells:
        return deck
    return INNER.sub(r"\1_\2", deck)


def power_up(folder, deck, name, time=POWER_UP_TIME):
    """Power the deck up in folder, trying each method in turn, and write
    its final state as folder/nodeset.inc. Returns that path."""
    failures = []
    for method, reltol in POWER_UPS:
        work = os.path.join(folder, f"power_up_{method}_{reltol}")
        try:
            run(work, power_up_text(deck, method, reltol, time),
                f"{name} power-up ({method}, reltol {reltol})")
        except m.MeasureError as error:
            failures.append(str(error))
            continue
        print(f"{name}: power-up by {method} with reltol {reltol}", file=sys.stderr)
        break
    else:
        raise m.MeasureError("every power-up failed: " + "; ".join(failures))
    path = os.path.join(folder, "nodeset.inc")
    with open(path, "w") as handle:
        handle.write(nodeset_lines(read_raw(os.path.join(work, "state.raw"))))
    return path


def with_nodeset(deck, path):
    """The deck with the .nodeset values of path before its .control section."""
    return segments.before_control(deck, f".include {path}\n")


def settled_run(name):
    """Power up, then run the bench's deck in $SIGNOFF_DIR from the settled
    state. Returns the deck's log."""
    folder, header, netlist = segments.environment()
    deck = flat_core_names(segments.deck_text(name, header, netlist, folder), netlist)
    nodeset = power_up(folder, deck, name)
    return run(folder, with_nodeset(deck, nodeset), name)


def echoed(output, names):
    """Print the figures that a deck echoed, each exactly once."""
    for name in names:
        print(f"{name} = {segments.echoed_value(output, name, 'log'):.6g}")


BENCHES = {
    "chain": lambda: echoed(settled_run("chain"), ["rt_mohm", "bw_khz", "noise_parms"]),
    "crosstalk": lambda: echoed(settled_run("crosstalk"), ["xtalk_db"]),
    "dc": lambda: (settled_run("dc"), post.dc()),
    "dc_range": lambda: (settled_run("dc_range"), post.dc_range()),
    "mismatch": lambda: (settled_run("mismatch"), post.mismatch()),
    "stability": lambda: (settled_run("stability"), post.stability()),
}


def main(argv):
    return m.command_line(argv, BENCHES, "maepix.settle", lambda name, bench: bench())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
