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


def class_a_margin(sweep):
    """Least drain current of the gain stage's Mf2 over the staircase (A)."""
    return -m.worst(-float(current) for current in sweep["mf2"])


def dc_figures(nominal):
    """INL, WE deviation and class-A margin from the staircase at nominal VWE."""
    return {"inl_pct": m.inl_percent(nominal["scale"], nominal["out"], s.FULL_SCALE),
            "we_dev_mv": 1e3 * we_deviation(nominal),
            "class_a_na": 1e9 * class_a_margin(nominal)}


def dc_range_figures(sweeps):
    """Worst WE deviation over the staircases at each end of the VWE range,
    given as {VWE: staircase}."""
    if sorted(sweeps) != sorted(s.DC_RANGE_LEVELS):
        raise m.MeasureError("a staircase of the VWE range is missing")
    figures = {f"we_dev_{vwe:.1f}_mv".replace(".", "v"): 1e3 * we_deviation(sweep)
               for vwe, sweep in sweeps.items()}
    figures["we_dev_range_mv"] = 1e3 * m.worst(we_deviation(sweep) for sweep in sweeps.values())
    return figures


def staircase(columns, windows=None, stop=None):
    """{scale: current, out, we, vwe and mf2 where recorded} read at the end
    of every step of a DC staircase. windows holds (start, stop, current) and defaults to the dc
    bench's own."""
    windows = s.dc_windows() if windows is None else windows
    stop = s.dc_stop() if stop is None else stop
    time = columns["scale"]
    if time[-1] < stop * 0.999:
        raise m.MeasureError("the staircase record ends early")
    names = [name for name in ("out", "we", "vwe", "mf2") if name in columns]
    rows = {"scale": [], **{name: [] for name in names}}
    for start, end, current in windows:
        rows["scale"].append(current)
        for name in names:
            rows[name].append(m.window_mean(time, columns[name], start, end))
    return {name: np.array(values) for name, values in rows.items()}


def range_staircases(columns):
    """{VWE: staircase} of the dc_range record, each checked to sit at its VWE."""
    sweeps = {}
    for vwe in s.DC_RANGE_LEVELS:
        windows = [(start, stop, current) for level, start, stop, current in s.dc_range_windows()
                   if level == vwe]
        sweep = staircase(columns, windows, s.dc_range_stop())
        if np.max(np.abs(sweep["vwe"] - vwe)) > 0.01:
            raise m.MeasureError(f"VWE is not at {vwe} V during its staircase")
        sweeps[vwe] = sweep
    return sweeps


def dc():
    sweep = staircase(m.read_wrdata(_path("dc_1.2.dat"), ["out", "we", "vwe", "mf2"]))
    for name, value in dc_figures(sweep).items():
        _print(name, value)


def dc_range():
    columns = m.read_wrdata(_path("dc_range.dat"), ["out", "we", "vwe"])
    for name, value in dc_range_figures(range_staircases(columns)).items():
        _print(name, value)


# ---------------------------------------------------------------------------
# mismatch
# ---------------------------------------------------------------------------

def mismatch_figures(columns):
    """DC transimpedance (ohm, positive), input offset current (A) and
    class-A margin (A, Mf2's current at -10 nA) of one sample. The offset is
    the input current that brings out to vmid."""
    time = columns["scale"]
    if time[-1] < s.mismatch_stop() * 0.999:
        raise m.MeasureError("the mismatch record ends early")
    readings = {current: [m.window_mean(time, columns[name], start, stop)
                          for name in ("out", "vmid", "mf2")]
                for start, stop, current in s.mismatch_windows()}
    gain = m.transimpedance(readings[5e-9][0], readings[-5e-9][0], 5e-9, -5e-9)
    out, vmid, _ = readings[0.0]
    return -gain, (out - vmid) / gain, readings[-10e-9][2]


def mismatch():
    columns = m.read_wrdata(_path("mismatch.dat"), ["out", "vmid", "mf2"])
    transimpedance, offset, margin = mismatch_figures(columns)
    _print("transimpedance_mohm", transimpedance / 1e6)
    _print("offset_na", offset * 1e9)
    _print("class_a_na", margin * 1e9)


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
