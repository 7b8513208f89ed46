# ---------------------------------------------------------------------------
# plots.py  datasheet plots from one sign-off run
# ---------------------------------------------------------------------------
"""python3 -m maepix.plots RUN LABEL [--out FOLDER] [--only NAME,...] [--gds GDS]

RUN is the output folder of a sign-off run (build/signoff/maepix for
`signoff run signoff/maepix.toml`, or the --out folder of `signoff sim`),
where each bench ran in spec/BENCH/CORNER. LABEL names the run in every
figure's footer. Any missing or garbled file fails the whole run."""

import argparse
import csv
import os
import sys
import tempfile
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from maepix import measure as m  # noqa: E402
from maepix import post  # noqa: E402
from maepix import schedule as s  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
DPI = 90
EXTRACTED = "transistors with the extracted core"
LOADS = "channel 0, Cin 10 pF, out into 50 pF || 1 Mohm"

# deck folders inside the whole-cluster benches
SCAN_DECK = ("scan", 1, 0)
SELFTEST_DECK = "selftest_0"
STARTUP_DECKS = (("fast", "startup_fast_vddd_first"), ("slow", "startup_slow_vddd_first"))

MODEL_AC = ("frequency_hz", "model_ohm", "spice_ohm")
MODEL_NOISE = ("frequency_hz", "model_a_rthz", "spice_a_rthz")


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------

def bench_file(run, bench, corner, *names):
    """Path of a file that bench wrote at corner in run, which must exist."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise m.MeasureError(f"{folder}: no run of bench {bench} at {corner} in {run}")
    path = os.path.join(folder, *names)
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: bench {bench} wrote no such file at {corner}")
    return path


def read_csv(path, header):
    """{column: array} of a CSV file with exactly the given header and at
    least two rows of finite numbers."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise m.MeasureError(f"{path}: {error}") from error
    if not rows or tuple(name.strip() for name in rows[0]) != tuple(header):
        raise m.MeasureError(f"{path}: the header is not {','.join(header)}")
    data = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(header):
            raise m.MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
        try:
            data.append([float(value) for value in row])
        except ValueError as error:
            raise m.MeasureError(f"{path}:{number}: {error}") from error
    if len(data) < 2:
        raise m.MeasureError(f"{path}: fewer than two rows")
    array = np.array(data)
    if not np.all(np.isfinite(array)):
        raise m.MeasureError(f"{path}: a value is not finite")
    return {name: array[:, index] for index, name in enumerate(header)}


def spectrum(frequency, value, path):
    """(frequency, value) of a response, which must be positive on a
    rising frequency axis."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(value <= 0):
        raise m.MeasureError(f"{path}: the frequency must rise from above zero and the response be positive")
    return frequency, value


def chain_ac(run, corner):
    path = bench_file(run, "chain", corner, "chain_ac.dat")
    columns = m.read_wrdata(path, ["rt"])
    return spectrum(columns["scale"], columns["rt"], path)


def chain_noise(run, corner):
    path = bench_file(run, "chain", corner, "chain_noise.dat")
    columns = m.read_wrdata(path, ["inoise"])
    return spectrum(columns["scale"], columns["inoise"], path)


def model_ac(run, corner):
    path = bench_file(run, "model", corner, "model_ac.csv")
    columns = read_csv(path, MODEL_AC)
    return spectrum(columns["frequency_hz"], columns["model_ohm"], path)


def model_noise(run, corner):
    path = bench_file(run, "model", corner, "model_noise.csv")
    columns = read_csv(path, MODEL_NOISE)
    return spectrum(columns["frequency_hz"], columns["model_a_rthz"], path)


def dc_staircase(run, corner):
    """{scale: input A, out: V, ...} read in the dc bench's windows."""
    path = bench_file(run, "dc", corner, "dc_1.2.dat")
    return post.staircase(m.read_wrdata(path, ["out", "we", "vwe", "mf2"]))


def residual_percent(current, output, full_scale=s.FULL_SCALE):
    """Residual of each point after a best-fit line, referred to the input
    through the fitted gain, in percent of full_scale."""
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    if current.shape != output.shape or len(current) < 3:
        raise m.MeasureError("the staircase needs three points or more")
    gain, offset = np.polyfit(current, output, 1)
    if gain == 0:
        raise m.MeasureError("the staircase has zero gain")
    return 100.0 * (output - gain * current - offset) / gain / full_scale


def record(run, bench, deck, data, names, stop):
    """Columns of a whole-cluster deck's record, which must run to stop."""
    path = bench_file(run, bench, "tt", deck, data)
    columns = m.read_wrdata(path, names)
    if columns["scale"][-1] < stop * 0.999:
        raise m.MeasureError(f"{path}: the record ends at {columns['scale'][-1]:.4g} s, before {stop:.4g} s")
    return columns


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def footer(figure, label, note):
    width = int(figure.get_figwidth() * 17)
    text = textwrap.fill(f"{label}. {note}", width)
    figure.text(0.01, 0.008, text, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.footer_lines = text.count("\n") + 1


def save(figure, folder, name):
    lines = getattr(figure, "footer_lines", 1)
    figure.tight_layout(rect=(0, (0.02 + 0.13 * lines) / figure.get_figheight(), 1, 1))
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # a 256-colour palette keeps each picture small for the repository
    with Image.open(path) as picture:
        small = picture.convert("RGB").quantize(256)
    small.save(path, optimize=True)
    return path


def frequency_response(run, label, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        frequency, rt = chain_ac(run, corner)
        model_frequency, model = model_ac(run, corner)
        axis.loglog(frequency, rt / 1e6, color=COLOURS[corner], lw=1.2, label=f"{corner}")
        axis.loglog(model_frequency, model / 1e6, color=COLOURS[corner], lw=1.0, ls="--",
                    label=f"{corner}, model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|RT| (Mohm)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("Transimpedance of channel 0: extracted core (solid) and model (dashed)", fontsize=9)
    footer(figure, label, f"{LOADS}. Solid: .ac on {EXTRACTED}. Dashed: model.")
    return save(figure, folder, "frequency_response.png")


def noise(run, label, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        frequency, density = chain_noise(run, corner)
        model_frequency, model = model_noise(run, corner)
        axis.loglog(frequency, density * 1e15, color=COLOURS[corner], lw=1.2, label=corner)
        axis.loglog(model_frequency, model * 1e15, color=COLOURS[corner], lw=1.0, ls="--",
                    label=f"{corner}, model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (fA/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("Input-referred noise of channel 0: extracted core (solid) and model (dashed)",
                   fontsize=9)
    footer(figure, label, f"{LOADS}. Solid: .noise on {EXTRACTED}. Dashed: model.")
    return save(figure, folder, "noise.png")


def dc_transfer(run, label, folder):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6),
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        sweep = dc_staircase(run, corner)
        current = sweep["scale"] * 1e9
        top.plot(current, sweep["out"], "o-", ms=3, lw=1.0, color=COLOURS[corner], label=corner)
        bottom.plot(current, residual_percent(sweep["scale"], sweep["out"]), "o-", ms=3, lw=1.0,
                    color=COLOURS[corner], label=corner)
    top.set_ylabel("out (V)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7)
    top.set_title("DC transfer of channel 0, VWE 1.2 V", fontsize=9)
    bottom.set_ylabel("nonlinearity\n(% of 10 nA)")
    bottom.set_xlabel("input current (nA)")
    bottom.grid(alpha=0.3)
    footer(figure, label, f"{LOADS}. Staircase read at the end of each step, residual after a "
                          f"best-fit line. {EXTRACTED.capitalize()}.")
    return save(figure, folder, "dc_transfer.png")


def scan(run, label, folder):
    deck, channel, idle = SCAN_DECK
    columns = record(run, "scan", deck, "scan.dat", ["out", "ready", "idd", "iddd", "vdd", "vddd"],
                     s.scan_stop())
    # the segment of channel in the deck that walks all four
    start = s.scan_change(channel) - s.SCAN_LEAD
    keep = (columns["scale"] >= start) & (columns["scale"] <= start + s.SCAN_SEGMENT)
    columns = {name: values[keep] for name, values in columns.items()}
    time = columns["scale"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, columns["out"], lw=0.8)
    for _, start, stop, _ in s.scan_readings(channel, idle):
        top.axvspan(start * 1e6, stop * 1e6, color="tab:orange", alpha=0.3, lw=0)
    top.set_ylabel("out (V)")
    top.grid(alpha=0.3)
    top.set_title(f"Scan of channel {channel} at tt, from channel {s.scan_previous(channel)}: "
                  f"readings shaded", fontsize=9)
    bottom.plot(time, columns["ready"], lw=0.8, color="tab:green")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    footer(figure, label, f"Deck {deck}, tt. Whole cluster on {EXTRACTED}, chsel in d_cosim.")
    return save(figure, folder, "scan.png")


def selftest(run, label, folder):
    columns = record(run, "selftest", SELFTEST_DECK, "selftest.dat", ["out", "ready", "ramp", "inj"],
                     s.selftest_stop())
    time, out = columns["scale"], columns["out"]
    baseline = (s.SELFTEST_ST_RISE - 0.9 * s.SELFTEST_BASELINE, s.SELFTEST_ST_RISE - 1e-6)
    pulse = (s.SELFTEST_RAMP_START + s.SELFTEST_PLATEAU[0], s.SELFTEST_RAMP_START + s.SELFTEST_PLATEAU[1])
    level = m.window_mean(time, out, *baseline)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6))
    top.plot(time * 1e6, out, lw=0.8)
    bottom.plot(time * 1e6, (out - level) * 1e3, lw=0.8)
    for axis in (top, bottom):
        axis.axvspan(baseline[0] * 1e6, baseline[1] * 1e6, color="tab:gray", alpha=0.3, lw=0)
        axis.axvspan(pulse[0] * 1e6, pulse[1] * 1e6, color="tab:orange", alpha=0.3, lw=0)
        axis.grid(alpha=0.3)
    top.set_ylabel("out (V)")
    top.set_title("Self-test of channel 0 at tt: baseline (grey) and pulse (orange) windows",
                  fontsize=9)
    bottom.set_xlim((baseline[0] - 20e-6) * 1e6, time[-1] * 1e6)
    pulse_only = (time >= baseline[0]) & (time <= time[-1])
    span = (out[pulse_only] - level) * 1e3
    margin = 0.15 * max(np.ptp(span), 1.0)
    bottom.set_ylim(span.min() - margin, span.max() + margin)
    bottom.set_ylabel("out - baseline (mV)")
    bottom.set_xlabel("time (us)")
    footer(figure, label, f"Deck {SELFTEST_DECK}, tt, 105 pA for 1 ms. Whole cluster on {EXTRACTED}, "
                          f"chsel in d_cosim.")
    return save(figure, folder, "selftest.png")


def startup(run, label, folder):
    figure, axes = plt.subplots(3, 2, sharex="col", figsize=(6.8, 5.2))
    for column, (ramp, deck) in enumerate(STARTUP_DECKS):
        case = deck.removeprefix("startup_")
        columns = record(run, "startup", deck, "startup.dat",
                         ["idd", "vdd", "vwe", "we0", "we1", "we2", "we3"],
                         s.startup_up(case) + s.STARTUP_HOLD)
        time = columns["scale"] * 1e3
        deviation = np.abs(columns["we0"] - columns["vwe"]) * 1e3
        axes[0, column].plot(time, columns["vdd"], lw=0.9)
        axes[1, column].plot(time, -columns["idd"] * 1e6, lw=0.9, color="tab:purple")
        axes[2, column].semilogy(time, np.clip(deviation, 1e-4, None), lw=0.9, color="tab:brown")
        rise = s.STARTUP_CASES[case][0]
        rise = f"{rise * 1e6:g} us" if rise < 1e-3 else f"{rise * 1e3:g} ms"
        axes[0, column].set_title(f"{ramp} ramp ({rise}), VDDD first", fontsize=9)
        axes[2, column].set_xlabel("time (ms)")
        for row in range(3):
            axes[row, column].grid(alpha=0.3, which="both")
    axes[0, 0].set_ylabel("VDD (V)")
    axes[1, 0].set_ylabel("VDD current (uA)")
    axes[2, 0].set_ylabel("|WE0 - VWE| (mV)")
    footer(figure, label, f"tt, reset held, decks {STARTUP_DECKS[0][1]} and {STARTUP_DECKS[1][1]}. "
                          f"Whole cluster on {EXTRACTED}.")
    return save(figure, folder, "startup.png")


def core_layout(run, label, folder, gds=None):
    # KLayout is needed here only, so it is imported here
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import layout_png

    gds = gds or os.path.join(run, "cells", "core", "flat.gds")
    if not os.path.isfile(gds):
        raise m.MeasureError(f"{gds}: no core GDS in the run")
    with tempfile.TemporaryDirectory() as scratch:
        drawn = os.path.join(scratch, "core.png")
        try:
            left, bottom, right, top = layout_png.draw(gds, drawn, 600)
        except (OSError, ValueError) as error:
            raise m.MeasureError(str(error)) from error
        picture = image.imread(drawn)
    figure, axis = plt.subplots(figsize=(5.2, 6.2))
    axis.imshow(picture, extent=(left, right, bottom, top), interpolation="antialiased")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"Core layout: four pixels and ota_shared, {right - left:.1f} x {top - bottom:.1f} um",
                   fontsize=9)
    footer(figure, label, f"Drawn by layout/core.tcl, {os.path.basename(gds)}.")
    return save(figure, folder, "core_layout.png")


PLOTS = {
    "frequency_response": frequency_response,
    "noise": noise,
    "dc_transfer": dc_transfer,
    "scan": scan,
    "selftest": selftest,
    "startup": startup,
    "core_layout": core_layout,
}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m maepix.plots")
    parser.add_argument("run", help="output folder of the sign-off run")
    parser.add_argument("label", help="the run's name for the footers")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--only", default=",".join(PLOTS), help="plots, with commas between them")
    parser.add_argument("--gds", help="core GDS in place of the run's own")
    args = parser.parse_args(argv[1:])
    names = [name for name in args.only.split(",") if name]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        parser.error(f"unknown plots {unknown}; there are {', '.join(PLOTS)}")
    if not os.path.isdir(args.run):
        print(f"plots: {args.run}: no such run folder", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    try:
        for name in names:
            if name == "core_layout":
                path = core_layout(args.run, args.label, args.out, args.gds)
            else:
                path = PLOTS[name](args.run, args.label, args.out)
            print(f"{path}: {os.path.getsize(path) // 1024} kB")
    except m.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
