# ---------------------------------------------------------------------------
# schedule.py  stimulus schedules of the scan and self-test benches
# ---------------------------------------------------------------------------
"""One schedule serves both the deck generator and the measurement, so the
readings are taken exactly where the stimulus put them.

Both whole-cluster benches run as four segments, one for each channel, side
by side. Every segment starts from the operating point with chsel in reset,
releases reset and clocks chsel at 1 MHz only in bursts, because the
synthesised logic costs seconds of CPU per clock as transistors."""

CLOCK_PERIOD = 1e-6
EDGE = 5e-9
FULL_SCALE = 10e-9
INPUT_EDGE = 1e-6
RESET_RELEASE = 200e-6
CHANGE_BURST = 80

# ---------------------------------------------------------------------------
# Scan
# ---------------------------------------------------------------------------

SCAN_FIRST_BURST = 12
SCAN_CHANGE = RESET_RELEASE + SCAN_FIRST_BURST * CLOCK_PERIOD + 60e-6
SCAN_FIRST_WINDOW = (SCAN_CHANGE + 82e-6, SCAN_CHANGE + 95e-6)
SCAN_STATES_START = SCAN_CHANGE + 100e-6
SCAN_SLOT = 80e-6
SCAN_WINDOW = (60e-6, 77e-6)

# Input of the read channel and of every idle channel, in units of full
# scale, in each state after the first reading. State 0 is the baseline.
SCAN_STATES = ((0, 0), (+1, +1), (-1, -1), (+1, -1), (-1, +1))


def scan_previous(channel):
    return (channel + 3) % 4


def scan_sign(channel):
    """Full-scale sign of the read channel in the first reading. The channel
    read before it carries the opposite sign, so the output swings by twice
    full scale across the change."""
    return -1 if channel % 2 == 0 else +1


def scan_inputs(segment):
    """(time, [current of each channel]) steps of one scan segment."""
    previous = scan_previous(segment)
    first = [0.0] * 4
    first[previous] = -scan_sign(segment) * FULL_SCALE
    first[segment] = scan_sign(segment) * FULL_SCALE
    steps = [(150e-6, first)]
    for index, (own, idle) in enumerate(SCAN_STATES):
        levels = [idle * FULL_SCALE] * 4
        levels[segment] = own * FULL_SCALE
        steps.append((SCAN_STATES_START + index * SCAN_SLOT, levels))
    return steps


def scan_readings(segment):
    """(label, start, stop, read-channel current) of every reading of a segment."""
    readings = [("first", *SCAN_FIRST_WINDOW, scan_sign(segment) * FULL_SCALE)]
    for index, (own, _) in enumerate(SCAN_STATES):
        start = SCAN_STATES_START + index * SCAN_SLOT
        readings.append((f"state{index}", start + SCAN_WINDOW[0], start + SCAN_WINDOW[1],
                         own * FULL_SCALE))
    return readings


def scan_bursts():
    return [(RESET_RELEASE, SCAN_FIRST_BURST), (SCAN_CHANGE, CHANGE_BURST)]


def scan_stop():
    return SCAN_STATES_START + len(SCAN_STATES) * SCAN_SLOT


# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------

SELFTEST_CURRENT = 105e-12
SELFTEST_PULSE = 1e-3
SELFTEST_ST_BURST = 6
SELFTEST_SETTLE = 60e-6
SELFTEST_BASELINE = 80e-6
SELFTEST_RAMP_DELAY = 10e-6
SELFTEST_PLATEAU = (0.45e-3, 0.95e-3)

SELFTEST_HIGH = RESET_RELEASE + (CHANGE_BURST + 2) * CLOCK_PERIOD
SELFTEST_LOW = SELFTEST_HIGH + SELFTEST_SETTLE
SELFTEST_ZERO = SELFTEST_LOW + SELFTEST_SETTLE
SELFTEST_ST_RISE = SELFTEST_ZERO + SELFTEST_SETTLE + SELFTEST_BASELINE
SELFTEST_RAMP_START = SELFTEST_ST_RISE + SELFTEST_RAMP_DELAY
SELFTEST_RAMP_STOP = SELFTEST_RAMP_START + SELFTEST_PULSE


def selftest_inputs():
    """(time, current) steps of the read channel in every self-test segment."""
    return [(SELFTEST_HIGH, FULL_SCALE), (SELFTEST_LOW, -FULL_SCALE), (SELFTEST_ZERO, 0.0)]


def selftest_bursts():
    return [(RESET_RELEASE, CHANGE_BURST), (SELFTEST_ST_RISE, SELFTEST_ST_BURST)]


def selftest_stop():
    return SELFTEST_RAMP_STOP + 5e-6


# ---------------------------------------------------------------------------
# DC transfer
# ---------------------------------------------------------------------------

# A staircase from -10 nA to +10 nA in 1 nA steps, each held for five time
# constants of the TIA at slow_cold and read over its last 3 us.
DC_FIRST = 80e-6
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


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Channel 0 at +5 nA, -5 nA and zero, each held for 45 us and read over its
# last 3 us.
MISMATCH_STEPS = ((20e-6, 5e-9), (65e-6, -5e-9), (110e-6, 0.0))
MISMATCH_HOLD = 45e-6


def mismatch_windows():
    return [(start + MISMATCH_HOLD - DC_GUARD - DC_READ, start + MISMATCH_HOLD - DC_GUARD, current)
            for start, current in MISMATCH_STEPS]


def mismatch_stop():
    return MISMATCH_STEPS[-1][0] + MISMATCH_HOLD


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# Ramp time, VDD ramp start and VDDD ramp start of each case. The second
# supply starts once the first is up.
STARTUP_CASES = {
    "fast_vddd_first": (10e-6, 20e-6, 0.0),
    "fast_vdd_first": (10e-6, 0.0, 20e-6),
    "slow_vddd_first": (10e-3, 10e-3, 0.0),
    "slow_vdd_first": (10e-3, 0.0, 10e-3),
}
STARTUP_HOLD = 2e-3


def startup_up(case):
    """Time at which both supplies are up."""
    ramp, vdd_start, vddd_start = STARTUP_CASES[case]
    return max(vdd_start, vddd_start) + ramp
