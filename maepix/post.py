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

def we_deviation(sweep):
    return float(np.max(np.abs(sweep["we"] - sweep["vwe"])))


def dc_figures(nominal):
    """INL and WE deviation from the staircase at nominal VWE."""
    return {"inl_pct": m.inl_percent(nominal["scale"], nominal["out"], s.FULL_SCALE),
            "we_dev_mv": 1e3 * we_deviation(nominal)}


def dc_range_figures(low, high):
    """Worst WE deviation with VWE at both ends of its range."""
    return {"we_dev_range_mv": 1e3 * m.worst(we_deviation(sweep) for sweep in (low, high))}


def staircase(columns):
    """{scale: current, out, we, vwe} read at the end of every step of the
    DC staircase."""
    time = columns["scale"]
    if time[-1] < s.dc_stop() * 0.999:
        raise m.MeasureError("the staircase record ends early")
    rows = {"scale": [], "out": [], "we": [], "vwe": []}
    for start, stop, current in s.dc_windows():
        rows["scale"].append(current)
        for name in ("out", "we", "vwe"):
            rows[name].append(m.window_mean(time, columns[name], start, stop))
    return {name: np.array(values) for name, values in rows.items()}


def _staircases(levels):
    return [staircase(m.read_wrdata(_path(f"dc_{vwe}.dat"), ["out", "we", "vwe"])) for vwe in levels]


def dc():
    for name, value in dc_figures(*_staircases(["1.2"])).items():
        _print(name, value)


def dc_range():
    for name, value in dc_range_figures(*_staircases(["1.1", "1.4"])).items():
        _print(name, value)


# ---------------------------------------------------------------------------
# mismatch
# ---------------------------------------------------------------------------

def mismatch_figures(columns):
    """DC transimpedance (ohm, positive) and input offset current (A) of one
    sample. The offset is the input current that brings out to vmid."""
    time = columns["scale"]
    if time[-1] < s.mismatch_stop() * 0.999:
        raise m.MeasureError("the mismatch record ends early")
    readings = {current: (m.window_mean(time, columns["out"], start, stop),
                          m.window_mean(time, columns["vmid"], start, stop))
                for start, stop, current in s.mismatch_windows()}
    gain = m.transimpedance(readings[5e-9][0], readings[-5e-9][0], 5e-9, -5e-9)
    out, vmid = readings[0.0]
    return -gain, (out - vmid) / gain


def mismatch():
    transimpedance, offset = mismatch_figures(m.read_wrdata(_path("mismatch.dat"), ["out", "vmid"]))
    _print("transimpedance_mohm", transimpedance / 1e6)
    _print("offset_na", offset * 1e9)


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


BENCHES = {"dc": dc, "dc_range": dc_range, "mismatch": mismatch, "stability": stability}


def main(argv):
    return m.command_line(argv, BENCHES, "maepix.post", lambda name, bench: bench())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
