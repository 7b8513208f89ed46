# ---------------------------------------------------------------------------
# test_decks.py  generated decks, schedules and simulated cells
# ---------------------------------------------------------------------------

import glob
import os
import re
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

sys.path.insert(0, os.path.join(ROOT, "benches"))

import make_cluster_decks  # noqa: E402
import make_decks  # noqa: E402

from maepix import schedule as s  # noqa: E402
from maepix import segments  # noqa: E402


# ---------------------------------------------------------------------------
# Generated decks
# ---------------------------------------------------------------------------

def read(name):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        return handle.read()


def test_generated_decks_are_committed_output():
    for name, (make, segment) in make_decks.DECKS.items():
        assert read(name) == make(segment), f"benches/{name}.sp is stale: run make_decks.py"
    for name in make_cluster_decks.DECKS:
        assert read(name) == make_cluster_decks.write(name), \
            f"benches/{name}.sp is stale: run make_cluster_decks.py"


def test_clock_patterns_are_committed_output():
    for name, bursts in make_cluster_decks.PATTERNS.items():
        with open(os.path.join(ROOT, "benches", name)) as handle:
            assert handle.read() == make_cluster_decks.clock_pattern(name, bursts()), \
                f"benches/{name} is stale: run make_cluster_decks.py"


def test_clock_edges_rise_mid_cycle_and_fall_at_its_end():
    edges = make_cluster_decks.clock_edges([(10e-6, 2), (40e-6, 1)])
    expected = [(10.5e-6, 1), (11e-6, 0), (11.5e-6, 1), (12e-6, 0), (40.5e-6, 1), (41e-6, 0)]
    assert [level for _, level in edges] == [level for _, level in expected]
    for (time, _), (want, _) in zip(edges, expected):
        assert abs(time - want) < 1e-12
    # every burst of the scan and self-test holds its count of rising edges
    for bursts in (s.scan_bursts(), s.selftest_bursts()):
        rises = [time for time, level in make_cluster_decks.clock_edges(bursts) if level]
        assert len(rises) == sum(count for _, count in bursts)


def test_clocked_decks_take_the_clock_from_a_pattern():
    for name in make_cluster_decks.DECKS:
        if name.startswith(("scan", "selftest_")) and name != "selftest_cal":
            text = read(name)
            pattern = "scan_clock.txt" if name.startswith("scan") else "selftest_clock.txt"
            assert f'input_file="$ROOT/benches/{pattern}"' in text
            assert "aclock_pin [clock_pattern] [clk_source] clock_edge" in text
            assert "vclk" not in text


def test_no_cluster_deck_is_left_over():
    found = {os.path.basename(path)[:-3]
             for pattern in ("scan*.sp", "selftest_*.sp", "startup_*.sp")
             for path in glob.glob(os.path.join(ROOT, "benches", pattern))}
    assert found == set(make_cluster_decks.DECKS)


def test_runner_knows_every_deck():
    names = {name for name, _ in s.scan_decks()} | set(segments.STARTUP_DECKS)
    names |= {f"selftest_{k}" for k in range(4)} | {"selftest_cal"}
    assert names == set(make_cluster_decks.DECKS)


def test_cluster_decks_run_chsel_in_cosim():
    for name in make_cluster_decks.DECKS:
        text = read(name)
        assert "build/spice/chsel.spice" not in text
        assert "cshunt" not in text and "alter" not in text
        if name != "selftest_cal":
            assert '.model chsel_logic d_cosim simulation="ivlng"' in text
            assert "$ROOT/build/synth/chsel.vvp" in text


def test_startup_decks_ramp_from_zero_without_operating_point():
    for name in segments.STARTUP_DECKS:
        text = read(name)
        assert re.search(r"(?m)^tran .* uic$", text), name
        assert re.search(r"(?m)^vdd +vdd +0 pwl\(0 0 ", text), name
        assert re.search(r"(?m)^vddd +vddd +0 pwl\(0 0 ", text), name


# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------

def level_at(steps, time, channel):
    """Current of channel at time from (time, levels) steps."""
    level = 0.0
    for start, levels in steps:
        if start <= time:
            level = levels[channel]
    return level


def test_scan_reads_every_channel_after_ready():
    changes = [time for time, _ in s.scan_selects()[1:]]
    bursts = dict(s.scan_bursts())
    for _, idle in s.scan_decks():
        inputs = s.scan_inputs(idle)
        for channel in s.SCAN_CHANNELS:
            change = s.scan_change(channel)
            readings = s.scan_readings(channel, idle)
            # a burst of 80 clocks starts at the change, and every reading
            # comes after it and before the next change
            assert bursts[change] >= 80
            assert all(change + 80 * s.CLOCK_PERIOD < start < stop for _, start, stop, _ in readings)
            later = [time for time in changes if time > change]
            assert all(stop < later[0] for _, _, stop, _ in readings) if later else True
            assert [label for label, *_ in readings] == ["first", "zero", "high", "low"]
            # over the change the channel read before carries the opposite
            # full scale, set the lead time before, and the rest are idle
            for time in (change - s.SCAN_LEAD + 2 * s.INPUT_EDGE, change, readings[0][2]):
                first = [level_at(inputs, time, k) for k in range(4)]
                previous = s.scan_previous(channel)
                assert first[previous] == -first[channel] != 0
                assert readings[0][3] == first[channel]
                for k in range(4):
                    if k not in (channel, previous):
                        assert first[k] == idle * s.FULL_SCALE
            # each state holds over its window, the other channels idle
            for label, start, stop, current in readings[1:]:
                for time in (start, stop):
                    assert level_at(inputs, time, channel) == current
                    assert all(level_at(inputs, time, k) == idle * s.FULL_SCALE
                               for k in range(4) if k != channel)
    assert s.SCAN_CHANGE - s.RESET_RELEASE > 80 * s.CLOCK_PERIOD
    # the lead before a change falls after the last reading of the segment before
    assert s.scan_readings(0, 0)[-1][2] < s.scan_change(1) - s.SCAN_LEAD


def test_scan_decks_cover_idle_channels_at_both_full_scales():
    decks = s.scan_decks()
    assert len(decks) == 3
    assert {idle for _, idle in decks} == {0, +1, -1}
    assert sorted(s.SCAN_CHANNELS) == [0, 1, 2, 3]
    # sel walks 3, 0, 1, 2, 3: each channel after the one before it
    assert [channel for _, channel in s.scan_selects()] == [3, 0, 1, 2, 3]
    assert abs(s.scan_stop() - s.scan_readings(3, 0)[-1][2] - 3e-6) < 1e-12


def test_selftest_events_in_order():
    order = [s.RESET_RELEASE, s.SELFTEST_HIGH, s.SELFTEST_LOW, s.SELFTEST_ZERO, s.SELFTEST_ST_RISE,
             s.SELFTEST_RAMP_START, s.SELFTEST_RAMP_STOP, s.selftest_stop()]
    assert order == sorted(order)
    assert s.SELFTEST_HIGH - s.RESET_RELEASE >= 80 * s.CLOCK_PERIOD
    assert s.SELFTEST_ST_BURST >= 6
    assert s.SELFTEST_RAMP_START - s.SELFTEST_ST_RISE > (s.SELFTEST_ST_BURST / 2) * s.CLOCK_PERIOD


def test_release_follows_vdd_by_the_startup_time():
    ramp, vdd_start, vddd_start = s.STARTUP_CASES[s.RELEASE_CASE]
    assert vddd_start + ramp <= vdd_start
    # VDD enters its range at 3.0 V: at the end of the ramp at 3.0 V, earlier above
    assert s.release_time(3.0) == vdd_start + ramp + 500e-6
    assert s.release_time(3.6) == vdd_start + ramp * 3.0 / 3.6 + 500e-6
    # the clock runs from RELEASE_LEAD cycles before the earliest release to
    # at least 80 cycles after the latest, at every supply from 3.0 V up
    (start, count), = s.release_bursts()
    rises = [start + (cycle + 0.5) * s.CLOCK_PERIOD for cycle in range(count)]
    for vdd in (3.0, 3.3, 3.6, 10.0):
        release = s.release_time(vdd)
        assert sum(rise < release for rise in rises) >= s.RELEASE_LEAD
        assert sum(rise > release for rise in rises) >= 80
    readings = s.release_readings(s.release_time(3.3))
    assert readings[0][1] > s.release_time(3.3) + 80 * s.CLOCK_PERIOD
    assert readings[-1][2] <= s.release_stop(3.3) <= s.release_stop(3.0)


# ---------------------------------------------------------------------------
# Simulated cells
# ---------------------------------------------------------------------------

def instantiated(path):
    """(subcircuits defined, subcircuits instantiated) in a SPICE file."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    used = {line.split()[-1] for line in text.split("\n") if re.match(r"(?i)x\S*\s", line)}
    return defined, used


def test_chsel_cells_are_listed():
    defined, used = set(), set()
    for name in ("core", "readout", "cluster"):
        more_defined, more_used = instantiated(os.path.join(ROOT, "spice", f"{name}.spice"))
        defined |= more_defined
        used |= more_used
    simulated = used - defined
    assert {"sg13g2_buf_1", "sg13g2_LevelUp", "pixel", "ota_shared", "tia"} <= simulated
    assert not any(re.match(r"sg13g2_(dfrbpq|a21o|nor|nand|xor)", cell) for cell in simulated)
    with open(os.path.join(ROOT, "signoff", "maepix.toml"), "rb") as handle:
        config = tomllib.load(handle)
    # the drawn core stands for its pixels and ota_shared
    listed = (simulated - {"pixel", "ota_shared"}) | {"core"}
    assert set(config["library"]["cells"]) == listed
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in ("scan", "selftest", "startup"):
        assert set(benches[name]["cell"]) == listed, name
