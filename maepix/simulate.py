# ---------------------------------------------------------------------------
# simulate.py  ngspice runs of the bench decks
# ---------------------------------------------------------------------------
"""Deck text, the sign-off environment, the ngspice runner and the power-up
from 0 V, shared by the readout benches (maepix/settle.py) and the
whole-cluster benches (maepix/segments.py).

The readout's DC point is not found from a cold start at every corner and
sample: gmin and source stepping fail and ngspice falls back to a transient
point that is not the circuit's. So a bench first powers its deck up from
0 V in a transient (uic) until the start-up branch and every loop have
settled, takes the node voltages at its end as .nodeset values, and then
runs its own analyses, whose DC point then converges by Newton from that
state. Any simulation error or transient fallback fails the run."""

import functools
import os
import re
import subprocess
import sys
import tempfile
from time import monotonic
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from maepix import measure as m
from maepix import schedule as s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARALLEL = 4
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|"
                    r"measure .* failed|too (few|many) parameters|"
                    r"mismatched XSPICE/co-simulator|can not be reused|time reversal", re.I | re.M)
FALLBACK = re.compile(r"transient op", re.I)
IMAGE = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')
PATTERN = re.compile(r'(input_file\s*=\s*")\$ROOT/([^"]+)(")')
PATTERN_LINK = re.compile(r'(input_file\s*=\s*")\./[^"]+(")')


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def netlist_cells(netlist):
    """Names of the subcircuits that the tool's cell netlist defines."""
    try:
        with open(netlist) as handle:
            return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    except OSError as error:
        raise m.MeasureError(f"{netlist}: {error}") from error


def before_control(text, lines, name="the deck"):
    """text with lines put just before its .control section."""
    if ".control" not in text:
        raise m.MeasureError(f"{name}: the deck has no .control section")
    return text.replace(".control", lines + ".control", 1)


def deck_text(name, header, netlist, work, params=None):
    """The deck as run in work: the header and cells first, the Icarus image
    linked into work, and params (name: value) after the deck's own."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)

    # ngspice lowers the case of the strings of a .model line, so the
    # Icarus image and each d_source pattern are reached through a link
    # with a lower-case name in the run folder.
    def linker(place_name, missing):
        def link(match):
            source = os.path.join(ROOT, match.group(2))
            if not os.path.isfile(source):
                raise m.MeasureError(f"{name}: {source} is missing ({missing})")
            place_as = place_name or os.path.basename(source).lower()
            place = os.path.join(work, place_as)
            if os.path.lexists(place):
                os.remove(place)
            os.symlink(source, place)
            return f"{match.group(1)}./{place_as}{match.group(3)}"
        return link

    # A level that the tool hands over among the cells (the drawn core)
    # is taken from there, as the tool does for plain decks.
    cells = netlist_cells(netlist)
    body = re.sub(r"^\.include \$ROOT/spice/(\w+)\.spice\n",
                  lambda match: "" if match.group(1) in cells else match.group(0), body, flags=re.M)
    body = IMAGE.sub(linker("chsel_image", "make all"), body)
    body = PATTERN.sub(linker(None, "benches/make_cluster_decks.py"), body).replace("$ROOT", ROOT)
    if params:
        body = before_control(body, "".join(f".param {key}={value}\n" for key, value in params.items()),
                              name)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def check_log(name, text, returncode, log):
    found = ERRORS.search(text)
    if returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {returncode}"
        raise m.MeasureError(f"{name}: ngspice failed ({reason}); see {log}")
    if FALLBACK.search(text):
        raise m.MeasureError(f"{name}: the operating point came from the transient fallback; see {log}")


# A deck that stops with 'timestep too small' runs once more with gear at a
# tighter relative tolerance (design notes 3.10); any other failure stands.
STOPPED = re.compile(r"timestep too small", re.I)
RETRY = ".option method=gear reltol=1e-5\n"


def retry_text(text):
    """The deck with the tighter integration options before its .control."""
    return before_control(text, RETRY)


def ngspice(name, work, text):
    """Run text as work/run.sp and return its log, failing on any error or
    transient fallback."""
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(work, "run.log")
    start = monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log) as handle:
        output = handle.read()
    points = re.findall(r"No\. of Data Rows : (\d+)", output)
    print(f"{name} ran {points[-1] if points else 'no'} time points in "
          f"{monotonic() - start:.0f} s", file=sys.stderr)
    check_log(name, output, done.returncode, log)
    return output


def run_deck(name, folder, header, netlist, params=None, nodeset=None):
    """Run one deck in its own folder, from the .nodeset values in the file
    nodeset if given, and return the folder."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    text = deck_text(name, header, netlist, work, params)
    if nodeset:
        text = with_nodeset(text, nodeset)
    try:
        ngspice(name, work, text)
    except m.MeasureError as error:
        if not STOPPED.search(str(error)):
            raise
        os.replace(os.path.join(work, "run.log"), os.path.join(work, "stopped.log"))
        print(f"{name}: stopped with 'timestep too small' (stopped.log); "
              f"run again with gear at reltol 1e-5", file=sys.stderr)
        ngspice(name, work, retry_text(text))
    return work


# ---------------------------------------------------------------------------
# Parallel unit devices of the drawn core
# ---------------------------------------------------------------------------

# The extraction of the drawn core lists every unit transistor on its own:
# 1,918 hv MOS devices that fall into 282 sets with the same model, size and
# the same drain, gate, source and bulk nets. Each set is simulated as one
# device with m equal to its count, and with the mean of its units' junction
# areas and perimeters, which keeps their sums. That is the same circuit
# (the units see the same terminal voltages), at about a third of the
# devices the solver evaluates at every point (design notes 3.15). In a
# mismatch sample the merged device takes one draw, whose threshold spread
# the kit scales by 1/sqrt(m W L) as the mean of m unit draws would be.
DRAWN = "core"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(f|p|n|u|m|)$", re.I)


def si_value(text):
    """A SPICE number with an optional f, p, n, u or m suffix."""
    found = NUMBER.match(text)
    if not found:
        raise m.MeasureError(f"cannot read the number '{text}'")
    return float(found.group(1)) * SI[found.group(2).lower()]


def merged_devices(lines):
    """The lines of one subcircuit body with parallel MOS units merged. A
    unit is merged only with units of the same model, nets (in order),
    parameters other than the junction ones, and the same junction
    parameters given."""
    groups, order = {}, []
    for line in lines:
        words = line.split()
        if not line.startswith(("x", "X")) or len(words) < 6 or words[5].lower() not in MOS:
            order.append(line)
            continue
        params = {}
        for word in words[6:]:
            key, sep, value = word.partition("=")
            if not sep or not value:
                raise m.MeasureError(f"cannot read the device line '{line[:60]}'")
            params[key.lower()] = value
        count = si_value(params.pop("m", "1"))
        given = tuple(name for name in JUNCTION if name in params)
        rest = tuple((name, value) for name, value in params.items() if name not in JUNCTION)
        key = (tuple(word.lower() for word in words[1:6]), tuple(sorted(rest)), given)
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0.0, "rest": rest,
                           "sums": dict.fromkeys(given, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += count
        for name in given:
            group["sums"][name] += count * si_value(params[name])
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        words = [group["name"], *item[0]]
        words += [f"{name}={total / group['count']:.6g}" for name, total in group["sums"].items()]
        words += [f"{name}={value}" for name, value in group["rest"]]
        words.append(f"m={group['count']:g}")
        merged.append(" ".join(words))
    return merged


@functools.lru_cache(maxsize=None)
def merged_netlist(netlist, folder):
    """A copy of the tool's cell netlist in folder whose drawn core has its
    parallel units merged, written once a process. Written under another
    name and renamed into place, so a deck that starts meanwhile reads a
    whole file."""
    path = os.path.join(folder, "cells_merged.spice")
    try:
        with open(netlist) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise m.MeasureError(f"{netlist}: {error}") from error
    if any(line.startswith("+") for line in lines):
        raise m.MeasureError(f"{netlist}: continuation lines are not read")
    out, body, inside = [], [], False
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == DRAWN:
            inside = True
            out.append(line)
        elif inside and words[:1] and words[0].lower() == ".subckt":
            raise m.MeasureError(f"{netlist}: the subcircuit {DRAWN} has no .ends")
        elif inside and words[:1] and words[0].lower() == ".ends":
            out += merged_devices(body) + [line]
            body, inside = [], False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise m.MeasureError(f"{netlist}: the subcircuit {DRAWN} has no .ends")
    # threads of one bench write it side by side, each to a name of its own
    handle, temporary = tempfile.mkstemp(dir=folder, prefix="cells_merged.")
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(out))
    os.replace(temporary, path)
    return path


def environment():
    """The bench's folder, the tool's header and the cell netlist, with the
    drawn core's parallel units merged."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        raise m.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder, header, netlist = values
    os.makedirs(folder, exist_ok=True)
    return folder, header, merged_netlist(netlist, folder)


def run_decks(names, params=None, nodeset=None):
    """{name: folder} of decks run side by side, at most PARALLEL at once."""
    folder, header, netlist = environment()
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(run_deck, name, folder, header, netlist, params, nodeset)
                   for name in names}
    return {name: future.result() for name, future in futures.items()}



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
# A deck with VDDD too ramps VDDD first and VDD once VDDD is up, the
# stated order. With VDDD standing at t = 0 the cluster's power-up at
# fast_hot failed at its initial time point with every method (design
# notes 3.17).
DIGITAL = re.compile(r"^vddd vddd 0 \{vddd\}$", re.M)
ORDERED = (f"vddd vddd 0 pwl(0 0 {s.SUPPLY_RAMP:.9g} {{vddd}})\n"
           f"vdd vdd 0 pwl(0 0 {s.VDD_START:.9g} 0 {s.VDD_START + s.SUPPLY_RAMP:.9g} {{vdd}})")
# A bypass capacitor on vwe in the power-up only. It carries no current in
# the state that the power-up hands on. With it the power-ups of the core
# with unmerged units stopped far less often with 'timestep too small' at
# vwe near VDD = 0.8 V (design notes 3.12); some still stop at the first
# method (3.16), and the later ones carry them.
BYPASS = "cvwe_bypass vwe 0 100p"
VWE_NODE = re.compile(r"^[a-z]\S*\s.*\bvwe\b", re.I | re.M)
POWER_UPS = (("trap", "1e-4"), ("trap", "1e-5"), ("gear", "1e-5"), ("trap", "1e-6"),
             ("gear", "1e-4"))
# The power-up runs on Sparse, so a deck's own .option klu is taken out.
# With KLU 14 of 30 mismatch power-ups stopped at vwe and ran again at a
# tighter tolerance (design notes 3.14).
POWER_UP = """.option method={method} reltol={reltol}
.control
tran 1u {stop} {start} 1u uic
set filetype=ascii
write state.raw
.endc"""
POWER_UP_TIME = 300e-6
KLU = re.compile(r"^\.option klu\n", re.I | re.M)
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
    after the start of the VDD ramp."""
    if len(SUPPLY.findall(deck)) != 1 or len(CONTROL.findall(deck)) != 1:
        raise m.MeasureError("the deck needs exactly one 'vdd vdd 0 {vdd}' line and one .control section")
    if not VWE_NODE.search(deck):
        raise m.MeasureError("the deck has no node vwe")
    deck = KLU.sub("", held_sources(deck))
    ramps = RAMP
    digital = len(DIGITAL.findall(deck))
    if digital > 1:
        raise m.MeasureError("the deck has more than one 'vddd vddd 0 {vddd}' line")
    if digital:
        deck = DIGITAL.sub("", deck)
        ramps, time = ORDERED, time + s.VDD_START
    control = POWER_UP.format(method=method, reltol=reltol, start=f"{time:.9g}",
                              stop=f"{time + 10e-6:.9g}")
    return CONTROL.sub(lambda _: control, SUPPLY.sub(ramps + "\n" + BYPASS, deck))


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


INNER = re.compile(r"\b(xdut\.xcore\.x\w+)\.(\w+)")


def flat_core_names(deck, netlist):
    """The deck with probes inside the core's blocks renamed for a drawn
    core. Its extraction is one flat netlist, where x1/n is named x1_n, as
    the tool renames such probes in plain decks."""
    cells = netlist_cells(netlist)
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
            ngspice(f"{name} power-up ({method}, reltol {reltol})", work,
                    power_up_text(deck, method, reltol, time))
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
    return before_control(deck, f".include {path}\n")


REST = "* the clock rests low: no edge\n0 0s\n"


def powered_up(name):
    """Power deck name up in $SIGNOFF_DIR/power_up with its clock at rest
    (power_up below) and return the file of .nodeset values of its state
    the start-up time after VDD is up. Every deck of the bench holds the
    same state at t = 0, reset held and inputs at zero, so one power-up
    serves them all."""
    folder, header, netlist = environment()
    work = os.path.join(folder, "power_up")
    os.makedirs(work, exist_ok=True)
    deck = flat_core_names(deck_text(name, header, netlist, work), netlist)
    deck, count = PATTERN_LINK.subn(r"\1./rest_clock.txt\2", deck)
    if count != 1:
        raise m.MeasureError(f"{name}: {count} clock patterns in the deck, not one")
    # each power-up runs in a folder of its own, which needs the image too
    image = os.path.realpath(os.path.join(work, "chsel_image"))
    for method, reltol in POWER_UPS:
        place = os.path.join(work, f"power_up_{method}_{reltol}")
        os.makedirs(place, exist_ok=True)
        link = os.path.join(place, "chsel_image")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(image, link)
        with open(os.path.join(place, "rest_clock.txt"), "w") as handle:
            handle.write(REST)
    return power_up(work, deck, name, s.POWER_UP_TIME)



def settled_run(name, work=None):
    """Power deck name up in work ($SIGNOFF_DIR by default), then run it from
    that state. Returns the deck's log."""
    folder, header, netlist = environment()
    work = work or folder
    os.makedirs(work, exist_ok=True)
    deck = flat_core_names(deck_text(name, header, netlist, work), netlist)
    nodeset = power_up(work, deck, name)
    return ngspice(name, work, with_nodeset(deck, nodeset))


# ---------------------------------------------------------------------------
# Deck logs
# ---------------------------------------------------------------------------

def echoed_value(text, name, where):
    """The finite value that a deck echoed exactly once as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise m.MeasureError(f"{where}: {name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise m.MeasureError(f"{where}: {name} = {found[0]}") from error
    if not np.isfinite(value):
        raise m.MeasureError(f"{where}: {name} = {found[0]}")
    return value


def printed_value(path, name):
    """A positive value that a deck echoed as 'name = number' into its log."""
    with open(path) as handle:
        value = echoed_value(handle.read(), name, path)
    if value <= 0:
        raise m.MeasureError(f"{path}: {name} = {value}")
    return value


