# ---------------------------------------------------------------------------
# segments.py  runs the whole-cluster segment decks and measures
# ---------------------------------------------------------------------------
"""python3 -m maepix.segments {scan,selftest,startup}

A command bench of the sign-off tool. It runs the four segment decks of a
bench (one for each channel, or each supply ramp) side by side, one ngspice thread each, on the header and cells that
the tool hands over in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then prints the
bench's figures. Any simulation error or unmeasurable reading fails it."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from maepix import measure as m
from maepix import schedule as s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|"
                    r"measure .* failed|too (few|many) parameters", re.I | re.M)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def deck_text(name, header, netlist):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_segment(name, folder, header, netlist):
    """Run one segment deck in its own folder and return the folder."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(deck_text(name, header, netlist))
    with open(os.path.join(work, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(os.path.join(work, "run.log")) as handle:
        text = handle.read()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise m.MeasureError(f"{name}: ngspice failed ({reason}); see {work}/run.log")
    return work


def run_all(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise m.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    names = SEGMENTS[bench]
    with ThreadPoolExecutor(len(names)) as pool:
        futures = [pool.submit(run_segment, name, folder, header, netlist) for name in names]
    return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Scan
# ---------------------------------------------------------------------------

def scan_segment_readings(columns, segment, vddd):
    """{label: volts} of one scan segment. ready must fall within 0.2 us of
    the change of sel and be high over every reading window."""
    time, out, ready = columns["scale"], columns["out"], columns["ready"]
    stale = (time >= s.SCAN_CHANGE + 0.2e-6) & (time <= s.SCAN_CHANGE + 2e-6)
    if not np.any(stale) or ready[stale].max() > 0.3 * vddd:
        raise m.MeasureError(f"segment {segment}: ready stayed high after the change of sel")
    readings = {}
    for label, start, stop, _ in s.scan_readings(segment):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside) or ready[inside].min() < 0.7 * vddd:
            raise m.MeasureError(f"segment {segment}: ready is not high over reading {label}")
        readings[label] = m.window_mean(time, out, start, stop)
    return readings


def scan_errors(segments):
    """Worst reading error in percent of full scale, each reading on its own
    channel's zero-input baseline and scaled by channel 0's transimpedance,
    and that transimpedance."""
    zero = segments[0]
    gain = m.transimpedance(zero["state1"], zero["state2"], s.FULL_SCALE, -s.FULL_SCALE)
    errors = []
    for segment, readings in enumerate(segments):
        for label, _, _, current in s.scan_readings(segment):
            if label == "state0":
                continue
            errors.append(m.reading_error_percent(readings[label], readings["state0"], current,
                                                  gain, s.FULL_SCALE))
    return m.worst(errors), gain


def segment_power(columns):
    """Average power from all supplies after reset release, in watts."""
    time = columns["scale"]
    power = -(columns["vdd"] * columns["idd"] + columns["vddd"] * columns["iddd"])
    keep = time >= s.RESET_RELEASE
    return float(np.trapezoid(power[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def scan(folders):
    segments, powers = [], []
    for segment, folder in enumerate(folders):
        columns = m.read_wrdata(os.path.join(folder, "scan.dat"),
                                ["out", "ready", "idd", "iddd", "vdd", "vddd"])
        if columns["scale"][-1] < s.scan_stop() * 0.999:
            raise m.MeasureError(f"segment {segment}: the record ends early")
        vddd = float(columns["vddd"][-1])
        segments.append(scan_segment_readings(columns, segment, vddd))
        powers.append(segment_power(columns))
    error, gain = scan_errors(segments)
    print(f"error_pct = {error:.6g}")
    print(f"rt0_mohm = {abs(gain) / 1e6:.6g}")
    print(f"uw_per_channel = {np.mean(powers) / 4 * 1e6:.6g}")


# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------

def selftest_segment(columns):
    """(pulse amplitude V, transimpedance ohm) of one self-test segment."""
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
    for segment, folder in enumerate(folders):
        columns = m.read_wrdata(os.path.join(folder, "selftest.dat"), ["out", "ready", "ramp", "inj"])
        time = columns["scale"]
        if time[-1] < s.selftest_stop() * 0.999:
            raise m.MeasureError(f"segment {segment}: the record ends early")
        inj = columns["inj"]
        if np.interp(s.SELFTEST_RAMP_START, time, inj) < 0.5 * inj.max() or inj.max() < 1.0:
            raise m.MeasureError(f"segment {segment}: inj is not high when the ramp starts")
        ready = columns["ready"]
        if np.interp(s.SELFTEST_ST_RISE - 1e-6, time, ready) < 0.5 * ready.max() or ready.max() < 0.5:
            raise m.MeasureError(f"segment {segment}: ready is low before the pulse")
        amplitude, gain = selftest_segment(columns)
        errors.append(selftest_error(amplitude, gain))
        print(f"pulse_mv_{segment} = {amplitude * 1e3:.6g}")
    print(f"error_pct = {m.worst(errors):.6g}")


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
    settle = m.settle_time(time, current, t90, 0.02)
    deviation = m.worst(abs(float(np.interp(check, time, columns[f"we{k}"][keep]))
                            - float(np.interp(check, time, columns["vwe"][keep])))
                        for k in range(4))
    return idle, settle, deviation


def startup(folders):
    results = []
    for case, folder in zip(s.STARTUP_CASES, folders):
        columns = m.read_wrdata(os.path.join(folder, "startup.dat"),
                                ["idd", "vdd", "vwe", "we0", "we1", "we2", "we3"])
        results.append(startup_case(columns, s.startup_up(case)))
    print(f"idd_ua = {min(result[0] for result in results) * 1e6:.6g}")
    print(f"settle_us = {m.worst(result[1] for result in results) * 1e6:.6g}")
    print(f"we_dev_mv = {m.worst(result[2] for result in results) * 1e3:.6g}")


SEGMENTS = {
    "scan": [f"scan_{segment}" for segment in range(4)],
    "selftest": [f"selftest_{segment}" for segment in range(4)],
    "startup": [f"startup_{case}" for case in s.STARTUP_CASES],
}
BENCHES = {"scan": scan, "selftest": selftest, "startup": startup}


def main(argv):
    return m.command_line(argv, BENCHES, "maepix.segments", lambda name, bench: bench(run_all(name)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
