"""Datasheet plots from a chip bench's run folder."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from downlink.chips import SCORE_START  # noqa: E402
from downlink.stimulus import chip_stream  # noqa: E402
from downlink.waveform import read_columns  # noqa: E402


def chip_plot(folder, output, title, rate=1e6, zoom=(150e-6, 170e-6)):
    loops = read_columns(os.path.join(folder, "loops.dat"), ["time", "ctl1", "ctl2"])
    wave = read_columns(os.path.join(folder, "chip.dat"), ["time", "chip"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6))

    upper.plot(loops["time"] * 1e6, loops["ctl1"], label="ctl1")
    upper.plot(loops["time"] * 1e6, loops["ctl2"], label="ctl2")
    upper.axvspan(SCORE_START * 1e6, loops["time"][-1] * 1e6, color="0.9", label="scored")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("control (V)")
    upper.set_title(title, fontsize=10)
    upper.legend(loc="lower right", fontsize=8)

    chip_time = 1.0 / rate
    count = int(zoom[1] / chip_time) + 1
    sent = chip_stream(count)
    edges = np.arange(count + 1) * chip_time
    light = np.repeat(sent, 2)
    span = np.repeat(edges, 2)[1:-1]
    window = (wave["time"] >= zoom[0]) & (wave["time"] <= zoom[1])
    lower.plot(span * 1e6, light * wave["chip"].max(), color="0.6", label="light sent")
    lower.plot(wave["time"][window] * 1e6, wave["chip"][window], label="CHIP")
    lower.set_xlim(zoom[0] * 1e6, zoom[1] * 1e6)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="lower right", fontsize=8)

    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding chip.dat and loops.dat")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--rate", type=float, default=1e6)
    args = parser.parse_args(argv)
    chip_plot(args.folder, args.output, args.title, args.rate)


if __name__ == "__main__":
    main()
