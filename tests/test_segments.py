# ---------------------------------------------------------------------------
# test_segments.py  known answers for the whole-cluster measurements
# ---------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from maepix import measure as m
from maepix import schedule as s
from maepix import segments
from maepix import simulate

GAIN = -68e6
BASELINES = (1.65, 1.66, 1.64, 1.67)


# ---------------------------------------------------------------------------
# Scan
# ---------------------------------------------------------------------------

def ideal_decks(planted=()):
    """Readings of every scan deck on an ideal readout, with (channel, idle,
    label, amps) errors planted."""
    decks = {}
    for _, idle in s.scan_decks():
        for channel in s.SCAN_CHANNELS:
            decks[(channel, idle)] = {label: BASELINES[channel] + GAIN * current
                                      for label, _, _, current in s.scan_readings(channel, idle)}
    for channel, idle, label, amps in planted:
        decks[(channel, idle)][label] += GAIN * amps
    return decks


def test_scan_error_ideal():
    error, gain = segments.scan_errors(ideal_decks())
    assert error == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(GAIN)


def test_scan_error_planted_in_idle_decks():
    error, _ = segments.scan_errors(ideal_decks([(2, +1, "zero", 0.5e-9)]))
    assert error == pytest.approx(5.0)
    error, _ = segments.scan_errors(ideal_decks([(1, -1, "first", -0.3e-9)]))
    assert error == pytest.approx(3.0)


def test_scan_error_worst_in_both_orders():
    one = (3, 0, "high", 0.1e-9)
    other = (1, +1, "low", -0.4e-9)
    assert segments.scan_errors(ideal_decks([one, other]))[0] == pytest.approx(4.0)
    bigger = (3, 0, "high", 0.6e-9)
    assert segments.scan_errors(ideal_decks([bigger, other]))[0] == pytest.approx(6.0)


def test_scan_error_uses_own_zero_input_baseline():
    # A baseline off by 0.2 nA moves every reading of that channel, in its
    # idle decks too, by 2 % of full scale.
    error, _ = segments.scan_errors(ideal_decks([(3, 0, "zero", 0.2e-9)]))
    assert error == pytest.approx(2.0)
    # The zero reading of an idle deck is a reading, not a baseline.
    error, _ = segments.scan_errors(ideal_decks([(0, +1, "zero", 0.2e-9)]))
    assert error == pytest.approx(2.0)


def test_scan_gain_from_channel_0():
    # Channel 0 reading 10 % high at +10 nA raises the gain by 5 %, which
    # every full-scale reading then shows as a 1 - 1/1.05 error.
    decks = ideal_decks([(0, 0, "high", 1e-9)])
    error, gain = segments.scan_errors(decks)
    assert gain == pytest.approx(GAIN * 1.05)
    assert error == pytest.approx(100 * (1 - 1 / 1.05))


def test_scan_error_sign():
    decks = ideal_decks()
    decks[(2, 0)]["high"] = BASELINES[2] - GAIN * s.FULL_SCALE
    assert segments.scan_errors(decks)[0] == pytest.approx(200)


def test_scan_error_needs_every_deck():
    decks = ideal_decks()
    del decks[(1, -1)]
    with pytest.raises(m.MeasureError):
        segments.scan_errors(decks)


def scan_columns(channel, idle, ready_stale=False, ready_missing=None, ready_late=False):
    time = np.arange(0, s.scan_stop() + 1e-6, 0.25e-6)
    out = np.full_like(time, BASELINES[channel])
    ready = np.zeros_like(time)
    for label, start, stop, current in s.scan_readings(channel, idle):
        out[(time >= start - 5e-6) & (time <= stop)] = BASELINES[channel] + GAIN * current
    change = s.scan_change(channel)
    ready[(time >= change - 80e-6) & (time < change + 5e-9)] = 1.2
    ready[time >= change + 74e-6] = 1.2
    if ready_late:
        ready[(time >= change - 80e-6) & (time < change)] = 0.0
    if ready_missing:
        for name, start, stop, _ in s.scan_readings(channel, idle):
            if name == ready_missing:
                ready[(time >= start) & (time <= stop)] = 0.0
    if ready_stale:
        ready[(time >= change) & (time < change + 3e-6)] = 1.2
    return {"scale": time, "out": out, "ready": ready}


def test_scan_deck_readings_known():
    readings = segments.scan_deck_readings(scan_columns(1, -1), 1, -1, 1.2)
    assert readings["first"] == pytest.approx(BASELINES[1] + GAIN * s.FULL_SCALE)
    assert readings["zero"] == pytest.approx(BASELINES[1])
    assert readings["low"] == pytest.approx(BASELINES[1] - GAIN * s.FULL_SCALE)


@pytest.mark.parametrize("fault", [{"ready_missing": "high"}, {"ready_stale": True},
                                   {"ready_late": True}])
def test_scan_deck_readings_need_ready(fault):
    with pytest.raises(m.MeasureError):
        segments.scan_deck_readings(scan_columns(2, 0, **fault), 2, 0, 1.2)


def test_deck_power_sign_window_and_value():
    time = np.linspace(0, s.scan_stop(), 1001)
    idd = np.where(time < s.RESET_RELEASE, -1e-3, -20e-6)
    columns = {"scale": time, "vdd": np.full_like(time, 3.3), "idd": idd,
               "vddd": np.full_like(time, 1.2), "iddd": np.full_like(time, -1e-6)}
    assert segments.deck_power(columns, s.RESET_RELEASE) == pytest.approx(3.3 * 20e-6 + 1.2e-6,
                                                                          rel=1e-3)
    with pytest.raises(m.MeasureError):
        segments.deck_power(columns, 2 * s.scan_stop())


# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------

def test_selftest_error():
    assert segments.selftest_error(GAIN * 105e-12, GAIN) == pytest.approx(0, abs=1e-9)
    assert segments.selftest_error(GAIN * 110.25e-12, GAIN) == pytest.approx(5.0)
    assert segments.selftest_error(-GAIN * 105e-12, GAIN) == pytest.approx(200)


def test_selftest_segment_known_pulse():
    time = np.arange(0, s.selftest_stop(), 0.5e-6)
    out = np.full_like(time, 1.65)
    for start, current in s.selftest_inputs():
        out[time >= start + 2e-6] = 1.65 + GAIN * current
    out[time >= s.SELFTEST_RAMP_START + 20e-6] = 1.65 + GAIN * 100e-12
    amplitude, measured = segments.selftest_segment({"scale": time, "out": out})
    assert measured == pytest.approx(GAIN, rel=1e-6)
    assert amplitude == pytest.approx(GAIN * 100e-12, rel=1e-6)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def test_startup_case():
    time = np.linspace(0, 2.1e-3, 21001)
    vdd = np.clip(time / 10e-6, 0, 1) * 3.3
    idd = -(20e-6 * (1 + 3 * np.exp(-time / 40e-6)))
    we = np.full_like(time, 1.203)
    columns = {"scale": time, "idd": idd, "vdd": vdd, "vwe": np.full_like(time, 1.2),
               "we0": we, "we1": we, "we2": we - 0.011, "we3": we}
    idle, settle, deviation = segments.startup_case(columns, 10e-6 - s.STARTUP_HOLD + 2e-3)
    assert idle == pytest.approx(20e-6, rel=1e-3)
    # 3 exp(-t/40u) falls to 2 % at t = 40u ln(150), counted from 9 us
    assert settle == pytest.approx(40e-6 * math.log(150) - 9e-6, rel=0.01)
    assert deviation == pytest.approx(0.008, rel=1e-3)


def release_columns(vdd_level=3.3, first_error=0.0, shift=0.0, ready_early=False):
    release = s.release_time(vdd_level) + shift
    time = np.arange(0, s.release_stop(3.0) + 1e-6, 0.25e-6)
    ramp, start, _ = s.STARTUP_CASES[s.RELEASE_CASE]
    vdd = np.clip((time - start) / ramp, 0, 1) * vdd_level
    rst_n = np.where(time >= release, 1.2, 0.0)
    ready = np.where(time >= release + 73e-6, 1.2, 0.0)
    if ready_early:
        ready[:] = 1.2
    out = np.full_like(time, 1.65)
    for label, begin, stop, current in s.release_readings(release):
        level = 1.65 + GAIN * (current + (first_error if label == "first" else 0.0))
        out[time >= begin - 5e-6] = level
    return {"scale": time, "out": out, "ready": ready, "rst_n": rst_n, "vdd": vdd,
            "vddd": np.full_like(time, 1.2)}


@pytest.mark.parametrize("vdd_level", [3.0, 3.3, 3.6])
def test_release_case_known(vdd_level):
    error, release = segments.release_case(release_columns(vdd_level))
    assert error == pytest.approx(0, abs=1e-9)
    assert release == pytest.approx(s.release_time(vdd_level), abs=0.3e-6)
    error, _ = segments.release_case(release_columns(vdd_level, first_error=-0.3e-9))
    assert error == pytest.approx(3.0)


def test_release_case_sign():
    error, _ = segments.release_case(release_columns(first_error=-2 * s.FULL_SCALE))
    assert error == pytest.approx(200)


@pytest.mark.parametrize("fault", [{"shift": 20e-6}, {"shift": -20e-6}, {"ready_early": True}])
def test_release_case_rejects_wrong_record(fault):
    with pytest.raises(m.MeasureError):
        segments.release_case(release_columns(**fault))


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

CLEAN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 9\n"


@pytest.mark.parametrize("text", [
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "doAnalyses: TRAN:  Timestep too small; time = 6.3e-05\n",
    "Instance: achsel   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.\n",
    "This VVP simulation has already run and can not be reused\n",
    "/tmp/x/chsel.vvp: Unable to open input file.\n",
])
def test_check_log_fails(text):
    with pytest.raises(m.MeasureError):
        simulate.check_log("deck", CLEAN + text, 0, "run.log")


def test_check_log_passes_and_exit_code():
    simulate.check_log("deck", CLEAN, 0, "run.log")
    with pytest.raises(m.MeasureError):
        simulate.check_log("deck", CLEAN, 1, "run.log")


def test_printed_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("injector_ff = 1.0091e-13\nramp_top_v = 1.04053\n")
    assert simulate.printed_value(log, "ramp_top_v") == pytest.approx(1.04053)
    assert simulate.printed_value(log, "injector_ff") == pytest.approx(1.0091e-13)
    for text in ("", "ramp_top_v = nan\n", "ramp_top_v = abc\n", "ramp_top_v = 1\nramp_top_v = 2\n",
                 "ramp_top_v = -1\n"):
        log.write_text(text)
        with pytest.raises(m.MeasureError):
            simulate.printed_value(log, "ramp_top_v")


def test_deck_text_links_image(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "synth").mkdir(parents=True)
    (root / "benches" / "d.sp").write_text(
        '* d.sp  title\n.include $ROOT/spice/core.spice\n.include $ROOT/spice/cluster.spice\n'
        '.model chsel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/synth/chsel.vvp"]\n'
        '.param ramp_top=1.05\n.control\ntran 1u 2u\n.endc\n.end\n')
    work = tmp_path / "work"
    work.mkdir()
    cells = tmp_path / "c.spice"
    monkeypatch.setattr(simulate, "ROOT", str(root))
    (root / "build" / "synth" / "chsel.vvp").write_text("image")
    with pytest.raises(m.MeasureError):
        simulate.deck_text("d", "h.spice", str(cells), str(work))
    cells.write_text("* cells\n.subckt core vdd vss\n.ends core\n")
    (root / "build" / "synth" / "chsel.vvp").unlink()
    with pytest.raises(m.MeasureError):
        simulate.deck_text("d", "h.spice", str(cells), str(work))
    (root / "build" / "synth" / "chsel.vvp").write_text("image")
    text = simulate.deck_text("d", "h.spice", str(cells), str(work), {"ramp_top": "1.02"})
    assert text.split("\n")[:3] == ["* d.sp  title", ".include h.spice", f".include {cells}"]
    # the drawn core comes with the cells, so the deck's own level is dropped
    assert "spice/core.spice" not in text
    assert 'sim_args=["./chsel_image"]' in text
    assert os.path.realpath(work / "chsel_image") == str(root / "build" / "synth" / "chsel.vvp")
    assert f".include {root}/spice/cluster.spice" in text
    assert text.index(".param ramp_top=1.05") < text.index(".param ramp_top=1.02") < text.index(".control")


def test_segments_need_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert segments.main(["segments", "scan"]) == 1
    assert segments.main(["segments", "nothing"]) == 2


def test_power_up_rests_the_clock_and_links_the_image(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "synth").mkdir(parents=True)
    (root / "build" / "synth" / "chsel.vvp").write_text("image")
    (root / "benches" / "scan_clock.txt").write_text("0 0s\n0.5e-6 1s\n")
    deck = ('* d.sp  title\n'
            '.model chsel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/synth/chsel.vvp"]\n'
            '.model clock_file d_source(input_file="$ROOT/benches/scan_clock.txt")\n'
            'vdd vdd 0 {vdd}\n.control\ntran 1u 2u\n.endc\n.end\n')
    (root / "benches" / "d.sp").write_text(deck)
    (root / "benches" / "two.sp").write_text(deck.replace(
        "vdd vdd", '.model other d_source(input_file="$ROOT/benches/scan_clock.txt")\nvdd vdd'))
    (root / "benches" / "none.sp").write_text(deck.replace("clock_file d_source", "x").replace(
        'input_file="$ROOT/benches/scan_clock.txt"', ""))
    cells = tmp_path / "c.spice"
    cells.write_text("* cells\n")
    monkeypatch.setattr(simulate, "ROOT", str(root))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    seen = {}

    def power_up(folder, text, name, time):
        seen.update(folder=folder, text=text, name=name, time=time)
        return os.path.join(folder, "nodeset.inc")

    monkeypatch.setattr(simulate, "power_up", power_up)
    path = simulate.powered_up("d")
    work = tmp_path / "run" / "power_up"
    assert path == str(work / "nodeset.inc")
    assert seen["time"] == s.POWER_UP_TIME and seen["name"] == "d"
    assert 'input_file="./rest_clock.txt"' in seen["text"]
    assert "scan_clock" not in seen["text"]
    for method, reltol in simulate.POWER_UPS:
        place = work / f"power_up_{method}_{reltol}"
        assert os.path.realpath(place / "chsel_image") == str(root / "build" / "synth" / "chsel.vvp")
        assert (place / "rest_clock.txt").read_text().splitlines()[-1] == "0 0s"
    for name in ("two", "none"):
        with pytest.raises(m.MeasureError):
            simulate.powered_up(name)


def test_a_stopped_deck_runs_once_more_with_tighter_options(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "d.sp").write_text("* d.sp  title\nvdd vdd 0 {vdd}\n.control\ntran 1u 2u\n.endc\n.end\n")
    cells = tmp_path / "c.spice"
    cells.write_text("* cells\n")
    monkeypatch.setattr(simulate, "ROOT", str(root))
    texts = []

    def stopping(outcomes):
        def ngspice(name, work, text):
            texts.append(text)
            (tmp_path / "run" / name / "run.log").write_text("log")
            outcome = outcomes.pop(0)
            if outcome:
                raise m.MeasureError(f"{name}: ngspice failed ({outcome}); see run.log")
            return "ok"
        return ngspice

    # stopped, then through with gear at reltol 1e-5
    monkeypatch.setattr(simulate, "ngspice", stopping(["Timestep too small", None]))
    simulate.run_deck("d", str(tmp_path / "run"), "h.spice", str(cells))
    assert len(texts) == 2 and simulate.RETRY not in texts[0]
    assert texts[1].index(simulate.RETRY) < texts[1].index(".control")
    assert (tmp_path / "run" / "d" / "stopped.log").exists()
    # stopped twice: fails
    texts.clear()
    monkeypatch.setattr(simulate, "ngspice", stopping(["Timestep too small"] * 2))
    with pytest.raises(m.MeasureError):
        simulate.run_deck("d", str(tmp_path / "run"), "h.spice", str(cells))
    # any other failure is not run again
    texts.clear()
    monkeypatch.setattr(simulate, "ngspice", stopping(["exit code 1", None]))
    with pytest.raises(m.MeasureError):
        simulate.run_deck("d", str(tmp_path / "run"), "h.spice", str(cells))
    assert len(texts) == 1
