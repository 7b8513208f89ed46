# ---------------------------------------------------------------------------
# test_wireload.py  estimated wire loads of a schematic netlist
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import wireload  # noqa: E402

NETLIST = """.subckt cell vdd vss in
+ out
XM1 out in vss vss sg13_hv_nmos w=1u l=1u
XM2 out in vdd
+ vdd sg13_hv_pmos w=2u l=1u
.ends
"""


def test_loads_per_pin_with_continued_lines():
    text = wireload.add_loads(NETLIST)
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
             if line.startswith("Cwire")}
    # out and in have two pins each, the supplies none
    assert loads == pytest.approx({"in": 1.3e-15, "out": 1.3e-15})
    assert ".subckt cell vdd vss in out" in text


def test_subcircuit_without_vss_fails():
    with pytest.raises(ValueError):
        wireload.add_loads(NETLIST.replace("vdd vss in", "vdd gnd in"))
