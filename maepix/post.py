# ---------------------------------------------------------------------------
# post.py  figures from the bench waveforms
# ---------------------------------------------------------------------------
"""Run after a bench as `python3 -m maepix.post BENCH`. Reads the files that
the deck wrote in $SIGNOFF_DIR and prints `name = value` lines."""

import os
import sys

import numpy as np

from maepix import measure as m
from maepix import schedule as s


def _path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# dc
# ---------------------------------------------------------------------------

def dc_figures(nominal, low, high):
    """INL and WE deviation from three DC sweeps, each {scale, out, we, vwe}."""
    figures = {"inl_pct": m.inl_percent(nominal["scale"], nominal["out"], s.FULL_SCALE)}
    figures["we_dev_mv"] = 1e3 * float(np.max(np.abs(nominal["we"] - nominal["vwe"])))
    figures["we_dev_range_mv"] = 1e3 * m.worst(
        float(np.max(np.abs(sweep["we"] - sweep["vwe"]))) for sweep in (low, high))
    return figures


def dc():
    names = ["out", "we", "vwe"]
    sweeps = [m.read_wrdata(_path(f"dc_{case}.dat"), names) for case in ("nominal", "low", "high")]
    for sweep in sweeps:
        if sweep["scale"][0] > -9.9e-9 or sweep["scale"][-1] < 9.9e-9:
            raise m.MeasureError("the sweep does not span +/-10 nA")
    for name, value in dc_figures(*sweeps).items():
        _print(name, value)


# ---------------------------------------------------------------------------
# stability
# ---------------------------------------------------------------------------

# Each loop's node in stability.dat, its step time and the end of its window.
STABILITY_LOOPS = {
    "pixel": (100e-6, 250e-6),
    "shared": (300e-6, 450e-6),
    "gain": (700e-6, 850e-6),
    "tia": (1100e-6, 1400e-6),
    "park": (1500e-6, 1700e-6),
}


def stability_figures(columns):
    figures = {}
    time = columns["scale"]
    for loop, (step, end) in STABILITY_LOOPS.items():
        keep = (time >= step - 50e-6) & (time <= end)
        figures[f"{loop}_os_pct"] = m.overshoot_percent(time[keep], columns[loop][keep], step)
    return figures


def stability():
    columns = m.read_wrdata(_path("stability.dat"), list(STABILITY_LOOPS))
    for name, value in stability_figures(columns).items():
        _print(name, value)


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------

STARTUP_CASES = {
    "fast_vddd_first": 30e-6,
    "fast_vdd_first": 30e-6,
    "slow_vddd_first": 20e-3,
    "slow_vdd_first": 20e-3,
}
STARTUP_HOLD = 2e-3


def startup_case(columns, supplies_up):
    """(idle current A, settling time s, worst |WE - VWE| V) of one ramp."""
    time = columns["scale"]
    check = supplies_up + STARTUP_HOLD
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


def startup():
    names = ["idd", "vdd", "vwe", "we0", "we1", "we2", "we3"]
    results = []
    for case, up in STARTUP_CASES.items():
        columns = m.read_wrdata(_path(f"startup_{case}.dat"), names)
        results.append(startup_case(columns, up))
    _print("idd_ua", min(result[0] for result in results) * 1e6)
    _print("settle_us", m.worst(result[1] for result in results) * 1e6)
    _print("we_dev_mv", m.worst(result[2] for result in results) * 1e3)


BENCHES = {"dc": dc, "stability": stability, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m maepix.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except m.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
