# ---------------------------------------------------------------------------
# schedule.py  stimulus schedules of the scan and self-test benches
# ---------------------------------------------------------------------------
"""One schedule serves both the deck generator and the measurement, so the
readings are taken exactly where the stimulus put them.

The whole-cluster benches run one deck for each channel sequence, side by
side. The scan and self-test decks start from the cluster's DC point with
both supplies up and reset held, release reset and clock chsel at 1 MHz
only in bursts, because each clock edge costs the analog solver a few time
points."""

CLOCK_PERIOD = 1e-6
EDGE = 5e-9
FULL_SCALE = 10e-9
INPUT_EDGE = 1e-6
CHANGE_BURST = 80

# Supply ramps in the stated order: VDDD, then VDD, then rst_n the start-up
# time after VDD is up.
SUPPLY_RAMP = 10e-6
VDDD_START = 0.0
VDD_START = 20e-6
STARTUP_TIME = 500e-6

# The DC point of the scan and self-test decks converges from the state of
# a power-up of the same deck (maepix/simulate.py) with VDDD and then VDD
# ramped from 0 V in SUPPLY_RAMP, reset held and the clock at rest, read the
# start-up time after VDD is up. Their t = 0 is that moment, so the release
# keeps the stated order. The inputs step once the point is taken.
POWER_UP_TIME = SUPPLY_RAMP + STARTUP_TIME
INPUT_START = 10e-6
RESET_RELEASE = 20e-6

# ---------------------------------------------------------------------------
# Scan
# ---------------------------------------------------------------------------

# Each scan deck walks the four channels in turn, 0 to 3, and reads each
# one after the channel before it (3 before 0), with every idle channel at
# one level, given in units of full scale by the suffix of the deck's name.
# One deck runs 400 clock cycles for the four changes where a deck for each
# change ran 160, so the three decks run 1,200 cycles in place of 1,920
# (design notes 3.15).
SCAN_IDLE = {"": 0, "_idle_high": +1, "_idle_low": -1}

# Times of the segment of channel 0; channel k's segment is k segments later.
SCAN_CHANGE = RESET_RELEASE + (CHANGE_BURST + 2) * CLOCK_PERIOD
SCAN_FIRST_WINDOW = (SCAN_CHANGE + 82e-6, SCAN_CHANGE + 95e-6)
SCAN_STATES_START = SCAN_CHANGE + 100e-6
SCAN_SLOT = 80e-6
SCAN_WINDOW = (60e-6, 77e-6)

# Read-channel input of each state after the first reading, in units of
# full scale. The zero state of the deck with idle channels at zero is the
# channel's baseline.
SCAN_STATES = (("zero", 0), ("high", +1), ("low", -1))

# The inputs of a segment step this long before its change of sel, while
# the channel before is still read, so the output settles on that channel's
# new level first. A segment runs from that step to its last reading.
SCAN_LEAD = SCAN_CHANGE - INPUT_START
SCAN_SEGMENT = SCAN_LEAD + (SCAN_STATES_START - SCAN_CHANGE) + len(SCAN_STATES) * SCAN_SLOT
SCAN_CHANNELS = (0, 1, 2, 3)


def scan_decks():
    """(name, idle level) of every scan deck."""
    return [(f"scan{suffix}", idle) for suffix, idle in SCAN_IDLE.items()]


def scan_previous(channel):
    return (channel + 3) % 4


def scan_shift(channel):
    """Start of channel's segment after that of channel 0."""
    return SCAN_CHANNELS.index(channel) * SCAN_SEGMENT


def scan_change(channel):
    """Time at which sel changes to channel."""
    return SCAN_CHANGE + scan_shift(channel)


def scan_first(channel, idle):
    """Full-scale sign of the read channel in the first reading. The channel
    read before it carries the opposite sign, so the output swings by twice
    full scale across the change."""
    if idle:
        return -idle
    return -1 if channel % 2 == 0 else +1


def scan_first_levels(channel, idle):
    """Current of each channel from the start of channel's segment to its
    first state."""
    levels = [idle * FULL_SCALE] * 4
    levels[scan_previous(channel)] = -scan_first(channel, idle) * FULL_SCALE
    levels[channel] = scan_first(channel, idle) * FULL_SCALE
    return levels


def scan_inputs(idle):
    """(time, [current of each channel]) steps of one scan deck."""
    steps = []
    for channel in SCAN_CHANNELS:
        shift = scan_shift(channel)
        steps.append((INPUT_START + shift, scan_first_levels(channel, idle)))
        for index, (_, own) in enumerate(SCAN_STATES):
            levels = [idle * FULL_SCALE] * 4
            levels[channel] = own * FULL_SCALE
            steps.append((SCAN_STATES_START + shift + index * SCAN_SLOT, levels))
    return steps


def scan_readings(channel, idle):
    """(label, start, stop, read-channel current) of every reading of channel
    in the deck of idle level idle."""
    shift = scan_shift(channel)
    readings = [("first", SCAN_FIRST_WINDOW[0] + shift, SCAN_FIRST_WINDOW[1] + shift,
                 scan_first(channel, idle) * FULL_SCALE)]
    for index, (label, own) in enumerate(SCAN_STATES):
        start = SCAN_STATES_START + shift + index * SCAN_SLOT
        readings.append((label, start + SCAN_WINDOW[0], start + SCAN_WINDOW[1], own * FULL_SCALE))
    return readings


def scan_selects():
    """(time, channel) of sel: the channel before channel 0 through reset,
    then each channel at its change."""
    return [(0.0, scan_previous(SCAN_CHANNELS[0]))] + [(scan_change(channel), channel)
                                                       for channel in SCAN_CHANNELS]


def scan_bursts():
    return [(RESET_RELEASE, CHANGE_BURST)] + [(scan_change(channel), CHANGE_BURST)
                                              for channel in SCAN_CHANNELS]


def scan_stop():
    return scan_change(SCAN_CHANNELS[-1]) + SCAN_SEGMENT - SCAN_LEAD


# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------

SELFTEST_CURRENT = 105e-12
SELFTEST_PULSE = 1e-3
SELFTEST_ST_BURST = 6
SELFTEST_BASELINE = 80e-6
SELFTEST_RAMP_DELAY = 10e-6
SELFTEST_PLATEAU = (0.45e-3, 0.95e-3)

# Each full-scale plateau is read 72 to 114 us after its step, about eight
# time constants of the output at slow_cold (9 us), so the gain is settled.
SELFTEST_SETTLE = 120e-6

SELFTEST_HIGH = RESET_RELEASE + (CHANGE_BURST + 2) * CLOCK_PERIOD
SELFTEST_LOW = SELFTEST_HIGH + SELFTEST_SETTLE
SELFTEST_ZERO = SELFTEST_LOW + SELFTEST_SETTLE
SELFTEST_ST_RISE = SELFTEST_ZERO + SELFTEST_SETTLE + SELFTEST_BASELINE
SELFTEST_RAMP_START = SELFTEST_ST_RISE + SELFTEST_RAMP_DELAY
SELFTEST_RAMP_STOP = SELFTEST_RAMP_START + SELFTEST_PULSE


def selftest_inputs():
    """(time, current) steps of the read channel in every self-test deck."""
    return [(SELFTEST_HIGH, FULL_SCALE), (SELFTEST_LOW, -FULL_SCALE), (SELFTEST_ZERO, 0.0)]


def selftest_bursts():
    return [(RESET_RELEASE, CHANGE_BURST), (SELFTEST_ST_RISE, SELFTEST_ST_BURST)]


def selftest_stop():
    return SELFTEST_RAMP_STOP + 5e-6


# ---------------------------------------------------------------------------
# DC transfer
# ---------------------------------------------------------------------------

# A staircase from -10 nA to +10 nA in 1 nA steps, each held for five time
# constants of the output at slow_cold (9 us) and read over its last 3 us.
# The first level, a full-scale step from zero, is held about twenty: held
# 56 us it left the output 2.6 mV short of its level at slow_cold, which
# read as 0.5 % of nonlinearity (design notes 3.11).
DC_FIRST = 200e-6
DC_STEP = 45e-6
DC_LEVELS = [step * 1e-9 for step in range(-10, 11)]
DC_READ = 3e-6
DC_GUARD = 0.5e-6


def dc_points():
    """(time, current) corners of the DC staircase, from zero at t = 0."""
    points = [(0.0, 0.0), (20e-6, 0.0), (21e-6, DC_LEVELS[0])]
    for index, level in enumerate(DC_LEVELS[1:], 1):
        start = DC_FIRST + (index - 1) * DC_STEP
        points += [(start, DC_LEVELS[index - 1]), (start + INPUT_EDGE, level)]
    return points


def dc_windows():
    """(start, stop, current) of each reading of the staircase."""
    windows = []
    for index, level in enumerate(DC_LEVELS):
        stop = DC_FIRST + index * DC_STEP - DC_GUARD
        windows.append((stop - DC_READ, stop, level))
    return windows


def dc_stop():
    return DC_FIRST + (len(DC_LEVELS) - 1) * DC_STEP


# The VWE range bench starts from the DC point at VWE = 1.2 V and zero input,
# moves VWE at the command-step limit of 100 mV in 100 us, and runs the
# staircase once at each end of the range. The input returns to zero while
# VWE moves.
DC_RANGE_START = 1.2
DC_RANGE_LEVELS = (1.1, 1.4)
DC_RANGE_SLEW = 1e3
DC_RANGE_SETTLE = 20e-6


def dc_range_segments():
    """(VWE, start) of each staircase, after VWE has reached its level."""
    segments = []
    level, time = DC_RANGE_START, 0.0
    for target in DC_RANGE_LEVELS:
        time += DC_RANGE_SETTLE + abs(target - level) / DC_RANGE_SLEW + DC_RANGE_SETTLE
        segments.append((target, time))
        level, time = target, time + dc_stop() + INPUT_EDGE
    return segments


def dc_range_vwe_points():
    """(time, VWE) corners of the VWE source."""
    points = [(0.0, DC_RANGE_START)]
    level = DC_RANGE_START
    for target, start in dc_range_segments():
        move = start - DC_RANGE_SETTLE
        points += [(move - abs(target - level) / DC_RANGE_SLEW, level), (move, target)]
        level = target
    return points


def dc_range_input_points():
    """(time, current) corners of the input: one staircase on each segment,
    back to zero after each."""
    points = [(0.0, 0.0)]
    for _, start in dc_range_segments():
        points += [(start + time, current) for time, current in dc_points()[1:]]
        end = start + dc_stop()
        points += [(end, DC_LEVELS[-1]), (end + INPUT_EDGE, 0.0)]
    return points


def dc_range_windows():
    """(VWE, start, stop, current) of each reading of both staircases."""
    return [(vwe, start + first, start + last, current)
            for vwe, start in dc_range_segments()
            for first, last, current in dc_windows()]


def dc_range_stop():
    return dc_range_segments()[-1][1] + dc_stop() + INPUT_EDGE


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Channel 0 at +5 nA, -5 nA, zero and -10 nA, each held for 45 us and read
# over its last 3 us. The last step reads the class-A margin of the gain
# stage.
MISMATCH_STEPS = ((20e-6, 5e-9), (65e-6, -5e-9), (110e-6, 0.0), (155e-6, -10e-9))
MISMATCH_HOLD = 45e-6


def mismatch_windows():
    return [(start + MISMATCH_HOLD - DC_GUARD - DC_READ, start + MISMATCH_HOLD - DC_GUARD, current)
            for start, current in MISMATCH_STEPS]


def mismatch_stop():
    return MISMATCH_STEPS[-1][0] + MISMATCH_HOLD


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# Ramp time, VDD ramp start and VDDD ramp start of each case, held in reset.
# The second supply starts once the first is up.
STARTUP_CASES = {
    "fast_vddd_first": (SUPPLY_RAMP, VDD_START, VDDD_START),
    "fast_vdd_first": (10e-6, 0.0, 20e-6),
    "slow_vddd_first": (10e-3, 10e-3, 0.0),
    "slow_vdd_first": (10e-3, 0.0, 10e-3),
}
STARTUP_HOLD = 2e-3


def startup_up(case):
    """Time at which both supplies are up."""
    ramp, vdd_start, vddd_start = STARTUP_CASES[case]
    return max(vdd_start, vddd_start) + ramp


# Power-up in the stated order on the fast ramps, VDDD then VDD, with rst_n
# released the start-up time after VDD enters its range and the clock
# running. Channel 0 reads +10 nA from the end of the VDD ramp on.
RELEASE_CASE = "fast_vddd_first"
VDD_LOW = 3.0
RELEASE_LEAD = 10
RELEASE_FIRST_WINDOW = (82e-6, 95e-6)
RELEASE_STATES_START = 100e-6


def release_time(vdd):
    """Earliest rst_n release for a supply of vdd volts."""
    ramp, vdd_start, _ = STARTUP_CASES[RELEASE_CASE]
    return vdd_start + ramp * min(1.0, VDD_LOW / vdd) + STARTUP_TIME


def release_bursts():
    """One clock burst for the release at any supply from VDD_LOW up: it
    starts RELEASE_LEAD cycles before the earliest release, which comes as
    the supply tends to infinity, and runs CHANGE_BURST cycles past the
    latest, at VDD_LOW."""
    ramp, vdd_start, _ = STARTUP_CASES[RELEASE_CASE]
    start = vdd_start + STARTUP_TIME - RELEASE_LEAD * CLOCK_PERIOD
    count = RELEASE_LEAD + round(ramp / CLOCK_PERIOD) + CHANGE_BURST + 2
    return [(start, count)]


def release_readings(release):
    """(label, start, stop, channel 0 current) of every reading after the release."""
    readings = [("first", release + RELEASE_FIRST_WINDOW[0], release + RELEASE_FIRST_WINDOW[1],
                 FULL_SCALE)]
    for index, (label, own) in enumerate(SCAN_STATES):
        start = release + RELEASE_STATES_START + index * SCAN_SLOT
        readings.append((label, start + SCAN_WINDOW[0], start + SCAN_WINDOW[1], own * FULL_SCALE))
    return readings


def release_stop(vdd):
    return release_time(vdd) + RELEASE_STATES_START + len(SCAN_STATES) * SCAN_SLOT
