# ---------------------------------------------------------------------------
# settle.py  readout benches from a powered-up DC point
# ---------------------------------------------------------------------------
"""python3 -m maepix.settle {chain,crosstalk,dc,dc_range,mismatch,stability}

A command bench of the sign-off tool. Each bench powers the readout up from
0 V, then runs its own deck from that settled state (maepix/simulate.py)."""

import sys

from maepix import measure as m
from maepix import post
from maepix import simulate


def settled_run(name):
    """Power up, then run the bench's deck in $SIGNOFF_DIR from the settled
    state. Returns the deck's log."""
    folder, header, netlist = simulate.environment()
    deck = simulate.flat_core_names(simulate.deck_text(name, header, netlist, folder), netlist)
    nodeset = simulate.power_up(folder, deck, name)
    return simulate.ngspice(name, folder, simulate.with_nodeset(deck, nodeset))


def echoed(output, names):
    """Print the figures that a deck echoed, each exactly once."""
    for name in names:
        print(f"{name} = {simulate.echoed_value(output, name, 'log'):.6g}")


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
