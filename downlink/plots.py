"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import json
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from downlink import model, model_bench  # noqa: E402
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
    upper.set_title(title, fontsize=9)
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


def transfer_plot(folder, output, title):
    """The chain's transfer from the transistors and from the model, and its input-referred noise."""
    result = json.loads(Path(folder, "model.json").read_text())
    measured = read_columns(Path(folder, "noise", "transfer.dat"), ["frequency", "transimpedance"])
    density = read_columns(Path(folder, "noise", "noise_density.dat"), ["frequency", "density"])
    frequency = measured["frequency"]
    reference = np.interp(model.REFERENCE_FREQUENCY, frequency, measured["transimpedance"])
    chain = model_bench.chain_from(Path(folder), result["blocks"])
    modelled = np.abs(model.transfer(chain, frequency)) / chain.transimpedance

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.loglog(frequency, measured["transimpedance"] / reference, label="transistors, to gout2")
    upper.loglog(frequency, modelled, "--", label="model, to OUT")
    upper.set_ylabel("transimpedance\nover its 500 kHz value")
    upper.set_ylim(1e-3, 3)
    upper.set_title(title, fontsize=9)
    upper.legend(loc="lower center", fontsize=8)
    lower.loglog(density["frequency"], density["density"] * 1e12)
    lower.set_ylabel("input noise (pA/rtHz)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="major", color="0.85")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def ber_plot(folders, output, title, chip_runs):
    """Model BER against amplitude at each corner, with the transistors' chip-error runs marked."""
    amplitudes = np.logspace(np.log10(5e-9), np.log10(50e-9), 60)
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for folder in folders:
        result = json.loads(Path(folder, "model.json").read_text())
        eye, noise, offset = result["eye_20n"], result["sigma_na"] * 1e-9, result["offset_na"] * 1e-9
        ber = [model.ber_log10(a, eye, offset, noise) for a in amplitudes]
        axis.plot(amplitudes * 1e9, ber, label=result["corner"])
    axis.axhline(-10, color="0.5", linestyle=":", label="limit at 20 nA")
    for amplitude, label in chip_runs:
        axis.axvline(amplitude * 1e9, color="0.7", linewidth=4, alpha=0.5)
        axis.annotate(label, (amplitude * 1e9, -2), rotation=90, fontsize=7, ha="right", va="top")
    axis.set_xscale("log")
    axis.set_ylim(-40, 0)
    axis.set_xlabel("input amplitude (nA peak-to-peak)")
    axis.set_ylabel("log10 BER, model")
    axis.set_title(title, fontsize=9)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = "signoff run signoff/downlink.toml, postamp extracted"


def datasheet(run, plots):
    """Every datasheet plot from one sign-off run folder (build/signoff/downlink)."""
    spec = Path(run, "spec")
    chip_plot(spec / "chips20n" / "tt", Path(plots, "chips20n_tt.png"),
              f"20 nA pp with 1 nA rms injected, tt (chips20n)\n{RUN}")
    transfer_plot(spec / "model" / "tt", Path(plots, "transfer_noise_tt.png"),
                  f"Dark, tt (model bench: postamp_gain and the noise deck)\n{RUN}")
    chip_plot(spec / "chips2u" / "tt", Path(plots, "chips2u_tt.png"), f"2 uA pp, tt (chips2u)\n{RUN}")
    chip_runs = [(10e-9, "chips10n, 1 nA rms added: no error in 254 chips"),
                 (20e-9, "chips20n, 1 nA rms added: no error in 254 chips")]
    ber_plot([spec / "model" / corner for corner in CORNERS], Path(plots, "ber_model.png"),
             f"Model BER from the block benches at each corner (model bench)\n{RUN}", chip_runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    chip = sub.add_parser("chips", help="one chip bench's run folder")
    chip.add_argument("folder", help="run folder holding chip.dat and loops.dat")
    chip.add_argument("output", help="PNG file to write")
    chip.add_argument("--title", default="")
    chip.add_argument("--rate", type=float, default=1e6)
    sheet = sub.add_parser("datasheet", help="every datasheet plot from a sign-off run")
    sheet.add_argument("run", nargs="?", default="build/signoff/downlink")
    sheet.add_argument("plots", nargs="?", default="doc/plots")
    args = parser.parse_args(argv)
    if args.command == "chips":
        chip_plot(args.folder, args.output, args.title, args.rate)
    else:
        datasheet(args.run, args.plots)


if __name__ == "__main__":
    main()
