# ---------------------------------------------------------------------------
# test_settle.py  power-up state and nodeset of the readout benches
# ---------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from maepix import measure as m
from maepix import settle
from maepix import simulate

DECK = """* deck
vdd vdd 0 {vdd}
rvwe vwe_source vwe 1k
i_in0 0 we0 dc 0 ac 1
.control
ac dec 40 10 1meg
echo "rt_mohm = 68"
.endc
.end
"""

RAW = """Title: * run at tt
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\tv(n.xdut.xmf.nsg13_hv_nmos#bi)\tvoltage
\t3\tv(xdut.xcore.vc)\tvoltage
Values:
 0\t3.0e-04
\t1.60
\t0.10
\t0.50
 1\t3.1e-04
\t1.65
\t0.20
\t0.55
"""


def test_power_up_replaces_supply_and_analyses():
    text = simulate.power_up_text(DECK)
    assert "vdd vdd 0 pwl(0 0 10u {vdd})" in text
    assert "vdd vdd 0 {vdd}\n" not in text
    assert "tran 1u 0.00031 0.0003 1u uic" in text
    assert "tran 1u 0.00052 0.00051 1u uic" in simulate.power_up_text(DECK, time=510e-6)
    assert ".option method=trap reltol=1e-4" in text
    assert ".option method=gear reltol=1e-6" in simulate.power_up_text(DECK, "gear", "1e-6")
    assert "ac dec" not in text
    assert "i_in0 0 we0 dc 0 ac 1" in text
    assert text.count("cvwe_bypass vwe 0 100p") == 1
    # the power-up runs on Sparse whatever the deck's own solver
    klu = simulate.power_up_text(DECK.replace(".control", ".option klu\n.control"))
    assert ".option klu" not in klu and klu.count(".option method=trap reltol=1e-4") == 1
    with pytest.raises(m.MeasureError):
        simulate.power_up_text(DECK.replace("vwe", "vref_in"))


def test_power_up_of_the_cluster_ramps_vddd_first():
    deck = DECK.replace("vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd}\nvddd vddd 0 {vddd}\n")
    text = simulate.power_up_text(deck, time=510e-6)
    lines = text.split("\n")
    assert "vddd vddd 0 pwl(0 0 1e-05 {vddd})" in lines
    assert "vdd vdd 0 pwl(0 0 2e-05 0 3e-05 {vdd})" in lines
    assert "vddd vddd 0 {vddd}" not in lines and "vdd vdd 0 pwl(0 0 10u {vdd})" not in lines
    # read the same time after VDD starts as without VDDD
    assert "tran 1u 0.00054 0.00053 1u uic" in text
    with pytest.raises(m.MeasureError):
        simulate.power_up_text(deck.replace("vddd vddd 0 {vddd}\n", "vddd vddd 0 {vddd}\n" * 2))


@pytest.mark.parametrize("deck", [DECK.replace("vdd vdd 0 {vdd}", "vdd vdd 0 3.3"),
                                  DECK.replace(".control", "").replace(".endc", ""),
                                  DECK + ".control\nop\n.endc\n"])
def test_power_up_needs_one_supply_and_one_control(deck):
    with pytest.raises(m.MeasureError):
        simulate.power_up_text(deck)


def test_raw_gives_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    state = simulate.read_raw(str(path))
    assert state["v(out)"] == pytest.approx(1.65)
    assert state["v(xdut.xcore.vc)"] == pytest.approx(0.55)
    assert state["time"] == pytest.approx(3.1e-4)


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("\t0.55", "\tnone"), RAW.replace("Values:", "")])
def test_raw_garbled_fails(tmp_path, text):
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        simulate.read_raw(str(path))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        simulate.read_raw(str(tmp_path / "none.raw"))


def test_nodeset_keeps_circuit_nodes_only():
    lines = simulate.nodeset_lines({"time": 3.1e-4, "v(out)": 1.65, "v(n.x.m#bi)": 0.2,
                                  "i(vdd)": -2e-5, "v(xdut.xcore.vc)": 0.55})
    assert lines == ".nodeset v(out)=1.65\n.nodeset v(xdut.xcore.vc)=0.55\n"
    with pytest.raises(m.MeasureError):
        simulate.nodeset_lines({"time": 0.0, "i(vdd)": 1e-6})


def test_echoed_figures_once(capsys):
    settle.echoed("rt_mohm = 68.0064\nbw_khz = 21.43\n", ["bw_khz", "rt_mohm"])
    assert capsys.readouterr().out == "bw_khz = 21.43\nrt_mohm = 68.0064\n"
    for output in ("rt_mohm = 68\nrt_mohm = 69\n", "bw_khz = 21\n", "rt_mohm = nan-ish\n", "rt_mohm = nan\n"):
        with pytest.raises(m.MeasureError):
            settle.echoed(output, ["rt_mohm"])


def test_pwl_sources_rest_at_their_start():
    deck = ("vwe_source vwe_source 0 pwl(\n+ 0 1.2 2e-05 1.2 0.00012 1.1 )\n"
            "i_in0 0 we0 pwl(0 0 2e-05 0 2.1e-05 -1e-08)\n"
            "vpark_step park_step 0 pwl(0 {vdd/2} 1500u {vdd/2 + 0.01})\n"
            "rvwe vwe_source vwe 1k\n")
    held = simulate.held_sources(deck)
    assert held.split("\n")[:4] == ["vwe_source vwe_source 0 dc 1.2", "i_in0 0 we0 dc 0",
                                    "vpark_step park_step 0 dc {vdd/2}", "rvwe vwe_source vwe 1k"]
    with pytest.raises(m.MeasureError):
        simulate.held_sources("i_in0 0 we0 pwl(0 0 1u 1n) pwl(0 0 1u 2n)\n")


def test_probes_of_a_drawn_core_are_flat(tmp_path):
    deck = "wrdata s.dat v(xdut.xcore.xpix0.drive) v(xdut.xcore.vc) v(xdut.xgain0.fg)\n"
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt core vdd vss\n.ends core\n.subckt gain_stage vdd vss\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt pixel vdd vss\n.ends\n.subckt ota_shared vdd\n.ends\n")
    assert simulate.flat_core_names(deck, str(drawn)) == \
        "wrdata s.dat v(xdut.xcore.xpix0_drive) v(xdut.xcore.vc) v(xdut.xgain0.fg)\n"
    assert simulate.flat_core_names(deck, str(schematic)) == deck
    with pytest.raises(m.MeasureError):
        simulate.flat_core_names(deck, str(tmp_path / "none.spice"))


def test_nodeset_goes_before_the_control_section():
    text = simulate.with_nodeset(DECK, "/run/nodeset.inc")
    assert text.index(".include /run/nodeset.inc") < text.index(".control")
    assert text.count(".include /run/nodeset.inc") == 1
    with pytest.raises(m.MeasureError):
        simulate.with_nodeset(DECK.replace(".control", ""), "/run/nodeset.inc")


CELLS = """* cells
.subckt core vdd vss a b
X0 a g s vss sg13_hv_nmos ad=0.2p pd=1u as=0.4p ps=3u w=1u l=5u pre_layout=0
X1 a g s vss sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=1u w=1u l=5u pre_layout=0
X2 s g a vss sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=1u w=1u l=5u pre_layout=0
X3 a g s vss sg13_hv_nmos ad=0.6p pd=2u as=0.6p ps=2u w=2u l=5u pre_layout=0
X4 b g s vdd sg13_hv_pmos ad=0.3p pd=1u as=0.3p ps=1u w=1u l=1u m=2
X5 b g s vdd sg13_hv_pmos ad=0.6p pd=4u as=0.6p ps=4u w=1u l=1u
X6 a b vss rhigh l=21.3u w=0.5u b=13 ps=0.18u
X7 a b vss rhigh l=21.3u w=0.5u b=13 ps=0.18u
C0 a b 1f
.ends core
.subckt gain_stage vdd vss o1 o2
XMF2 o1 g vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMF3 o1 g vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends
"""


def merged_lines(tmp_path, text=CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    path = simulate.merged_netlist(str(netlist), str(tmp_path))
    with open(path) as handle:
        return handle.read().split("\n")


def test_parallel_units_of_the_drawn_core_merge(tmp_path):
    lines = merged_lines(tmp_path)
    devices = {line.split()[0]: line for line in lines if line.startswith(("x", "X"))}
    # X0 and X1 merge: m=2, the mean of their junction areas and perimeters
    assert "X1" not in devices
    assert devices["X0"].split() == ["X0", "a", "g", "s", "vss", "sg13_hv_nmos", "ad=3e-13",
                                     "as=3e-13", "pd=2e-06", "ps=2e-06", "w=1u", "l=5u",
                                     "pre_layout=0", "m=2"]
    # drain and source swapped, and another width, stay apart
    assert devices["X2"].endswith("m=1") and devices["X3"].endswith("m=1")
    # a unit of m=2 and one of m=1 give m=3, junctions weighted by m
    assert "X5" not in devices
    assert devices["X4"].split()[6:10] == ["ad=4e-13", "as=4e-13", "pd=2e-06", "ps=2e-06"]
    assert devices["X4"].endswith("m=3")
    # only MOS devices and only the drawn core merge
    assert "X6" in devices and "X7" in devices
    assert "XMF2" in devices and "XMF3" in devices
    assert "C0 a b 1f" in lines and lines.count(".ends core") == 1


@pytest.mark.parametrize("text", [
    CELLS.replace("pd=1u as=0.4p", "pd=1u as"),
    CELLS.replace("ad=0.2p", "ad=0.2q"),
    CELLS.replace(".ends core\n", ""),
    CELLS.replace("X5 b g s vdd", "X5 b g s vdd\n+"),
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(m.MeasureError):
        merged_lines(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        simulate.merged_netlist(str(tmp_path / "none.spice"), str(tmp_path))


def test_merged_netlist_written_side_by_side(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    # the writer itself, past the once-a-process cache
    write = simulate.merged_netlist.__wrapped__
    with ThreadPoolExecutor(8) as pool:
        paths = list(pool.map(lambda _: write(str(netlist), str(tmp_path)), range(32)))
    assert set(paths) == {str(tmp_path / "cells_merged.spice")}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells.spice", "cells_merged.spice"]
