# ---------------------------------------------------------------------------
# test_dynamics.py  known answers for the step and distortion figures
# ---------------------------------------------------------------------------

import math
import os
import re
import tomllib

import numpy as np
import pytest

from maepix import dynamics as d
from maepix import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAU = 8e-6


def first_order(time, start, initial, final, tau=TAU):
    """Output of a first-order system to an ideal step at start."""
    moved = np.clip(time - start, 0, None)
    return initial + (final - initial) * (1 - np.exp(-moved / tau))


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("initial, final", [(1.65, 0.97), (1.65, 2.33), (0.0, 1.0)])
def test_first_order_rise_and_settling(initial, final):
    time = np.linspace(0, 320e-6, 64001)
    value = first_order(time, 20e-6, initial, final)
    rise, settle = d.step_response(time, value, 20e-6, 320e-6)
    assert rise == pytest.approx(TAU * math.log(9), rel=0.005)
    assert settle == pytest.approx(TAU * math.log(100), rel=0.005)


def test_settling_counts_a_late_excursion():
    time = np.linspace(0, 320e-6, 64001)
    value = first_order(time, 20e-6, 0.0, 1.0)
    value[(time > 150e-6) & (time < 152e-6)] += 0.05
    _, settle = d.step_response(time, value, 20e-6, 320e-6)
    assert settle == pytest.approx(132e-6, abs=0.1e-6)


def step_record(taus):
    """Output of the four step edges, each first order with its own tau."""
    time = np.linspace(0, 1220e-6, 244001)
    value = np.full_like(time, 1.65)
    level = 1.65
    for name, start, _, after in d.STEP_EDGES:
        target = 1.65 - 68e6 * after
        inside = time >= start
        value[inside] = first_order(time[inside], start, level, target, taus[name])
        level = target
    return {"scale": time, "out": value}


def test_step_figures_pick_the_worst_edge():
    figures = d.step_figures(step_record({"zero_pos": 6e-6, "pos_zero": 6e-6,
                                          "zero_neg": 10e-6, "neg_zero": 6e-6}))
    assert figures["rise_us"] == pytest.approx(10 * math.log(9), rel=0.01)
    assert figures["rise_zero_pos_us"] == pytest.approx(6 * math.log(9), rel=0.01)
    assert figures["settle_us"] == pytest.approx(10 * math.log(100), rel=0.01)
    assert figures["rt_mohm"] == pytest.approx(68, rel=1e-3)

    # the slow edge first this time
    figures = d.step_figures(step_record({"zero_pos": 10e-6, "pos_zero": 6e-6,
                                          "zero_neg": 6e-6, "neg_zero": 6e-6}))
    assert figures["rise_us"] == pytest.approx(10 * math.log(9), rel=0.01)
    assert figures["rise_zero_neg_us"] == pytest.approx(6 * math.log(9), rel=0.01)


def test_no_step_fails():
    time = np.linspace(0, 320e-6, 3201)
    with pytest.raises(m.MeasureError):
        d.step_response(time, np.full_like(time, 1.65), 20e-6, 320e-6)


def test_short_record_fails():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(m.MeasureError):
        d.step_response(time, first_order(time, 20e-6, 0.0, 1.0), 20e-6, 320e-6)


def test_unsettled_step_fails():
    time = np.linspace(0, 320e-6, 32001)
    value = first_order(time, 20e-6, 0.0, 1.0, tau=80e-6)
    with pytest.raises(m.MeasureError):
        d.step_response(time, value, 20e-6, 320e-6)


@pytest.mark.parametrize("bad", [np.nan, "unsorted"])
def test_garbled_record_fails(bad):
    time = np.linspace(0, 320e-6, 3201)
    value = first_order(time, 20e-6, 0.0, 1.0)
    if bad == "unsorted":
        time = time[::-1].copy()
    else:
        value[100] = bad
    with pytest.raises(m.MeasureError):
        d.step_response(time, value, 20e-6, 320e-6)


def test_step_schedule_matches_the_deck():
    with open(os.path.join(ROOT, "benches", "dynamics_step.sp")) as handle:
        text = handle.read().replace("\n+", " ")
    source = re.search(r"^i_in0 0 we0 pwl\(([^)]*)\)", text, re.M).group(1)
    units = {"u": 1e-6, "n": 1e-9, "": 1.0}
    numbers = [float(number) * units[unit]
               for number, unit in re.findall(r"(-?[\d.]+)([un]?)", source)]
    points = list(zip(numbers[0::2], numbers[1::2]))
    edges = [(start, before, after) for _, start, before, after in d.STEP_EDGES]
    found = [(points[index][0], points[index][1], points[index + 1][1])
             for index in range(1, len(points) - 1) if points[index][1] != points[index + 1][1]]
    assert np.allclose(found, edges, rtol=0, atol=1e-15)
    for start, _, _ in edges:
        assert any(abs(time - start - 1e-6) < 1e-12 for time, _ in points)


def test_corners_are_the_sign_off_corners():
    with open(os.path.join(ROOT, "benches", "dynamics.toml"), "rb") as handle:
        own = tomllib.load(handle)["corner"]
    with open(os.path.join(ROOT, "signoff", "maepix.limits.toml"), "rb") as handle:
        sign_off = tomllib.load(handle)["corner"]
    assert own == sign_off


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def distorted(time, frequency, second, third, drift=0.0):
    phase = 2 * np.pi * frequency * time
    return (1.65 + 0.68 * np.sin(phase + 0.3) + second * np.sin(2 * phase + 1.1)
            + third * np.cos(3 * phase) + drift * time * frequency)


@pytest.mark.parametrize("second, third", [(6.8e-3, 6.8e-4), (-6.8e-3, -6.8e-4), (6.8e-4, -6.8e-3)])
def test_known_harmonics(second, third):
    time = np.sort(np.concatenate([np.linspace(0, 3e-3, 3001), [1.2345e-3, 2.5e-3 + 1e-7]]))
    amplitudes = d.harmonics(time, distorted(time, 1e3, second, third, drift=2e-3), 1e3, 1e-3, 2)
    assert amplitudes[0] == pytest.approx(0.68, rel=1e-6)
    h2, h3, thd = d.distortion_db(amplitudes)
    assert h2 == pytest.approx(20 * math.log10(abs(second) / 0.68), abs=0.01)
    assert h3 == pytest.approx(20 * math.log10(abs(third) / 0.68), abs=0.01)
    assert thd == pytest.approx(10 * math.log10((second ** 2 + third ** 2) / 0.68 ** 2), abs=0.01)


def test_sine_figures_use_the_named_frequency():
    frequency, skipped, periods = d.SINES["10khz"]
    time = np.linspace(0, d.sine_stop("10khz"), 20001)
    figures = d.sine_figures("10khz", {"scale": time, "out": distorted(time - d.SINE_START, frequency,
                                                                       6.8e-3, 6.8e-4)})
    assert figures["amplitude_10khz_mv"] == pytest.approx(680, rel=1e-4)
    assert figures["h2_10khz_db"] == pytest.approx(-40, abs=0.01)
    assert figures["h3_10khz_db"] == pytest.approx(-60, abs=0.01)


def test_harmonics_of_a_short_record_fail():
    time = np.linspace(0, 2e-3, 2001)
    with pytest.raises(m.MeasureError):
        d.harmonics(time, distorted(time, 1e3, 1e-3, 1e-3), 1e3, 1e-3, 2)


def test_harmonics_of_a_sparse_record_fail():
    time = np.linspace(0, 3e-3, 31)
    with pytest.raises(m.MeasureError):
        d.harmonics(time, distorted(time, 1e3, 1e-3, 1e-3), 1e3, 1e-3, 2)


@pytest.mark.parametrize("amplitudes", [[0.0, 1e-3, 1e-3], [0.68, 1e-3], [0.68, np.nan, 1e-4]])
def test_distortion_of_garbled_amplitudes_fails(amplitudes):
    with pytest.raises(m.MeasureError):
        d.distortion_db(amplitudes)
