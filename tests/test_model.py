# ---------------------------------------------------------------------------
# test_model.py  known answers for the readout model
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from maepix import measure as m
from maepix import model as mo


def single_pole(gain, pole_hz):
    return mo.Response(gain, [], [complex(-2 * np.pi * pole_hz)])


def flat(white):
    return mo.Flicker(white, 1e-3, 1.0)


def known_model(rt_pixel=-10.0, white=(80e-15) ** 2):
    """A readout with one pole a block, A = -10, B = -10, Rf = 680 kohm."""
    return mo.Model(pixel=single_pole(rt_pixel, 40e3), gain=single_pole(-10.0, 300e3),
                    tia=single_pole(-680e3, 25e3),
                    pixel_noise=mo.Flicker(white, 300.0, 1.0), ota_noise=flat((55e-9) ** 2),
                    we_capacitance=0.2e-12, gain_noise=flat((0.2e-12) ** 2),
                    tia_noise=flat((0.3e-12) ** 2),
                    pixel_offset=1e-9, gain_offset=2e-9, tia_offset=-1e-3, vmid=1.65)


# ---------------------------------------------------------------------------
# Noise integral and record
# ---------------------------------------------------------------------------

def test_white_noise_integral():
    assert mo.integrated_noise(lambda f: np.full(np.shape(f), 1e-26)) == \
        pytest.approx(np.sqrt(1e-26 * (10e3 - 10)), rel=1e-9)


def test_flicker_noise_integral():
    law = mo.Flicker(1e-26, 500.0, 1.0)
    expected = np.sqrt(1e-26 * ((10e3 - 10) + 500 * np.log(1000)))
    assert mo.integrated_noise(law) == pytest.approx(expected, rel=1e-9)


def test_flicker_fit_recovers_its_law():
    frequency = np.logspace(1, 4, 61)
    fitted = mo.fit_flicker(frequency, mo.Flicker(4e-27, 700.0, 1.1)(frequency))
    assert fitted.white == pytest.approx(4e-27, rel=1e-6)
    assert fitted.corner == pytest.approx(700.0, rel=1e-6)
    assert fitted.slope == pytest.approx(1.1, rel=1e-6)


@pytest.mark.parametrize("density", [np.zeros(10), np.full(10, np.nan), np.ones(3)])
def test_flicker_fit_garbled_fails(density):
    with pytest.raises(m.MeasureError):
        mo.fit_flicker(np.logspace(1, 4, len(density)), density)


def test_noise_record_has_its_spectrum():
    law = mo.Flicker(1e-26, 100.0, 1.0)
    record = mo.noise_record(law, 100e3, 2 ** 18, np.random.default_rng(3))
    expected = np.sqrt(1e-26 * ((50e3 - 100e3 / 2 ** 18) + 100 * np.log(50e3 / (100e3 / 2 ** 18))))
    assert np.std(record) == pytest.approx(expected, rel=0.02)
    again = mo.noise_record(law, 100e3, 2 ** 18, np.random.default_rng(3))
    assert np.array_equal(record, again)


def test_pixel_split_gives_its_parts():
    frequency = np.logspace(1, 4, 31)
    omega = 2 * np.pi * frequency
    current = 7e-27 * (1 + 300 / frequency)
    voltage = 3e-15 * (1 + 7000 / frequency)
    loads = (0, 5e-12, 10e-12)
    densities = [current + voltage * (omega * (0.25e-12 + c)) ** 2 for c in loads]
    found_current, ota, capacitance = mo.split_pixel_noise(frequency, loads, densities)
    assert capacitance == pytest.approx(0.25e-12, rel=1e-4)
    assert ota(frequency) == pytest.approx(voltage, rel=1e-4)
    assert found_current == pytest.approx(current, rel=1e-4)


def test_pixel_split_in_swapped_order_fails():
    frequency = np.logspace(1, 4, 31)
    omega = 2 * np.pi * frequency
    densities = [1e-26 + 1e-15 * (omega * (0.25e-12 + c)) ** 2 for c in (0, 5e-12, 10e-12)]
    with pytest.raises(m.MeasureError):
        mo.split_pixel_noise(frequency, (0, 5e-12, 10e-12), densities[::-1])


def test_pixel_split_with_a_missing_spectrum_fails():
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(m.MeasureError):
        mo.split_pixel_noise(frequency, (0, 5e-12, 10e-12), [np.ones(31), np.ones(31)])


def test_model_noise_adds_its_terms():
    model = known_model()
    frequency = np.array([1e3])
    omega = 2 * np.pi * 1e3
    pixel = abs(model.pixel(frequency)[0]) ** 2
    gain = abs(model.gain(frequency)[0]) ** 2
    expected = ((80e-15) ** 2 * 1.3 + (55e-9) ** 2 * (1 + 1e-6) * (omega * 10.2e-12) ** 2
                + (0.2e-12) ** 2 * (1 + 1e-6) / pixel + (0.3e-12) ** 2 * (1 + 1e-6) / (pixel * gain))
    assert model.input_noise(frequency)[0] == pytest.approx(expected, rel=1e-9)


# ---------------------------------------------------------------------------
# Transfer function
# ---------------------------------------------------------------------------

def test_transimpedance_at_dc_and_at_a_pole():
    model = mo.Model(**{**known_model().__dict__, "gain": mo.Response(-10.0, [], []),
                        "tia": mo.Response(-680e3, [], [])})
    assert model.rt == pytest.approx(-68e6)
    assert model.transimpedance(np.array([0.0]))[0] == pytest.approx(-68e6)
    at_pole = model.transimpedance(np.array([40e3]))[0]
    assert abs(at_pole) == pytest.approx(68e6 / np.sqrt(2), rel=1e-9)
    assert np.angle(at_pole) == pytest.approx(-np.pi / 4 + np.pi, rel=1e-9)
    assert model.bandwidth() == pytest.approx(40e3, rel=1e-6)


def test_response_fit_recovers_poles_and_zero():
    truth = mo.Response(-10.0, [complex(2 * np.pi * 900e3)],
                        [complex(-2 * np.pi * 36e3), complex(-2 * np.pi * 210e3),
                         complex(-2 * np.pi * 1.5e6)])
    frequency = np.logspace(1, 6, 101)
    fitted = mo.fit_response(frequency, truth(frequency), 3, 1)
    assert fitted.gain == pytest.approx(-10.0, rel=1e-6)
    assert sorted(abs(p) / (2 * np.pi) for p in fitted.poles)[:2] == pytest.approx([36e3, 210e3], rel=1e-3)
    assert fitted.zeros[0].real > 0


def test_response_fit_of_noise_fails():
    frequency = np.logspace(1, 6, 101)
    garbled = np.random.default_rng(1).standard_normal(101) + 1j
    with pytest.raises(m.MeasureError):
        mo.fit_response(frequency, garbled, 3, 1)


def test_offset_refers_each_block_to_the_input():
    model = known_model()
    expected = 1e-9 / -10 + 2e-9 / 100 + -1e-3 / (-68e6)
    assert model.offset_current() == pytest.approx(expected, rel=1e-9)
    out = model.output(np.zeros(2000), 200e3)
    assert out[-1] == pytest.approx(1.65 - 68e6 * expected, rel=1e-6)


def test_output_falls_for_current_into_we():
    model = known_model()
    out = model.output(np.full(4000, 1e-9), 200e3)
    assert out[-1] - model.output(np.zeros(4000), 200e3)[-1] == pytest.approx(-0.068, rel=1e-6)


# ---------------------------------------------------------------------------
# Cell recoveries
# ---------------------------------------------------------------------------

SEAL_CELL = mo.Cell(mo.PIPETTE, seal=mo.SEAL)
WHOLE_CELL = mo.Cell(mo.PIPETTE, membrane=mo.MEMBRANE, capacitance=mo.MEMBRANE_CAPACITANCE)


@pytest.mark.parametrize("cell, true", [(SEAL_CELL, mo.SEAL), (WHOLE_CELL, mo.MEMBRANE)])
def test_noiseless_recovery(cell, true):
    assert mo.experiment(known_model(), cell, 0.1, cycles=4) == pytest.approx(true, rel=0.002)


@pytest.mark.parametrize("cell, true", [(SEAL_CELL, mo.SEAL), (WHOLE_CELL, mo.MEMBRANE)])
def test_noisy_recovery(cell, true):
    found = mo.experiment(known_model(), cell, 0.1, cycles=20, seed=5)
    assert found == pytest.approx(true, rel=0.05)
    assert found != pytest.approx(true, rel=1e-6)


def test_recovery_tells_cells_apart():
    model = known_model()
    other = mo.experiment(model, mo.Cell(mo.PIPETTE, seal=2 * mo.SEAL), 0.05, cycles=4)
    assert other == pytest.approx(2 * mo.SEAL, rel=0.002)


def test_recovery_of_a_negative_step():
    assert mo.experiment(known_model(), WHOLE_CELL, -0.05, cycles=4) == pytest.approx(mo.MEMBRANE, rel=0.002)


def test_recovered_resistance_with_swapped_sign_fails():
    volts, lows, highs = mo.command(0.1, 2)
    out = 1.65 + 68e6 * volts / 1e9
    assert mo.recovered_resistance(out, lows, highs, 0.1, -68e6) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(m.MeasureError):
        mo.recovered_resistance(out, lows, highs, 0.1, 68e6)


def test_command_past_the_slew_limit_fails():
    with pytest.raises(m.MeasureError):
        mo.command(0.1, 2, ramp_rate=2 * mo.SLEW_LIMIT)


def test_step_past_full_scale_fails():
    with pytest.raises(m.MeasureError):
        mo.experiment(known_model(), mo.Cell(1e6, seal=1e6), 0.1, cycles=2)


# ---------------------------------------------------------------------------
# Parameter file and block outputs
# ---------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    model = known_model()
    path = tmp_path / "model_parameters.json"
    path.write_text(model.to_json())
    again = mo.load(str(path))
    assert again.rt == pytest.approx(model.rt)
    assert again.input_noise(np.array([100.0])) == pytest.approx(model.input_noise(np.array([100.0])))


@pytest.mark.parametrize("edit", [lambda text: text.replace('"vmid"', '"vmi"'),
                                  lambda text: text.replace('"white": 6.4e-27', '"white": "x"'),
                                  lambda text: text.replace('"white": 6.4e-27', '"white": 0'),
                                  lambda text: text[:len(text) // 2]])
def test_garbled_parameters_fail(tmp_path, edit):
    path = tmp_path / "model_parameters.json"
    text = known_model().to_json()
    assert '"white": 6.4e-27' in text
    path.write_text(edit(text))
    with pytest.raises(m.MeasureError):
        mo.load(str(path))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        mo.load(str(tmp_path / "none.json"))


LOG = "pixel_dc_na = 0.0001\ngain_dc_na = 0.2\ntia_dc_mv = -0.17\nvmid_v = 1.65\n"


def write_blocks(folder, skip=None):
    frequency = np.logspace(1, 6, 101)
    hertz = 2 * np.pi
    responses = [mo.Response(-10.0, [hertz * 900e3], [-hertz * 36e3, -hertz * 210e3, -hertz * 1.5e6]),
                 mo.Response(-10.0, [], [-hertz * 280e3, -hertz * 6e6]),
                 mo.Response(-680e3, [-hertz * 730e3, hertz * 420e3],
                             [-hertz * 25e3, hertz * (-145e3 + 159e3j), hertz * (-145e3 - 159e3j)])]
    columns = []
    for response in responses:
        value = response(frequency)
        columns += [frequency, value.real, frequency, value.imag]
    if skip != "ac":
        np.savetxt(folder / "model_blocks_ac.dat", np.array(columns).T)
    noise_frequency = np.logspace(1, 4, 61)
    omega = 2 * np.pi * noise_frequency
    pixel = [7e-27 * (1 + 300 / noise_frequency) + 3e-15 * (1 + 7000 / noise_frequency)
             * (omega * (0.2e-12 + c)) ** 2 for c in (0, 5e-12, 10e-12)]
    spectra = {"pixel_0p": pixel[0], "pixel_5p": pixel[1], "pixel_10p": pixel[2],
               "gain": 4e-26 * (1 + 500 / noise_frequency), "tia": 1e-25 * (1 + 600 / noise_frequency)}
    for name, density in spectra.items():
        if name != skip:
            np.savetxt(folder / f"noise_{name}.dat", np.array([noise_frequency, np.sqrt(density)]).T)


def test_blocks_give_the_model(tmp_path):
    write_blocks(tmp_path)
    model = mo.blocks_model(str(tmp_path), LOG)
    assert model.rt == pytest.approx(-68e6, rel=1e-4)
    assert model.we_capacitance == pytest.approx(0.2e-12, rel=1e-3)
    assert model.rf == pytest.approx(680e3, rel=1e-4)
    assert model.cf == pytest.approx(1 / (2 * np.pi * 680e3 * 25e3), rel=1e-3)
    assert model.offset_current() == pytest.approx(0.0001e-9 / -10 + 0.2e-9 / 100 + 0.17e-3 / 68e6, rel=1e-3)


@pytest.mark.parametrize("skip", ["ac", "pixel_5p", "tia"])
def test_missing_block_output_fails(tmp_path, skip):
    write_blocks(tmp_path, skip)
    with pytest.raises(m.MeasureError):
        mo.blocks_model(str(tmp_path), LOG)


@pytest.mark.parametrize("log", [LOG.replace("vmid_v = 1.65\n", ""), LOG.replace("0.2", "nan"),
                                 LOG + "gain_dc_na = 0.3\n"])
def test_garbled_block_log_fails(tmp_path, log):
    write_blocks(tmp_path)
    with pytest.raises(m.MeasureError):
        mo.blocks_model(str(tmp_path), log)


def test_garbled_block_spectrum_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "noise_gain.dat").write_text("10 1e-13\n20 x\n")
    with pytest.raises(m.MeasureError):
        mo.blocks_model(str(tmp_path), LOG)
