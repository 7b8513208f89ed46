# ---------------------------------------------------------------------------
# plots.py  datasheet plots from bench results
# ---------------------------------------------------------------------------
"""python3 -m maepix.plots KIND DATA PNG"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from maepix import measure as m  # noqa: E402
from maepix import schedule as s  # noqa: E402


def scan(data, png, channel=1, idle=0):
    columns = m.read_wrdata(data, ["out", "ready", "idd", "iddd", "vdd", "vddd"])
    time = columns["scale"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, columns["out"], lw=0.8)
    for _, start, stop, _ in s.scan_readings(channel, idle):
        top.axvspan(start * 1e6, stop * 1e6, color="tab:orange", alpha=0.3, lw=0)
    top.set_ylabel("out (V)")
    top.grid(alpha=0.3)
    bottom.plot(time, columns["ready"], lw=0.8, color="tab:green")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Scan of channel {channel} at tt: change from channel {s.scan_previous(channel)}, readings shaded")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def ac(data, png):
    columns = m.read_wrdata(data, ["rt"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(columns["scale"], columns["rt"] / 1e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|out / Iin| (Mohm)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title("Transimpedance of channel 0 at tt")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def noise(data, png):
    columns = m.read_wrdata(data, ["inoise"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(columns["scale"], columns["inoise"] * 1e15)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (fA/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title("Input-referred noise of channel 0 at tt, Cin 10 pF")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


KINDS = {"scan": scan, "ac": ac, "noise": noise}


def main(argv):
    if len(argv) != 4 or argv[1] not in KINDS:
        print(f"usage: python3 -m maepix.plots {{{','.join(KINDS)}}} DATA PNG", file=sys.stderr)
        return 2
    KINDS[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
