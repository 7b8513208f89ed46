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


def echoed(output, names):
    """Print the figures that a deck echoed, each exactly once."""
    for name in names:
        print(f"{name} = {simulate.echoed_value(output, name, 'log'):.6g}")


BENCHES = {
    "chain": lambda: echoed(simulate.settled_run("chain"), ["rt_mohm", "bw_khz", "noise_parms"]),
    "crosstalk": lambda: echoed(simulate.settled_run("crosstalk"), ["xtalk_db"]),
    "dc": lambda: (simulate.settled_run("dc"), post.dc()),
    "dc_range": lambda: (simulate.settled_run("dc_range"), post.dc_range()),
    "mismatch": lambda: (simulate.settled_run("mismatch"), post.mismatch()),
    "stability": lambda: (simulate.settled_run("stability"), post.stability()),
}


def main(argv):
    return m.command_line(argv, BENCHES, "maepix.settle", lambda name, bench: bench())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
