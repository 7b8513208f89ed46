# ---------------------------------------------------------------------------
# model.py  readout model from block simulations
# ---------------------------------------------------------------------------
"""python3 -m maepix.model bench
python3 -m maepix.model {steps,cells,record} PARAMETERS OUTPUT

The readout as RT(f) = A(f)·B(f)·Zf(f) with an offset and an input-referred
noise spectrum, each part fitted to its own block run at the bench's corner,
and patch-clamp records made with it."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, asdict

import numpy as np
from scipy import integrate, optimize, signal

from maepix import measure as m
from maepix import simulate

BAND           = (10.0, 10e3)      # Hz, the noise row's band
ELECTRODE      = 10e-12            # F at WE
FULL_SCALE     = 10e-9             # A
SLEW_LIMIT     = 0.1 / 100e-6      # V/s, fastest VWE command of the datasheet
FIT_LIMIT      = 300e3             # Hz, top of the response fits
FIT_TOLERANCE  = 0.05              # largest relative misfit of a response

# Pole and zero counts of each block's fit below FIT_LIMIT
PIXEL_ORDER = (3, 1)
GAIN_ORDER  = (2, 0)
TIA_ORDER   = (3, 2)


# ---------------------------------------------------------------------------
# Responses
# ---------------------------------------------------------------------------

@dataclass
class Response:
    """gain·Π(1 - s/z)/Π(1 - s/p), with z and p as s-plane roots in rad/s."""
    gain: float
    zeros: list
    poles: list

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, complex(self.gain))
        for zero in self.zeros:
            value = value * (1 - s / complex(zero))
        for pole in self.poles:
            value = value / (1 - s / complex(pole))
        return value

    def zpk(self):
        """Analog zeros, poles and gain for scipy.signal."""
        zeros = np.array([complex(z) for z in self.zeros])
        poles = np.array([complex(p) for p in self.poles])
        return zeros, poles, float((self.gain * np.prod(-poles) / np.prod(-zeros)).real)

    def dominant_hz(self):
        return float(min(abs(complex(p)) for p in self.poles) / (2 * np.pi))


def fit_response(frequency, response, poles, zeros, limit=FIT_LIMIT, iterations=30):
    """Rational fit of a sampled response below limit by Sanathanan-Koerner
    iteration, weighted to relative error."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise m.MeasureError("response and frequency differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise m.MeasureError("a response value is not finite")
    keep = frequency <= limit
    if keep.sum() < 2 * (poles + zeros + 1) or np.any(response[keep] == 0):
        raise m.MeasureError("too few response points to fit")
    f, h = frequency[keep], response[keep]

    # the fit runs in s/scale so the powers stay near one
    scale = 2 * np.pi * limit / 3
    x = 2j * np.pi * f / scale
    denominator = np.ones_like(x)
    for _ in range(iterations):
        columns = [x ** k for k in range(zeros + 1)] + [-h * x ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / (denominator * h)[:, None]
        target = np.ones_like(h) / denominator
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], x)

    pole_roots = np.roots(denominator_coefficients[::-1]) * scale
    zero_roots = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    if np.any(pole_roots.real >= 0):
        raise m.MeasureError(f"the fit has an unstable pole at {pole_roots / (2 * np.pi)} Hz")
    fitted = Response(float(numerator[0]), [complex(z) for z in zero_roots],
                      [complex(p) for p in pole_roots])
    misfit = float(np.max(np.abs(fitted(f) / h - 1)))
    if misfit > FIT_TOLERANCE:
        raise m.MeasureError(f"the response fit misses by {100 * misfit:.1f} %")
    return fitted


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

@dataclass
class Flicker:
    """white·(1 + (corner/f)^slope), a one-sided density."""
    white: float
    corner: float
    slope: float

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white * (1 + (self.corner / frequency) ** self.slope)


def fit_flicker(frequency, density):
    """White level, flicker corner and slope of a density, fitted in log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 4:
        raise m.MeasureError("a noise spectrum needs at least four points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise m.MeasureError("a noise density is not finite and positive")

    def misfit(guess):
        white, corner, slope = np.exp(guess[0]), np.exp(guess[1]), guess[2]
        return np.log(Flicker(white, corner, slope)(frequency)) - np.log(density)

    white = float(density.min())
    corner = max(float(frequency[0]) * (float(density[0]) / white - 1), float(frequency[0]) * 1e-3)
    start = [np.log(white), np.log(corner), 1.0]
    result = optimize.least_squares(misfit, start, bounds=([-np.inf, np.log(1e-3), 0.3],
                                                           [np.inf, np.log(1e9), 3.0]))
    if not result.success:
        raise m.MeasureError(f"the flicker fit failed: {result.message}")
    return Flicker(float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2]))


def integrated_noise(density, low=BAND[0], high=BAND[1]):
    """rms of a one-sided density between low and high."""
    if not 0 < low < high:
        raise m.MeasureError("the band must be positive and ordered")
    power, _ = integrate.quad(lambda u: float(density(np.exp(u))) * np.exp(u),
                              np.log(low), np.log(high), limit=200, epsrel=1e-9)
    if not np.isfinite(power) or power < 0:
        raise m.MeasureError("the noise power is not finite")
    return float(np.sqrt(power))


def noise_record(density, rate, count, rng):
    """A seeded record of count samples at rate whose one-sided density is
    density(f). The DC and Nyquist bins are left empty."""
    if count < 4 or rate <= 0:
        raise m.MeasureError("a noise record needs a rate and at least four samples")
    frequency = np.fft.rfftfreq(count, 1 / rate)
    scale = np.zeros(len(frequency))
    scale[1:] = np.sqrt(count * rate * np.asarray(density(frequency[1:]), dtype=float) / 4)
    if count % 2 == 0:
        scale[-1] = 0
    spectrum = scale * (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
    return np.fft.irfft(spectrum, count)


# ---------------------------------------------------------------------------
# Readout model
# ---------------------------------------------------------------------------

@dataclass
class Model:
    pixel: Response          # A: A out of o1 per A into WE
    gain: Response           # B: A out of o2 per A into o1
    tia: Response            # Zf: V at out per A into the mux
    pixel_noise: Flicker     # A²/Hz at WE, the pixel's current sources
    ota_noise: Flicker       # V²/Hz, the OTA's voltage noise at WE
    we_capacitance: float    # F, WE's own capacitance beside the electrode
    gain_noise: Flicker      # A²/Hz at the gain stage's input
    tia_noise: Flicker       # A²/Hz at the mux input
    pixel_offset: float      # A out of o1 at zero input
    gain_offset: float       # A out of o2 at zero input
    tia_offset: float        # V, out - VMID at zero input
    vmid: float              # V

    def transimpedance(self, frequency):
        return self.pixel(frequency) * self.gain(frequency) * self.tia(frequency)

    @property
    def rt(self):
        return self.pixel.gain * self.gain.gain * self.tia.gain

    @property
    def rf(self):
        return abs(self.tia.gain)

    @property
    def cf(self):
        return 1 / (2 * np.pi * self.rf * self.tia.dominant_hz())

    def input_noise(self, frequency, electrode=ELECTRODE):
        """Input-referred density in A²/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        pixel = np.abs(self.pixel(frequency)) ** 2
        gain = np.abs(self.gain(frequency)) ** 2
        return (self.pixel_noise(frequency)
                + self.ota_noise(frequency) * (omega * (electrode + self.we_capacitance)) ** 2
                + self.gain_noise(frequency) / pixel
                + self.tia_noise(frequency) / (pixel * gain))

    def offset_current(self):
        """Input-referred offset in A."""
        return (self.pixel_offset / self.pixel.gain
                + self.gain_offset / (self.pixel.gain * self.gain.gain)
                + self.tia_offset / self.rt)

    def bandwidth(self):
        """-3 dB frequency of |RT(f)| in Hz."""
        level = abs(self.rt) / np.sqrt(2)

        def excess(u):
            return float(np.abs(self.transimpedance(np.exp(u)))) - level
        if excess(np.log(1.0)) <= 0 or excess(np.log(1e8)) >= 0:
            raise m.MeasureError("the transimpedance has no -3 dB point between 1 Hz and 100 MHz")
        return float(np.exp(optimize.brentq(excess, np.log(1.0), np.log(1e8), xtol=1e-9)))

    def discrete(self, rate):
        """RT(s) as second-order sections at rate, by the bilinear map."""
        zeros, poles, gain = [], [], 1.0
        for block in (self.pixel, self.gain, self.tia):
            z, p, k = block.zpk()
            zeros.extend(z)
            poles.extend(p)
            gain *= k
        digital = signal.bilinear_zpk(np.array(zeros), np.array(poles), gain, rate)
        return signal.zpk2sos(*digital)

    def output(self, current, rate, rng=None):
        """out for an input current record (A into WE) at rate, with the
        model's offset and, given rng, its seeded noise."""
        current = np.asarray(current, dtype=float)
        total = current + self.offset_current()
        if rng is not None:
            total = total + noise_record(self.input_noise, rate, len(current), rng)
        sections = self.discrete(rate)
        start = signal.sosfilt_zi(sections) * total[0]
        filtered, _ = signal.sosfilt(sections, total, zi=start)
        return self.vmid + filtered

    # parameter file

    def to_json(self):
        def plain(value):
            if isinstance(value, complex):
                return [value.real, value.imag]
            if isinstance(value, list):
                return [plain(item) for item in value]
            if isinstance(value, dict):
                return {key: plain(item) for key, item in value.items()}
            return value
        return json.dumps(plain(asdict(self)), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            parts = {}
            for name in ("pixel", "gain", "tia"):
                block = data[name]
                parts[name] = Response(float(block["gain"]),
                                       [complex(*z) for z in block["zeros"]],
                                       [complex(*p) for p in block["poles"]])
            for name in ("pixel_noise", "ota_noise", "gain_noise", "tia_noise"):
                law = data[name]
                parts[name] = Flicker(float(law["white"]), float(law["corner"]), float(law["slope"]))
            for name in ("we_capacitance", "pixel_offset", "gain_offset", "tia_offset", "vmid"):
                parts[name] = float(data[name])
        except (ValueError, KeyError, TypeError) as error:
            raise m.MeasureError(f"model parameters: {error!r}") from error
        model = cls(**parts)
        numbers = [model.rt, model.vmid, model.we_capacitance, model.offset_current()]
        numbers += [law.white for law in (model.pixel_noise, model.ota_noise,
                                          model.gain_noise, model.tia_noise)]
        if not all(np.isfinite(numbers)) or model.rt == 0 or any(
                law.white <= 0 for law in (model.pixel_noise, model.ota_noise,
                                           model.gain_noise, model.tia_noise)):
            raise m.MeasureError("model parameters: a value is zero or not finite")
        return model


def load(path):
    try:
        with open(path) as handle:
            return Model.from_json(handle.read())
    except OSError as error:
        raise m.MeasureError(f"{path}: {error}") from error


# ---------------------------------------------------------------------------
# Parameters from the block runs
# ---------------------------------------------------------------------------

BLOCKS_DECK = "model_blocks"
# Added capacitance at WE of the pixels whose noise is run, by file name. The
# largest is the electrode's own 10 pF, because a larger one is not settled
# at the end of the power-up at slow_cold.
PIXEL_LOADS = {"pixel_0p": 0.0, "pixel_5p": 5e-12, "pixel_10p": 10e-12}
# Below this frequency the pixel's cross term is set by WE's capacitance
# alone. Higher up the pixel pole moves with the WE load, so the split into
# current and voltage noise there is only an equivalent one.
CAPACITANCE_LIMIT = 1e3
# The three pixels are separate instances of the extracted layout and differ
# by about 1e-6 of their density at 10 Hz. The OTA term is read only where it
# is this share of the density at 10 pF, and its flicker law serves below.
RESOLUTION = 3e-4


def split_pixel_noise(frequency, loads, densities):
    """Current noise density, OTA voltage noise law and WE capacitance of the
    pixel from its input-referred densities (A²/Hz) with three capacitances
    added at WE.

    Each density is quadratic in the added capacitance C, S = a + b·C + c·C²,
    with c = en²·ω². The current noise is S at the electrode's 10 pF less the
    OTA term there, so the model meets the pixel run at 10 pF."""
    frequency = np.asarray(frequency, dtype=float)
    loads = np.asarray(loads, dtype=float)
    densities = np.array([np.asarray(d, dtype=float) for d in densities])
    if loads.shape != (3,) or len(set(loads)) != 3 or densities.shape != (3, len(frequency)):
        raise m.MeasureError("the pixel split needs three distinct loads, each with its spectrum")

    # quadratic through the three loads, in pF to keep the system well scaled
    system = np.vander(loads * 1e12, 3, increasing=True)
    constant, slope, curvature = np.linalg.solve(system, densities)
    slope, curvature = slope * 1e12, curvature * 1e24
    at_electrode = constant + slope * ELECTRODE + curvature * ELECTRODE ** 2
    share = curvature * ELECTRODE ** 2 / at_electrode
    if np.any(share < -RESOLUTION):
        raise m.MeasureError("the pixel noise falls as the WE load grows")
    resolved = share > RESOLUTION
    if resolved.sum() < 8:
        raise m.MeasureError("the OTA noise is resolved at fewer than eight frequencies")
    omega = 2 * np.pi * frequency
    ota = fit_flicker(frequency[resolved], curvature[resolved] / omega[resolved] ** 2)

    low = resolved & (frequency <= CAPACITANCE_LIMIT)
    if low.sum() < 3:
        raise m.MeasureError(f"the OTA noise is resolved at fewer than three points below "
                             f"{CAPACITANCE_LIMIT:g} Hz")
    capacitance = float(np.median(slope[low] / (2 * curvature[low])))
    if not 0 <= capacitance < ELECTRODE:
        raise m.MeasureError(f"WE's own capacitance reads {capacitance * 1e12:.3g} pF")
    current = at_electrode - ota(frequency) * (omega * (ELECTRODE + capacitance)) ** 2
    if np.any(current <= 0):
        raise m.MeasureError("the pixel current noise is not positive")
    return current, ota, capacitance


def blocks_model(folder, log):
    """The model from the block deck's files in folder and its log."""
    def echoed(name):
        return simulate.echoed_value(log, name, BLOCKS_DECK)

    responses = m.read_wrdata(os.path.join(folder, "model_blocks_ac.dat"),
                              ["a_re", "a_im", "b_re", "b_im", "z_re", "z_im"])
    frequency = responses["scale"]
    pixel = fit_response(frequency, responses["a_re"] + 1j * responses["a_im"], *PIXEL_ORDER)
    gain = fit_response(frequency, responses["b_re"] + 1j * responses["b_im"], *GAIN_ORDER)
    tia = fit_response(frequency, responses["z_re"] + 1j * responses["z_im"], *TIA_ORDER)

    spectra = {}
    for name in (*PIXEL_LOADS, "gain", "tia"):
        columns = m.read_wrdata(os.path.join(folder, f"noise_{name}.dat"), ["density"])
        spectra[name] = (columns["scale"], columns["density"] ** 2)
    noise_frequency = spectra["pixel_10p"][0]
    for name, (scale, _) in spectra.items():
        if scale.shape != noise_frequency.shape or not np.allclose(scale, noise_frequency):
            raise m.MeasureError(f"noise_{name}.dat is not on the pixel's frequencies")

    # noise runs are referred to each block's own input
    current, ota, capacitance = split_pixel_noise(
        noise_frequency, list(PIXEL_LOADS.values()), [spectra[name][1] for name in PIXEL_LOADS])
    band = (noise_frequency >= BAND[0]) & (noise_frequency <= BAND[1])
    return Model(pixel=pixel, gain=gain, tia=tia,
                 pixel_noise=fit_flicker(noise_frequency[band], current[band]),
                 ota_noise=ota,
                 we_capacitance=capacitance,
                 gain_noise=fit_flicker(noise_frequency[band], spectra["gain"][1][band]),
                 tia_noise=fit_flicker(noise_frequency[band], spectra["tia"][1][band]),
                 pixel_offset=echoed("pixel_dc_na") * 1e-9,
                 gain_offset=echoed("gain_dc_na") * 1e-9,
                 tia_offset=echoed("tia_dc_mv") * 1e-3,
                 vmid=echoed("vmid_v"))


# ---------------------------------------------------------------------------
# Cell model and command steps
# ---------------------------------------------------------------------------

PIPETTE  = 14.4e6
SEAL     = 1.4e9
MEMBRANE = 139.4e6
# 20 pF is a HEK293-sized cell (about 2,000 um2 at 1 uF/cm2), the usual
# host of expressed ion channels in whole-cell work.
MEMBRANE_CAPACITANCE = 20e-12

RATE       = 200e3      # Hz, record sample rate
RAMP_RATE  = 100.0      # V/s, a tenth of the slew limit
HOLD       = 10e-3      # s at each level
WINDOW     = 5e-3       # s, settled end of each hold
GUARD      = 0.1e-3     # s between a window and the next ramp
STEP       = 0.1        # V, the bench's step, largest for the seal's 71 pA
CYCLES     = 80         # step pairs averaged


@dataclass
class Cell:
    """Pipette in series with either the seal (before break-in) or the
    membrane and its capacitance (whole cell), to the grounded bath."""
    pipette: float
    seal: float = None
    membrane: float = None
    capacitance: float = 0.0

    def current(self, volts, rate):
        """Current from WE into the cell for a WE record at rate."""
        volts = np.asarray(volts, dtype=float)
        if self.seal is not None:
            return volts / (self.pipette + self.seal)
        if self.membrane is None or self.capacitance <= 0:
            raise m.MeasureError("a whole cell needs a membrane and its capacitance")
        # Y(s) = (1 + s·Rm·Cm) / (Rp + Rm + s·Rp·Rm·Cm)
        tau = self.membrane * self.capacitance
        numerator, denominator = signal.bilinear([tau, 1.0],
                                                 [self.pipette * tau, self.pipette + self.membrane],
                                                 rate)
        start = signal.lfilter_zi(numerator, denominator) * volts[0]
        return signal.lfilter(numerator, denominator, volts, zi=start)[0]

    def resistance(self, measured):
        """The seal or membrane from the resistance dV/dI, given the pipette."""
        return measured - self.pipette


def command(step, cycles, rate=RATE, ramp_rate=RAMP_RATE):
    """Command (V above the holding level) of cycles step pairs, and the
    sample windows of each settled level: lows[k] before pair k (and one
    after the last), highs[k] inside it."""
    if not 0 < ramp_rate <= SLEW_LIMIT:
        raise m.MeasureError(f"a ramp of {ramp_rate:g} V/s breaks the slew limit of {SLEW_LIMIT:g} V/s")
    if step == 0 or cycles < 1:
        raise m.MeasureError("a command needs a step and at least one cycle")
    hold = int(round(HOLD * rate))
    ramp = max(1, int(round(abs(step) / ramp_rate * rate)))
    window = int(round(WINDOW * rate))
    guard = int(round(GUARD * rate))
    up = np.linspace(0, step, ramp + 1)[1:]
    pieces, lows, highs, position = [np.zeros(hold)], [], [], hold
    lows.append(slice(position - window - guard, position - guard))
    for _ in range(cycles):
        pieces += [up, np.full(hold, float(step)), up[::-1] - step / ramp, np.zeros(hold)]
        position += ramp + hold
        highs.append(slice(position - window - guard, position - guard))
        position += ramp + hold
        lows.append(slice(position - window - guard, position - guard))
    volts = np.concatenate(pieces)
    return volts, lows, highs


def recovered_resistance(out, lows, highs, step, transimpedance):
    """dV/dI from the settled windows: each high level less the mean of the
    lows on either side (offset and drift removed), averaged over the pairs
    and turned into current by the DC transimpedance."""
    out = np.asarray(out, dtype=float)
    if len(lows) != len(highs) + 1 or not highs:
        raise m.MeasureError("each high window needs a low window on either side")
    steps = [float(np.mean(out[high])) - 0.5 * (float(np.mean(out[before])) + float(np.mean(out[after])))
             for before, high, after in zip(lows, highs, lows[1:])]
    # out moves by RT·Iin with RT < 0, and the cell draws its current out of WE
    cell_current = -float(np.mean(steps)) / transimpedance
    if not np.isfinite(cell_current) or cell_current * step <= 0:
        raise m.MeasureError(f"the step of {step:g} V drew {cell_current:g} A")
    return step / cell_current


def experiment(model, cell, step, cycles=CYCLES, seed=None, rate=RATE):
    """The cell's seal or membrane as recovered through the model, noiseless
    without a seed."""
    volts, lows, highs = command(step, cycles, rate)
    # WE follows the command: the pixel loop settles in microseconds
    electrode = ELECTRODE * np.diff(volts, prepend=volts[0]) * rate
    current = -(cell.current(volts, rate) + electrode)
    peak = float(np.max(np.abs(current)))
    if peak > FULL_SCALE:
        raise m.MeasureError(f"the command drives {peak * 1e9:.2f} nA, past full scale")
    rng = None if seed is None else np.random.default_rng(seed)
    out = model.output(current, rate, rng)
    return cell.resistance(recovered_resistance(out, lows, highs, step, model.rt))


def error_percent(found, true):
    return 100.0 * abs(found - true) / true


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def write_csv(path, header, columns):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")


def bench():
    folder, _, _ = simulate.environment()
    blocks_folder = os.path.join(folder, "blocks")
    chain_folder = os.path.join(folder, "chain")
    with ThreadPoolExecutor(2) as pool:
        blocks_run = pool.submit(simulate.settled_run, BLOCKS_DECK, blocks_folder)
        chain_run = pool.submit(simulate.settled_run, "chain", chain_folder)
    blocks_log, chain_log = blocks_run.result(), chain_run.result()

    model = blocks_model(blocks_folder, blocks_log)
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        handle.write(model.to_json() + "\n")

    # chain reference
    spice_noise = simulate.echoed_value(chain_log, "noise_parms", "chain") * 1e-12
    spice_rt = simulate.echoed_value(chain_log, "rt_mohm", "chain") * 1e6
    spice_bw = simulate.echoed_value(chain_log, "bw_khz", "chain") * 1e3
    chain_ac = m.read_wrdata(os.path.join(chain_folder, "chain_ac.dat"), ["rt"])
    chain_noise = m.read_wrdata(os.path.join(chain_folder, "chain_noise.dat"), ["density"])
    write_csv(os.path.join(folder, "model_ac.csv"), "frequency_hz,model_ohm,spice_ohm",
              [chain_ac["scale"], np.abs(model.transimpedance(chain_ac["scale"])), chain_ac["rt"]])
    write_csv(os.path.join(folder, "model_noise.csv"), "frequency_hz,model_a_rthz,spice_a_rthz",
              [chain_noise["scale"], np.sqrt(model.input_noise(chain_noise["scale"])),
               chain_noise["density"]])

    model_noise = integrated_noise(model.input_noise)
    seal_cell = Cell(PIPETTE, seal=SEAL)
    whole_cell = Cell(PIPETTE, membrane=MEMBRANE, capacitance=MEMBRANE_CAPACITANCE)
    seal = experiment(model, seal_cell, STEP, seed=1)
    membrane = experiment(model, whole_cell, STEP, seed=2)

    figures = [
        ("model_noise_parms", model_noise * 1e12),
        ("spice_noise_parms", spice_noise * 1e12),
        ("noise_error_pct", error_percent(model_noise, spice_noise)),
        ("model_rt_mohm", abs(model.rt) / 1e6),
        ("spice_rt_mohm", spice_rt / 1e6),
        ("model_bw_khz", model.bandwidth() / 1e3),
        ("spice_bw_khz", spice_bw / 1e3),
        ("model_offset_na", model.offset_current() * 1e9),
        ("model_a", abs(model.pixel.gain)),
        ("model_b", abs(model.gain.gain)),
        ("model_rf_kohm", model.rf / 1e3),
        ("model_cf_pf", model.cf * 1e12),
        ("model_pixel_pole_khz", model.pixel.dominant_hz() / 1e3),
        ("model_cwe_pf", model.we_capacitance * 1e12),
        ("model_pixel_white_fa", np.sqrt(model.pixel_noise.white) * 1e15),
        ("model_pixel_corner_hz", model.pixel_noise.corner),
        ("model_en_white_nv", np.sqrt(model.ota_noise.white) * 1e9),
        ("model_en_corner_hz", model.ota_noise.corner),
        ("step_mv", STEP * 1e3),
        ("model_gigaseal_gohm", seal / 1e9),
        ("gigaseal_error_pct", error_percent(seal, SEAL)),
        ("model_membrane_mohm", membrane / 1e6),
        ("membrane_error_pct", error_percent(membrane, MEMBRANE)),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise m.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Long records
# ---------------------------------------------------------------------------

LIMIT_PCT = 5.0
LONG_CYCLES = CYCLES


def report(lines, path):
    """Print the lines and write them to path. True when none missed."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return not any(" missed" in line for line in lines)


def verdict(error):
    return "met" if error <= LIMIT_PCT else "missed"


def cell_line(model, name, cell, true, step, seed, cycles=LONG_CYCLES):
    try:
        found = experiment(model, cell, step, cycles, seed)
    except m.MeasureError as error:
        return f"{name:<34} {step * 1e3:5.0f} mV  failed: {error}  missed"
    error = error_percent(found, true)
    return (f"{name:<34} {step * 1e3:5.0f} mV  {found / 1e6:12.4f} Mohm  "
            f"{error:7.3f} %  {verdict(error)}")


def steps_record(model):
    """Both cells of the specification at every step from 20 to 100 mV."""
    lines = [f"# every command step, {LONG_CYCLES} step pairs each, limit {LIMIT_PCT:g} %"]
    for index, millivolts in enumerate(range(20, 101, 10)):
        step = millivolts * 1e-3
        lines.append(cell_line(model, "seal 1.4 Gohm", Cell(PIPETTE, seal=SEAL), SEAL, step, 100 + index))
        lines.append(cell_line(model, "membrane 139.4 Mohm, 20 pF",
                               Cell(PIPETTE, membrane=MEMBRANE, capacitance=MEMBRANE_CAPACITANCE),
                               MEMBRANE, step, 200 + index))
    return lines


OTHER_CELLS = [
    ("seal 10 Gohm", Cell(PIPETTE, seal=10e9), 10e9, LONG_CYCLES),
    ("seal 10 Gohm, 10 times the pairs", Cell(PIPETTE, seal=10e9), 10e9, 10 * LONG_CYCLES),
    ("seal 500 Mohm", Cell(PIPETTE, seal=500e6), 500e6, LONG_CYCLES),
    ("membrane 500 Mohm, 20 pF", Cell(PIPETTE, membrane=500e6, capacitance=20e-12), 500e6, LONG_CYCLES),
    ("membrane 1 Gohm, 10 pF", Cell(PIPETTE, membrane=1e9, capacitance=10e-12), 1e9, LONG_CYCLES),
    ("membrane 139.4 Mohm, 50 pF", Cell(PIPETTE, membrane=MEMBRANE, capacitance=50e-12), MEMBRANE,
     LONG_CYCLES),
    ("membrane 50 Mohm, 5 Mohm pipette", Cell(5e6, membrane=50e6, capacitance=20e-12), 50e6, LONG_CYCLES),
]


def cells_record(model):
    """Other cells at 20, 50 and 100 mV steps."""
    lines = [f"# other cells, {LONG_CYCLES} step pairs each unless named, limit {LIMIT_PCT:g} %"]
    for index, (name, cell, true, cycles) in enumerate(OTHER_CELLS):
        for offset, millivolts in enumerate((20, 50, 100)):
            lines.append(cell_line(model, name, cell, true, millivolts * 1e-3,
                                   300 + 10 * index + offset, cycles))
    return lines


RECORD_SECONDS = 20.0
RECORD_SEGMENT = 2 ** 18


def long_noise_record(model):
    """A 20 s seeded output record at zero input, referred back to the
    input, against the model's own spectrum."""
    count = int(RECORD_SECONDS * RATE)
    out = model.output(np.zeros(count), RATE, np.random.default_rng(7))
    frequency, power = signal.welch(out - out.mean(), RATE, nperseg=RECORD_SEGMENT)
    referred = power / np.abs(model.transimpedance(frequency)) ** 2
    keep = (frequency >= BAND[0]) & (frequency <= BAND[1])
    measured = float(np.sqrt(integrate.trapezoid(referred[keep], frequency[keep])))
    expected = integrated_noise(model.input_noise)
    error = error_percent(measured, expected)
    lines = [f"# {RECORD_SECONDS:g} s record at {RATE / 1e3:g} kHz, seed 7, Welch segments of {RECORD_SEGMENT}",
             f"output noise, whole record     {np.std(out) * 1e3:10.4f} mVrms",
             f"input noise 10 Hz to 10 kHz    {measured * 1e12:10.4f} pArms from the record",
             f"model integral                 {expected * 1e12:10.4f} pArms  {error:7.3f} %  {verdict(error)}"]
    for decade in (1.0, 10.0, 100.0, 1e3, 1e4):
        index = int(np.argmin(np.abs(frequency - decade)))
        lines.append(f"density at {frequency[index]:10.3f} Hz   {np.sqrt(referred[index]) * 1e15:10.2f} fA/rtHz "
                     f"(model {np.sqrt(model.input_noise(frequency[index])) * 1e15:10.2f})")
    return lines


RECORDS = {"steps": steps_record, "cells": cells_record, "record": long_noise_record}


def main(argv):
    try:
        if argv[1:] == ["bench"]:
            bench()
            return 0
        if len(argv) == 4 and argv[1] in RECORDS:
            return 0 if report(RECORDS[argv[1]](load(argv[2])), argv[3]) else 1
    except m.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"usage: python3 -m maepix.model bench\n"
          f"       python3 -m maepix.model {{{','.join(RECORDS)}}} PARAMETERS OUTPUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
