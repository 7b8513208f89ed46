# ---------------------------------------------------------------------------
# dynamics.py  full-scale step response and sine distortion
# ---------------------------------------------------------------------------
"""python3 -m maepix.dynamics {step,sine}

A command bench of benches/dynamics.toml, which `make dynamics` runs
outside CI. Each bench powers the readout up from 0 V, runs its deck from
that settled state (maepix/simulate.py) and prints its figures."""

import os
import sys

import numpy as np

from maepix import measure as m
from maepix import simulate

# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------

# (name, start of the 1 us input edge, input before, input after), as in the
# PWL source of benches/dynamics_step.sp. Each level is held 300 us.
STEP_EDGES = (
    ("zero_pos", 20e-6, 0.0, 10e-9),
    ("pos_zero", 320e-6, 10e-9, 0.0),
    ("zero_neg", 620e-6, 0.0, -10e-9),
    ("neg_zero", 920e-6, -10e-9, 0.0),
)
STEP_HOLD = 300e-6
STEP_BEFORE = 10e-6
STEP_FINAL = 20e-6
STEP_BAND = 0.01
STEP_LEAST = 0.1

# name: (frequency, whole periods left for the start-up transient, periods
# analysed). The sine starts at SINE_START after the settled point.
SINES = {
    "1khz": (1e3, 1, 2),
    "10khz": (10e3, 5, 10),
}
SINE_START = 20e-6
HARMONICS = 10

# The power-up holds the sine back this long, so the input rests at zero.
SINE_HELD = "1"


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise m.MeasureError("the record must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise m.MeasureError("a value of the record is not finite")
    if np.any(np.diff(time) <= 0):
        raise m.MeasureError("the record's time does not rise")
    return time, value


def step_response(time, value, start, stop, least=STEP_LEAST, band=STEP_BAND,
                  before=STEP_BEFORE, final=STEP_FINAL):
    """(10-90 % rise time, settling time) of a step of either sign whose
    input starts to move at start and holds until stop. The initial level
    is the mean over before ahead of start, the final level the mean over
    the last final of the hold, which must be flat. Settling runs from
    start until the value stays within band of the step around the final
    level, which must happen before the final window."""
    time, value = _record(time, value)
    if time[0] > start - before or time[-1] < stop:
        raise m.MeasureError("the record does not span the step and its hold")
    initial = m.window_mean(time, value, start - before, start)
    level = m.window_mean(time, value, stop - final, stop)
    step = level - initial
    if abs(step) < least:
        raise m.MeasureError(f"no step in the record ({step:.3g} against at least {least:.3g})")

    # A slow tail would look settled against its own end, so the final
    # window must be flat to a tenth of the band.
    drift = (m.window_mean(time, value, stop - final / 2, stop)
             - m.window_mean(time, value, stop - final, stop - final / 2))
    if abs(drift) > 0.1 * band * abs(step):
        raise m.MeasureError("the value still moves at the end of the hold")

    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    rising = step > 0
    low = m.crossing_time(time, value, initial + 0.1 * step, rising)
    high = m.crossing_time(time, value, initial + 0.9 * step, rising, after=low)

    excess = np.abs(value - level) - band * abs(step)
    outside = np.nonzero(excess > 0)[0]
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > stop - final:
        raise m.MeasureError("the value does not settle within the hold")
    share = excess[last] / (excess[last] - excess[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    return high - low, settled - start


def step_figures(columns):
    """{name: value} of the step record: rise and settling time of every
    edge in us, the worst of each, and the DC transimpedance in Mohm."""
    figures, rises, settles = {}, [], []
    for name, start, _, _ in STEP_EDGES:
        rise, settle = step_response(columns["scale"], columns["out"], start, start + STEP_HOLD)
        figures[f"rise_{name}_us"] = rise * 1e6
        figures[f"settle_{name}_us"] = settle * 1e6
        rises.append(rise)
        settles.append(settle)
    figures["rise_us"] = m.worst(rises) * 1e6
    figures["settle_us"] = m.worst(settles) * 1e6

    # DC transimpedance from the ends of the +10 nA and -10 nA holds
    held = {after: m.window_mean(columns["scale"], columns["out"],
                                 start + STEP_HOLD - STEP_FINAL, start + STEP_HOLD)
            for _, start, _, after in STEP_EDGES if after}
    figures["rt_mohm"] = abs(m.transimpedance(held[10e-9], held[-10e-9], 10e-9, -10e-9)) / 1e6
    return figures


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def harmonics(time, value, frequency, start, periods, count=HARMONICS):
    """Amplitudes of the fundamental and harmonics 2 to count, from a least
    squares fit over whole periods from start. An offset and a linear drift
    are fitted alongside, so the tail of the start-up transient does not
    leak into the harmonics."""
    time, value = _record(time, value)
    if frequency <= 0 or periods < 1 or count < 3:
        raise m.MeasureError("the fit needs a frequency, a whole period and three harmonics")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise m.MeasureError("the record does not cover the periods to analyse")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4 * count * periods:
        raise m.MeasureError("too few samples for the harmonics")
    time, value = time[inside], value[inside]

    phase = 2 * np.pi * frequency * (time - start)
    columns = [np.ones_like(time), (time - start) * frequency]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)[0]
    return np.hypot(fit[2::2], fit[3::2])


def distortion_db(amplitudes):
    """(second, third, THD) in dB of the fundamental."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 3 or not np.all(np.isfinite(amplitudes)):
        raise m.MeasureError("the fundamental and two harmonics are needed")
    fundamental = amplitudes[0]
    if fundamental <= 0 or amplitudes[1] <= 0 or amplitudes[2] <= 0:
        raise m.MeasureError("a fundamental or harmonic of zero")
    second = 20 * np.log10(amplitudes[1] / fundamental)
    third = 20 * np.log10(amplitudes[2] / fundamental)
    total = 10 * np.log10(np.sum(amplitudes[1:] ** 2) / fundamental ** 2)
    return float(second), float(third), float(total)


def sine_figures(name, columns):
    frequency, skipped, periods = SINES[name]
    start = SINE_START + skipped / frequency
    amplitudes = harmonics(columns["scale"], columns["out"], frequency, start, periods)
    second, third, total = distortion_db(amplitudes)
    return {f"amplitude_{name}_mv": amplitudes[0] * 1e3,
            f"h2_{name}_db": second,
            f"h3_{name}_db": third,
            f"thd_{name}_db": total}


def sine_stop(name):
    frequency, skipped, periods = SINES[name]
    return SINE_START + (skipped + periods) / frequency + 2e-6


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def step():
    simulate.settled_run("dynamics_step")
    folder = simulate.environment()[0]
    _print(step_figures(m.read_wrdata(os.path.join(folder, "dynamics_step.dat"), ["out", "we0"])))


def sine():
    """One power-up with the sine held back, then each sine from that
    state in a folder of its own, one after the other."""
    folder, header, netlist = simulate.environment()
    held = simulate.deck_text("dynamics_sine", header, netlist, folder, {"start": SINE_HELD})
    nodeset = simulate.power_up(folder, held, "dynamics_sine")
    for name, (frequency, _, _) in SINES.items():
        params = {"freq": f"{frequency:.9g}", "start": f"{SINE_START:.9g}",
                  "stop": f"{sine_stop(name):.9g}"}
        work = simulate.run_deck("dynamics_sine", os.path.join(folder, f"sine_{name}"),
                                 header, netlist, params, nodeset)
        _print(sine_figures(name, m.read_wrdata(os.path.join(work, "dynamics_sine.dat"), ["out"])))


BENCHES = {"step": step, "sine": sine}


def main(argv):
    return m.command_line(argv, BENCHES, "maepix.dynamics", lambda name, bench: bench())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
