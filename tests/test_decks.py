# ---------------------------------------------------------------------------
# test_decks.py  generated decks and the cell list are current
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

sys.path.insert(0, os.path.join(ROOT, "benches"))

import make_cluster_decks  # noqa: E402
import make_decks  # noqa: E402

from maepix import schedule as s  # noqa: E402


def test_generated_decks_are_committed_output():
    for generator in (make_decks, make_cluster_decks):
        for name, (make, segment) in generator.DECKS.items():
            with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
                assert handle.read() == make(segment), \
                    f"benches/{name}.sp is stale: run {generator.__name__}.py"


def test_scan_segments_read_every_channel_after_ready():
    for segment in range(4):
        readings = s.scan_readings(segment)
        assert readings[0][1] > s.SCAN_CHANGE + 80 * s.CLOCK_PERIOD
        assert [label for label, *_ in readings].count("state0") == 1
        first = [levels for time, levels in s.scan_inputs(segment)][0]
        # the channel read before carries the opposite full scale
        assert first[s.scan_previous(segment)] == -first[segment] != 0
    bursts = s.scan_bursts()
    assert bursts[-1][1] >= 80


def test_idle_channels_at_both_full_scales():
    idle = {level for _, level in s.SCAN_STATES}
    assert {+1, -1} <= idle


def test_selftest_events_in_order():
    order = [s.RESET_RELEASE, s.SELFTEST_HIGH, s.SELFTEST_LOW, s.SELFTEST_ZERO, s.SELFTEST_ST_RISE,
             s.SELFTEST_RAMP_START, s.SELFTEST_RAMP_STOP, s.selftest_stop()]
    assert order == sorted(order)
    assert s.SELFTEST_HIGH - s.RESET_RELEASE >= 80 * s.CLOCK_PERIOD
    assert s.SELFTEST_RAMP_START - s.SELFTEST_ST_RISE > s.SELFTEST_ST_BURST * s.CLOCK_PERIOD


def test_chsel_cells_are_listed():
    cells_file = os.path.join(ROOT, "build", "spice", "chsel.cells")
    subprocess.run(["make", "-s", "-C", ROOT, "build/spice/chsel.spice"], check=True)
    with open(cells_file) as handle:
        used = {line.strip() for line in handle if line.strip()}
    with open(os.path.join(ROOT, "signoff", "maepix.toml")) as handle:
        listed = set(re.findall(r'"(sg13g2_\w+)"', handle.read()))
    assert used, "chsel uses no kit cells"
    assert used <= listed, f"cells missing from signoff/maepix.toml: {sorted(used - listed)}"
