# ---------------------------------------------------------------------------
# segments.py  runs the whole-cluster decks and measures
# ---------------------------------------------------------------------------
"""python3 -m maepix.segments {scan,selftest,startup}

A command bench of the sign-off tool. It runs the decks of a bench side by
side, one ngspice thread each, on the header and cells that the tool hands
over in $SIGNOFF_HEADER and $SIGNOFF_NETLIST (maepix/simulate.py), then
prints the bench's figures. Any simulation error, operating point from the transient fallback
or unmeasurable reading fails it."""

import os
import sys

import numpy as np

from maepix import measure as m
from maepix import schedule as s
from maepix.simulate import powered_up, printed_value, run_decks


# ---------------------------------------------------------------------------
# Scan
# ---------------------------------------------------------------------------

def scan_deck_readings(columns, channel, idle, vddd):
    """{label: volts} of channel in one scan deck. ready must be high for the
    channel before, fall within 0.2 us of the change of sel to channel and
    be high over every reading window."""
    time, out, ready = columns["scale"], columns["out"], columns["ready"]
    change = s.scan_change(channel)
    before = (time >= change - 6e-6) & (time <= change - 1e-6)
    if not np.any(before) or ready[before].min() < 0.7 * vddd:
        raise m.MeasureError(f"channel {channel}: ready was not high before the change of sel")
    stale = (time >= change + 0.2e-6) & (time <= change + 2e-6)
    if not np.any(stale) or ready[stale].max() > 0.3 * vddd:
        raise m.MeasureError(f"channel {channel}: ready stayed high after the change of sel")
    readings = {}
    for label, start, stop, _ in s.scan_readings(channel, idle):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside) or ready[inside].min() < 0.7 * vddd:
            raise m.MeasureError(f"channel {channel}: ready is not high over reading {label}")
        readings[label] = m.window_mean(time, out, start, stop)
    return readings


def scan_errors(decks):
    """Worst reading error in percent of full scale and channel 0's
    transimpedance. decks maps (channel, idle) to its readings. Each reading
    is taken on the zero-input reading of its channel with idle channels at
    zero, and scaled by channel 0's transimpedance from that deck."""
    wanted = {(channel, idle) for _, idle in s.scan_decks() for channel in s.SCAN_CHANNELS}
    if set(decks) != wanted:
        raise m.MeasureError(f"scan decks missing: {sorted(wanted - set(decks))}")
    zero = decks[(0, 0)]
    gain = m.transimpedance(zero["high"], zero["low"], s.FULL_SCALE, -s.FULL_SCALE)
    errors = []
    for (channel, idle), readings in decks.items():
        baseline = decks[(channel, 0)]["zero"]
        for label, _, _, current in s.scan_readings(channel, idle):
            if idle == 0 and label == "zero":
                continue
            errors.append(m.reading_error_percent(readings[label], baseline, current,
                                                  gain, s.FULL_SCALE))
    return m.worst(errors), gain


def deck_power(columns, start):
    """Average power drawn from VDD and VDDD after start, in watts."""
    time = columns["scale"]
    power = -(columns["vdd"] * columns["idd"] + columns["vddd"] * columns["iddd"])
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise m.MeasureError("no record after the start of the power window")
    return float(np.trapezoid(power[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def scan(folders):
    decks, powers = {}, []
    for name, idle in s.scan_decks():
        columns = m.read_wrdata(os.path.join(folders[name], "scan.dat"),
                                ["out", "ready", "idd", "iddd", "vdd", "vddd"])
        if columns["scale"][-1] < s.scan_stop() * 0.999:
            raise m.MeasureError(f"{name}: the record ends early")
        vddd = float(columns["vddd"][-1])
        for channel in s.SCAN_CHANNELS:
            decks[(channel, idle)] = scan_deck_readings(columns, channel, idle, vddd)
        powers.append(deck_power(columns, s.RESET_RELEASE))
    error, gain = scan_errors(decks)
    print(f"error_pct = {error:.6g}")
    print(f"rt0_mohm = {abs(gain) / 1e6:.6g}")
    print(f"uw_per_channel = {np.mean(powers) / 4 * 1e6:.6g}")


# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------

def selftest_segment(columns):
    """(pulse amplitude V, transimpedance ohm) of one self-test deck."""
    time, out = columns["scale"], columns["out"]
    settle = s.SELFTEST_SETTLE

    def plateau(start):
        return m.window_mean(time, out, start + 0.6 * settle, start + 0.95 * settle)

    gain = m.transimpedance(plateau(s.SELFTEST_HIGH), plateau(s.SELFTEST_LOW),
                            s.FULL_SCALE, -s.FULL_SCALE)
    baseline = m.window_mean(time, out, s.SELFTEST_ST_RISE - 0.9 * s.SELFTEST_BASELINE,
                             s.SELFTEST_ST_RISE - 1e-6)
    pulse = m.window_mean(time, out, s.SELFTEST_RAMP_START + s.SELFTEST_PLATEAU[0],
                          s.SELFTEST_RAMP_START + s.SELFTEST_PLATEAU[1])
    return pulse - baseline, gain


def selftest_error(amplitude, gain):
    expected = gain * s.SELFTEST_CURRENT
    return 100.0 * abs(amplitude - expected) / abs(expected)


def selftest(folders):
    errors = []
    for channel in range(4):
        name = f"selftest_{channel}"
        columns = m.read_wrdata(os.path.join(folders[name], "selftest.dat"),
                                ["out", "ready", "ramp", "inj"])
        time = columns["scale"]
        if time[-1] < s.selftest_stop() * 0.999:
            raise m.MeasureError(f"{name}: the record ends early")
        inj = columns["inj"]
        if np.interp(s.SELFTEST_RAMP_START, time, inj) < 0.5 * inj.max() or inj.max() < 1.0:
            raise m.MeasureError(f"{name}: inj is not high when the ramp starts")
        ready = columns["ready"]
        if np.interp(s.SELFTEST_ST_RISE - 1e-6, time, ready) < 0.5 * ready.max() or ready.max() < 0.5:
            raise m.MeasureError(f"{name}: ready is low before the pulse")
        amplitude, gain = selftest_segment(columns)
        errors.append(selftest_error(amplitude, gain))
        print(f"pulse_mv_{channel} = {amplitude * 1e3:.6g}")
    print(f"error_pct = {m.worst(errors):.6g}")


def run_selftest():
    """Calibrate the ramp on the spare injector at this corner, then run
    the four self-test decks with that ramp."""
    calibration = run_decks(["selftest_cal"])["selftest_cal"]
    nodeset = powered_up("selftest_0")
    log = os.path.join(calibration, "run.log")
    top = printed_value(log, "ramp_top_v")
    print(f"injector_ff = {printed_value(log, 'injector_ff') * 1e15:.6g}")
    print(f"ramp_top_v = {top:.6g}")
    return run_decks([f"selftest_{k}" for k in range(4)], {"ramp_top": f"{top:.9g}"}, nodeset)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_case(columns, supplies_up):
    """(idle current A, settling time s, worst |WE - VWE| V) of one ramp,
    read 2 ms after both supplies are up."""
    time = columns["scale"]
    check = supplies_up + s.STARTUP_HOLD
    if time[-1] < check:
        raise m.MeasureError("the start-up record ends before the check")
    keep = time <= check
    time, current = time[keep], -columns["idd"][keep]
    vdd = columns["vdd"][keep]
    t90 = m.crossing_time(time, vdd, 0.9 * vdd.max(), rising=True)
    idle = float(np.interp(check, time, current))
    # A current that never settles reads as the whole 2 ms after t90, a
    # lower bound above the limit, so the run still prints its WE figure.
    settle = m.settle_time(time, current, t90, 0.02, bound=True)
    deviation = m.worst(abs(float(np.interp(check, time, columns[f"we{k}"][keep]))
                            - float(np.interp(check, time, columns["vwe"][keep])))
                        for k in range(4))
    return idle, settle, deviation


def release_case(columns):
    """(first reading error in percent of full scale, release time s) of the
    power-up with reset released at the earliest time. The first reading
    after ready is taken on channel 0's own zero-input reading and scaled by
    its transimpedance from the later readings of the same run."""
    time, out, ready = columns["scale"], columns["out"], columns["ready"]
    vdd, vddd = columns["vdd"], float(columns["vddd"][-1])
    release = m.crossing_time(time, columns["rst_n"], 0.5 * vddd, rising=True)
    in_range = m.crossing_time(time, vdd, min(s.VDD_LOW, float(vdd.max())) - 1e-3, rising=True)
    if abs(release - in_range - s.STARTUP_TIME) > 1e-6:
        raise m.MeasureError(f"rst_n rises {(release - in_range) * 1e6:.4g} us after VDD is in range, "
                             f"not {s.STARTUP_TIME * 1e6:.4g} us")
    if time[-1] < s.release_readings(release)[-1][2]:
        raise m.MeasureError("the record ends before the last reading")
    if np.interp(release + 1e-6, time, ready) > 0.3 * vddd:
        raise m.MeasureError("ready is high at the release")
    readings = {}
    for label, start, stop, _ in s.release_readings(release):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside) or ready[inside].min() < 0.7 * vddd:
            raise m.MeasureError(f"ready is not high over reading {label}")
        readings[label] = m.window_mean(time, out, start, stop)
    gain = m.transimpedance(readings["high"], readings["low"], s.FULL_SCALE, -s.FULL_SCALE)
    current = s.release_readings(release)[0][3]
    error = m.reading_error_percent(readings["first"], readings["zero"], current, gain, s.FULL_SCALE)
    return error, release


def startup(folders):
    results = []
    for case in s.STARTUP_CASES:
        columns = m.read_wrdata(os.path.join(folders[f"startup_{case}"], "startup.dat"),
                                ["idd", "vdd", "vwe", "we0", "we1", "we2", "we3"])
        results.append(startup_case(columns, s.startup_up(case)))
    columns = m.read_wrdata(os.path.join(folders["startup_release"], "release.dat"),
                            ["out", "ready", "rst_n", "vdd", "vddd"])
    first, release = release_case(columns)
    print(f"idd_ua = {min(result[0] for result in results) * 1e6:.6g}")
    print(f"settle_us = {m.worst(result[1] for result in results) * 1e6:.6g}")
    print(f"we_dev_mv = {m.worst(result[2] for result in results) * 1e3:.6g}")
    print(f"release_us = {release * 1e6:.6g}")
    print(f"first_error_pct = {first:.6g}")


STARTUP_DECKS = [f"startup_{case}" for case in s.STARTUP_CASES] + ["startup_release"]
BENCHES = {
    "scan": lambda: scan(run_decks([name for name, _ in s.scan_decks()],
                                   nodeset=powered_up("scan"))),
    "selftest": lambda: selftest(run_selftest()),
    "startup": lambda: startup(run_decks(STARTUP_DECKS)),
}


def main(argv):
    return m.command_line(argv, BENCHES, "maepix.segments", lambda name, bench: bench())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
