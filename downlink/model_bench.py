"""The model's bench: block benches at one corner through signoff's header and netlist, then the model."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from downlink import chips, model, offset
from downlink.waveform import WaveformError, read_columns

ROOT = Path(__file__).resolve().parent.parent
MISMATCH_SEEDS = range(1, 31)  # the seeds of the offset row's 30 samples
WORKERS = 4  # ngspice runs at once, each on one thread
AMPLITUDE = 20e-9
PWD_AMPLITUDE = 200e-9
KIT_CELLS = ("sky130_fd_sc_hd__inv_1",)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|no such command|undefined parameter|failed!", re.I | re.M)


class BenchError(Exception):
    pass


# DECKS

def kit_cells(header):
    """The kit's own standard cells that the decks load CHIP with, from the kit the header names."""
    match = re.search(r"(\S+?)/libs\.tech/", header)
    if not match:
        raise BenchError("the header names no kit")
    library = Path(match.group(1).strip('"'), "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise BenchError(f"{library}: no such cell library")
    text = library.read_text()
    cells = []
    for name in KIT_CELLS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise BenchError(f"{library} has no {name}")
        cells.append(found.group(0))
    return "\n".join(cells)


def mismatch_header(header, seed):
    """The header with mismatch on and its seed set. ngspice takes the first seed that it
    reads, so the header's own is replaced rather than followed by another."""
    header, switches = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    header, seeds = re.subn(r"^(\.option seed=)\d+", rf"\g<1>{seed}", header, flags=re.M)
    if switches != 1 or seeds != 1:
        raise BenchError("the header has no single mismatch switch and seed to set")
    return header


def assemble(deck, header_path, netlist_path, cells, seed=None):
    title, body = (ROOT / deck).read_text().split("\n", 1)
    if seed is None:
        header = f'.include "{header_path}"'
    else:
        header = mismatch_header(Path(header_path).read_text(), seed)
    return "\n".join([title, header, f'.include "{netlist_path}"', cells, body])


def simulate(deck, folder, setup, seed=None):
    """Runs one deck in its own folder and returns its log. Any failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(assemble(deck, *setup, seed=seed))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(ROOT)})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck} in {folder}: ngspice exited with {result.returncode}")
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"{deck} in {folder}: {failure.group(0).strip()!r} in the log")
    return log


def figures(log, names, source):
    """The named `name = value` figures of a log, as numbers."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source} printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{source} printed {name} = {found[name]!r}")
    return values


# BLOCK FIGURES

STAGES = model.STAGES

# The figures that the model takes from each bench, beside the responses that they write.
BLOCK_BENCHES = {
    "tia_ac": ("benches/blocks/tia_ac.sp", []),
    "diffamp_ac": ("benches/blocks/diffamp_ac.sp", ["cmrr_db"]),
    "postamp_gain": ("benches/blocks/postamp_gain.sp", ["out_err_mv"]),
    "postamp_loop": ("benches/blocks/postamp_loop.sp", []),
    "postamp_swing": ("benches/blocks/postamp_swing.sp",
                      [f"{stage}_{side}_mv" for stage in STAGES for side in ("low", "high")]),
    "comparator_tran": ("benches/blocks/comparator_tran.sp",
                        ["trip_up", "trip_down", "rise_delay_ns", "fall_delay_ns"]),
    "comparator_noise": ("benches/blocks/comparator_noise.sp", ["noise_rms_mv"]),
    "noise": ("benches/noise.sp", ["in_noise_wide_na"]),
}


def response(path, name):
    """A measured small-signal response from a bench's wrdata file of its real and imaginary parts."""
    try:
        columns = read_columns(path, ["frequency", f"{name}_re", f"{name}_im"])
    except WaveformError as error:
        raise BenchError(str(error)) from None
    return columns["frequency"], columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def chain_from(folder, block):
    """The model's chain from the block benches' figures and responses in `folder`."""
    tia = response(folder / "tia_ac" / "response.dat", "tia")
    diffamp = response(folder / "diffamp_ac" / "response.dat", "diff")
    stages = [response(folder / "postamp_gain" / "response.dat", stage) for stage in STAGES]
    loops = [response(folder / "postamp_loop" / f"loop{number}.dat", "loop") for number in (1, 2)]
    spans = [tia, diffamp, *stages]
    low = max(frequency[0] for frequency, _ in spans)
    high = min(frequency[-1] for frequency, _ in spans)
    grid = stages[0][0][(stages[0][0] >= low) & (stages[0][0] <= high)]
    on_grid = lambda curve: model.interpolate(*curve, grid)  # noqa: E731
    swing = block["postamp_swing"]
    comparator = block["comparator_tran"]
    try:
        return model.Chain(
            frequency=grid, tia=on_grid(tia), diffamp=on_grid(diffamp),
            stages=tuple(on_grid(stage) for stage in stages),
            loops=tuple(on_grid(loop) for loop in loops),
            swings=tuple((swing[f"{s}_low_mv"] * 1e-3, swing[f"{s}_high_mv"] * 1e-3) for s in STAGES),
            cmrr_db=block["diffamp_ac"]["cmrr_db"],
            out_rest=block["postamp_gain"]["out_err_mv"] * 1e-3,
            trip_up=comparator["trip_up"],
            trip_down=comparator["trip_down"],
            rise_delay=comparator["rise_delay_ns"] * 1e-9,
            fall_delay=comparator["fall_delay_ns"] * 1e-9,
            comparator_noise=block["comparator_noise"]["noise_rms_mv"] * 1e-3,
        )
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None


def offset_of(log, source):
    """The input-referred offset of the node that is worst, A, and the error at sense2, V."""
    try:
        errors, transimpedances = offset.read_log(log)
    except offset.OffsetError as error:
        raise BenchError(f"{source}: {error}") from None
    return offset.worst_offset(errors, transimpedances)[1] * 1e-9, errors["sense2"] * 1e-3


def mismatch_spread(samples):
    """Three standard deviations of the mismatch samples about their mean."""
    return 3 * np.asarray(samples).std(ddof=1)


def mismatch_3sigma(samples):
    """The 3 sigma figure of the mismatch samples, the mean included, by magnitude."""
    mean = np.mean(samples)
    return max(abs(mean - mismatch_spread(samples)), abs(mean + mismatch_spread(samples)))


def transistor_pwd(folder, vdd):
    try:
        wave = read_columns(folder / "chip.dat", ["time", "chip"])
        return chips.score_chips(wave["time"], wave["chip"], vdd, model.CHIP_RATE).pwd
    except (WaveformError, chips.MeasurementError) as error:
        raise BenchError(f"chips200n: {error}") from None


# RUN

def run(folder, header_path, netlist_path, corner, vdd):
    setup = (header_path, netlist_path, kit_cells(Path(header_path).read_text()))
    # The chain transient, the longest run, goes first.
    with ThreadPoolExecutor(WORKERS) as pool:
        transient = pool.submit(simulate, "benches/chips200n.sp", folder / "chips200n", setup) if corner == "tt" else None
        block_runs = {name: pool.submit(simulate, deck, folder / name, setup)
                      for name, (deck, names) in BLOCK_BENCHES.items()}
        nominal = pool.submit(simulate, "benches/offset.sp", folder / "offset", setup)
        sample_runs = [pool.submit(simulate, "benches/offset.sp", folder / f"offset_sample_{seed}", setup, seed=seed)
                       for seed in MISMATCH_SEEDS]
        block = {name: figures(block_runs[name].result(), BLOCK_BENCHES[name][1], name) for name in BLOCK_BENCHES}
        systematic, sense2_error = offset_of(nominal.result(), "offset")
        samples = [offset_of(run.result(), f"offset sample {seed}")[0] for seed, run in zip(MISMATCH_SEEDS, sample_runs)]
        if transient is not None:
            transient.result()
    chain = chain_from(folder, block)
    mismatch = mismatch_3sigma(samples)
    spread = mismatch_spread(samples)

    noise = model.sigma(block["noise"]["in_noise_wide_na"] * 1e-9, chain)
    # The spread about the mean, as the samples' mean is the systematic offset counted beside it.
    decision = model.decision_offset(spread, systematic, chain)
    try:
        reception = model.worst_eye(chain, AMPLITUDE)
        distortion = model.worst_distortion(chain, PWD_AMPLITUDE, sense2_error)
        ber = model.ber_log10(AMPLITUDE, reception.eye, decision, noise)
    except (model.ModelError, chips.MeasurementError) as error:
        raise BenchError(f"model: {error}") from None

    result = {
        "corner": corner,
        "decision": {name: getattr(chain, name) for name in DECISION},
        "blocks": block,
        "transimpedance_mohm": chain.transimpedance / 1e6,
        "in_noise_wide_na": block["noise"]["in_noise_wide_na"],
        "sigma_na": noise * 1e9,
        "systematic_na": systematic * 1e9,
        "sense2_error_mv": sense2_error * 1e3,
        "mismatch_samples_na": [value * 1e9 for value in samples],
        "mismatch_3sigma_na": mismatch * 1e9,
        "mismatch_spread_na": spread * 1e9,
        "offset_na": decision * 1e9,
        "eye_20n": reception.eye,
        "latency_ns": reception.latency * 1e9,
        "pwd_model_pct": distortion.pwd * 100,
        "ber_20n_log10": ber,
    }
    if corner == "tt":
        result["pwd_transistors_pct"] = transistor_pwd(folder / "chips200n", vdd) * 100
        result["pwd_agreement_pct"] = abs(result["pwd_model_pct"] - result["pwd_transistors_pct"])
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


DECISION = ["cmrr_db", "out_rest", "trip_up", "trip_down", "rise_delay", "fall_delay", "comparator_noise"]
PRINTED = ["transimpedance_mohm", "sigma_na", "systematic_na", "mismatch_3sigma_na", "mismatch_spread_na", "offset_na", "eye_20n",
           "latency_ns", "pwd_model_pct", "pwd_transistors_pct", "pwd_agreement_pct", "ber_20n_log10"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD")}
    except KeyError as missing:
        print(f"model: no {missing.args[0]} in the environment", file=sys.stderr)
        return 1
    try:
        result = run(Path(environment["DIR"]), environment["HEADER"], environment["NETLIST"],
                     environment["CORNER"], float(environment["VDD"]))
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in PRINTED:
        if name in result:
            print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
