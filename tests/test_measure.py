# ---------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from maepix import measure as m
from maepix import post
from maepix import schedule as s


# ---------------------------------------------------------------------------
# wrdata reading
# ---------------------------------------------------------------------------

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    columns = m.read_wrdata(path, ["x", "y"])
    assert list(columns["scale"]) == [0, 1]
    assert list(columns["x"]) == [1, 3]
    assert list(columns["y"]) == [2, 4]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.dat", ["x"])


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 a\n", "0 nan\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "b.dat"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path, ["x"])


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def test_inl_of_a_line_is_zero():
    current = np.linspace(-10e-9, 10e-9, 41)
    assert m.inl_percent(current, 1.65 - 68e6 * current, 10e-9) < 1e-9


def test_inl_known_bow():
    # A parabola x^2 fitted by a line over [-1, 1] leaves its largest
    # residual at the ends: 1 - 1/3 for the continuous case.
    current = np.linspace(-10e-9, 10e-9, 2001)
    bow = 0.01 * 10e-9 * (current / 10e-9) ** 2
    output = -68e6 * (current + bow)
    inl = m.inl_percent(current, output, 10e-9)
    assert inl == pytest.approx(100 * 0.01 * (2 / 3), rel=0.02)


def test_inl_rejects_short_input():
    with pytest.raises(m.MeasureError):
        m.inl_percent([0, 1], [0, 1], 1)


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def second_order(zeta, step=1.0, initial=0.0, step_time=1e-4, natural=2 * math.pi * 20e3):
    time = np.linspace(0, 6e-4, 6001)
    tau = np.clip(time - step_time, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    response = 1 - np.exp(-zeta * natural * tau) * np.sin(damped * tau + phase) / math.sqrt(1 - zeta ** 2)
    return time, initial + step * response


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_second_order(zeta):
    time, value = second_order(zeta)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert m.overshoot_percent(time, value, 1e-4) == pytest.approx(expected, rel=0.02)


def test_overshoot_negative_step_and_offset():
    time, value = second_order(0.5, step=-2e-3, initial=1.65)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert m.overshoot_percent(time, value, 1e-4) == pytest.approx(expected, rel=0.02)


def test_overshoot_first_order_is_zero():
    time = np.linspace(0, 1e-3, 1001)
    value = np.where(time < 1e-4, 0.0, 1 - np.exp(-(time - 1e-4) / 1e-5))
    assert m.overshoot_percent(time, value, 1e-4) < 0.01


def test_overshoot_needs_a_step():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(m.MeasureError):
        m.overshoot_percent(time, np.ones_like(time), 1e-4)
    with pytest.raises(m.MeasureError):
        m.overshoot_percent(time, time, 2e-3)


def test_settle_time_exponential():
    time = np.linspace(0, 1e-3, 100001)
    value = 20e-6 * (1 + np.exp(-time / 50e-6))
    # 2 % of 20 uA is reached when exp(-t/tau) = 0.02
    assert m.settle_time(time, value, 0.0, 0.02) == pytest.approx(50e-6 * math.log(50), rel=0.01)


def test_settle_time_rejects_unsettled():
    time = np.linspace(0, 1e-3, 101)
    value = np.where(time < 0.99e-3, 1.0, 2.0)
    with pytest.raises(m.MeasureError):
        m.settle_time(time, value, 0.0, 0.02)
    # as a bound, the whole record after the start
    assert m.settle_time(time, value, 0.2e-3, 0.02, bound=True) == pytest.approx(0.8e-3)
    settled = 20e-6 * (1 + np.exp(-time / 50e-6))
    assert m.settle_time(time, settled, 0.0, 0.02, bound=True) == pytest.approx(
        m.settle_time(time, settled, 0.0, 0.02))


def test_crossing_sense():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * math.pi * time / 4)
    assert m.crossing_time(time, value, 0.5, rising=True) == pytest.approx(1 / 3, abs=0.01)
    assert m.crossing_time(time, value, 0.5, rising=False) == pytest.approx(5 / 3, abs=0.01)
    with pytest.raises(m.MeasureError):
        m.crossing_time(time, value, 2.0)


def test_window_mean():
    time = np.linspace(0, 1, 11)
    assert m.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):
        m.window_mean(time, time, 0.5, 1.5)


# ---------------------------------------------------------------------------
# Readout through the mux
# ---------------------------------------------------------------------------

def test_transimpedance_sign():
    assert m.transimpedance(0.97, 2.33, 10e-9, -10e-9) == pytest.approx(-68e6)
    with pytest.raises(m.MeasureError):
        m.transimpedance(1, 2, 1e-9, 1e-9)


def test_reading_error_uses_own_baseline():
    gain = -68e6
    baseline = 1.66
    reading = baseline + gain * 10e-9
    assert m.reading_error_percent(reading, baseline, 10e-9, gain, 10e-9) == pytest.approx(0, abs=1e-9)
    # A reading on the wrong baseline by 1 nA of input is a 10 % error.
    assert m.reading_error_percent(reading + gain * 1e-9, baseline, 10e-9, gain, 10e-9) == pytest.approx(10)
    # The opposite sign of input is a 200 % error.
    assert m.reading_error_percent(reading, baseline, -10e-9, gain, 10e-9) == pytest.approx(200)


def test_worst_both_orders():
    assert m.worst([1.0, 3.0]) == 3.0
    assert m.worst([3.0, 1.0]) == 3.0
    with pytest.raises(m.MeasureError):
        m.worst([])
    with pytest.raises(m.MeasureError):
        m.worst([1.0, float("nan")])


def test_dc_figures_worst_of_both_ends():
    current = np.linspace(-10e-9, 10e-9, 41)

    def sweep(offset):
        return {"scale": current, "out": 1.65 - 68e6 * current,
                "we": 1.2 + offset + 0 * current, "vwe": np.full_like(current, 1.2),
                "mf2": 195e-9 + 10 * current}

    nominal = post.dc_figures(sweep(0.002))
    first = post.dc_range_figures({1.1: sweep(0.004), 1.4: sweep(-0.009)})
    second = post.dc_range_figures({1.1: sweep(-0.009), 1.4: sweep(0.004)})
    assert nominal["we_dev_mv"] == pytest.approx(2)
    assert first["we_dev_range_mv"] == pytest.approx(9)
    assert second["we_dev_range_mv"] == pytest.approx(9)
    assert first["we_dev_1v1_mv"] == pytest.approx(4)
    assert second["we_dev_1v4_mv"] == pytest.approx(4)
    assert nominal["inl_pct"] < 1e-9
    # Mf2 carries Ib2 less A times the input: least at -10 nA
    assert nominal["class_a_na"] == pytest.approx(95)
    with pytest.raises(m.MeasureError):
        post.dc_range_figures({1.1: sweep(0.004)})


def test_class_a_margin_takes_the_least_current():
    rising = {"mf2": np.array([95e-9, 150e-9, 295e-9])}
    falling = {"mf2": np.array([295e-9, 150e-9, 95e-9])}
    assert post.class_a_margin(rising) == pytest.approx(95e-9)
    assert post.class_a_margin(falling) == pytest.approx(95e-9)
    with pytest.raises(m.MeasureError):
        post.class_a_margin({"mf2": np.array([])})


def test_range_staircases_read_each_end():
    time = np.arange(0, s.dc_range_stop() + 1e-6, 0.5e-6)
    current = np.interp(time, *zip(*s.dc_range_input_points()))
    vwe = np.interp(time, *zip(*s.dc_range_vwe_points()))
    columns = {"scale": time, "out": 1.65 - 68e6 * current, "we": vwe + 0.003 * (vwe > 1.3),
               "vwe": vwe}
    sweeps = post.range_staircases(columns)
    assert sorted(sweeps) == sorted(s.DC_RANGE_LEVELS)
    for vwe_level, sweep in sweeps.items():
        assert list(sweep["scale"]) == s.DC_LEVELS
        assert sweep["vwe"] == pytest.approx(vwe_level, abs=1e-9)
    figures = post.dc_range_figures(sweeps)
    assert figures["we_dev_1v4_mv"] == pytest.approx(3)
    assert figures["we_dev_1v1_mv"] == pytest.approx(0, abs=1e-9)
    # VWE stuck at its start is caught
    with pytest.raises(m.MeasureError):
        post.range_staircases({**columns, "vwe": np.full_like(time, 1.2)})


def test_post_needs_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "dc"]) == 1
    assert post.main(["post", "nothing"]) == 2


def test_stability_windows_are_kept_apart():
    time = np.linspace(0, 1.7e-3, 17001)
    columns = {"scale": time}
    expected = {}
    for index, (loop, (step, end)) in enumerate(post.STABILITY_LOOPS.items()):
        zeta = 0.3 + 0.1 * index
        _, value = second_order(zeta, step_time=step)
        # second_order spans 0.6 ms; rebuild it on this record's time base
        tau = np.clip(time - step, 0, None)
        natural = 2 * math.pi * 40e3
        damped = natural * math.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * natural * tau) * np.sin(damped * tau + math.acos(zeta)) / math.sqrt(1 - zeta ** 2)
        # a later step of another loop on the same node must not leak in
        columns[loop] = response + np.where(time > end + 10e-6, 5.0, 0.0)
        expected[f"{loop}_os_pct"] = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    figures = post.stability_figures(columns)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.03)


def test_staircase_reads_each_step():
    time = np.arange(0, s.dc_stop() + 1e-6, 0.5e-6)
    current = np.interp(time, *zip(*s.dc_points()))
    columns = {"scale": time, "out": 1.65 - 68e6 * current, "we": 1.2 + 0 * time,
               "vwe": 1.2 + 0 * time}
    rows = post.staircase(columns)
    assert list(rows["scale"]) == s.DC_LEVELS
    assert rows["out"] == pytest.approx(1.65 - 68e6 * np.array(s.DC_LEVELS), abs=1e-6)
    with pytest.raises(m.MeasureError):
        post.staircase({name: value[time < 0.5 * s.dc_stop()] for name, value in columns.items()})


@pytest.mark.parametrize("offset", [0.7e-9, -1.3e-9])
def test_mismatch_offset_sign_and_gain(offset):
    time = np.arange(0, s.mismatch_stop() + 1e-6, 0.5e-6)
    current = np.zeros_like(time)
    for start, level in s.MISMATCH_STEPS:
        current[time >= start] = level
    vmid = np.full_like(time, 1.65)
    columns = {"scale": time, "out": vmid - 68e6 * (current + offset), "vmid": vmid,
               "mf2": 195e-9 + 10 * current}
    transimpedance, measured, margin = post.mismatch_figures(columns)
    assert transimpedance == pytest.approx(68e6, rel=1e-3)
    assert measured == pytest.approx(offset, rel=1e-3)
    assert margin == pytest.approx(95e-9, rel=1e-3)
