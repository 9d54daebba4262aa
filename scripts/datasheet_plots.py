#!/usr/bin/env python3
"""Plots of the datasheet, from the bench runs of a sign-off run and the production trim logs.

    datasheet_plots.py --runs SPEC --trim FOLDER --out FOLDER

SPEC is the spec folder of a sign-off run (build/signoff/twinport/spec), with
the model bench at 1.08 V at every corner and the sa_offset and snm samples;
FOLDER of --trim holds CORNER.log of make production-trim for every corner.
Every PNG written into the --out folder is generated.
"""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.model import ModelError, load, read_failure  # noqa: E402
from twinport.production import (TRIM_SUPPLY, ProductionError, corners, deck_supply, load_limits,  # noqa: E402
                                 model_folder, offset_samples, offset_sigma, read_text, sample_count,
                                 sample_folders, trim_summaries)
from twinport.sense_codes import LABELS, far_reads, slice_reads  # noqa: E402
from twinport.snm import read_columns  # noqa: E402
from twinport.trim import CODES  # noqa: E402
from twinport.waveform import WaveformError, load_wrdata  # noqa: E402

SPLIT_CORNERS = ("tt", "ss")
SIZE = (5.0, 3.4)
DPI = 120
SNM_LINE = re.compile(r"^snm_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def model_bench():
    """benches/model.py as a module, for the slice's node names and stored bits."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# inputs

def transistor_reads(folder, supply, bench):
    """Row 15's reads at codes 0 to 7 of a model run's slice, and its waves by label."""
    loaded = load_wrdata(Path(folder) / "slice.data", [f"v({node})" for node in bench.NODES.values()])
    waves = {"time": loaded["time"]} | {label: loaded[f"v({bench.NODES[label]})"] for label in LABELS}
    stored = bench.stored_bits(bench.slice_pattern())
    reads = far_reads(slice_reads(waves, stored, supply))
    sign = 1 if stored[bench.SLICE_FAR_ROW] else -1
    return reads, waves, sign


def snm_run(folder, count):
    """The tt run without mismatch if there is one, otherwise the tt sample of median read SNM."""
    nominal = Path(folder) / "tt"
    if nominal.is_dir():
        return nominal, "tt, no mismatch"
    margins = []
    for sample in sample_folders(folder, "tt", count):
        found = SNM_LINE.findall(read_text(sample / "post.log"))
        if len(found) != 1:
            raise ProductionError(f"{sample.name}: post.log must print snm_mv once, found {len(found)}")
        margins.append((float(found[0]), sample))
    margins.sort(key=lambda margin: margin[0])
    margin, sample = margins[(len(margins) - 1) // 2]
    number = sample.name.rsplit("_", 1)[1]
    return sample, f"tt sample {number} of {count}, median read SNM {margin:.1f} mV"


# plots

def new_axes(size=SIZE, columns=1):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, columns, figsize=size, squeeze=False)
    return figure, axes[0]


def save(figure, out, name):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(Path(out) / name, dpi=DPI)
    plt.close(figure)


def split_plot(runs, supplies, out):
    import matplotlib.pyplot as plt

    bench = model_bench()
    figure, panels = new_axes((8.0, 3.6), len(SPLIT_CORNERS))
    colours = plt.cm.viridis(np.linspace(0, 0.9, CODES))
    for axes, corner in zip(panels, SPLIT_CORNERS):
        folder = model_folder(runs, corner, supplies[corner])
        path = load(folder / "model_parameters.json")
        reads, waves, sign = transistor_reads(folder, path.supply, bench)
        time = waves["time"]
        for code in range(CODES):
            read = reads[code]
            window = (time > read.gate_s - 50e-12) & (time < read.sense_s + 30e-12)
            split = sign * (waves["dl"][window] - waves["dlb"][window])
            axes.plot((time[window] - read.gate_s) * 1e12, split * 1e3, color=colours[code], lw=1.1)
            axes.plot([read.delay_s * 1e12], [read.split_v * 1e3], "o", color=colours[code], ms=3.5)
            axes.annotate(str(code), (read.delay_s * 1e12, read.split_v * 1e3), textcoords="offset points",
                          xytext=(-3, 5), fontsize=6)
        times = np.linspace(-50e-12, path.sense_s.max() + 30e-12, 300)
        axes.plot(times * 1e12, path.split(times) * 1e3, "k--", lw=1)
        axes.plot(path.sense_s * 1e12, path.split_at_sense() * 1e3, "kx", ms=4)
        axes.set_title(f"{corner}, {path.supply:g} V", fontsize=9)
        axes.set_xlabel("time after the dummy row gate (ps)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("split at the amplifier gates (mV)")
    panels[0].plot([], [], "-o", color="grey", ms=3.5, lw=1.1,
                   label="extracted array slice, row 15, port B's row open")
    panels[0].plot([], [], "k--x", ms=4, lw=1, label="model")
    panels[0].legend(fontsize=6, loc="upper left", title="SAE marked at codes 0 to 7", title_fontsize=6)
    save(figure, out, "datasheet_split.png")


def failure_plot(runs, supplies, limits, out):
    figure, (axes,) = new_axes()
    for corner, supply in supplies.items():
        path = load(model_folder(runs, corner, supply) / "model_parameters.json")
        offsets, offset_supply = offset_samples(Path(runs) / "sa_offset", corner,
                                                sample_count(limits, "sa_offset", corner))
        sigma = offset_sigma(offsets)
        failure = read_failure(path.split_at_sense(), sigma)
        axes.semilogy(range(CODES), np.maximum(failure, 1e-30), "o-", ms=3,
                      label=f"{corner}: sigma {sigma * 1e3:.2f} mV at {offset_supply:g} V")
    axes.set_xlabel("trim code")
    axes.set_ylabel("read failure probability")
    axes.set_ylim(1e-30, 1)
    axes.text(0.02, 0.02, "below 1e-30 drawn at 1e-30", transform=axes.transAxes, fontsize=6)
    axes.legend(fontsize=6, title=f"model at {TRIM_SUPPLY:g} V, offset sigma\nof the sa_offset samples (schematic)",
                title_fontsize=6)
    axes.grid(alpha=0.3, which="both")
    save(figure, out, "datasheet_failure.png")


def histogram_plot(trim, supplies, out):
    summaries = trim_summaries(trim, supplies)
    figure, (axes,) = new_axes()
    positions = np.arange(1, CODES + 1)
    width = 0.8 / len(summaries)
    for index, (corner, summary) in enumerate(summaries.items()):
        heights = [summary.counts[code] for code in range(1, CODES)] + [summary.last + summary.never]
        axes.bar(positions + (index - (len(summaries) - 1) / 2) * width, heights, width, label=corner)
    axes.set_xticks(positions, [str(code) for code in range(1, CODES)] + ["fail"])
    axes.set_xlabel("kept trim code")
    axes.set_ylabel("dies")
    dies = {summary.dies for summary in summaries.values()}
    axes.legend(fontsize=6, title=f"production trim, {'/'.join(map(str, sorted(dies)))} model dies\n"
                                  f"a corner, {TRIM_SUPPLY:g} V", title_fontsize=6)
    axes.grid(alpha=0.3, axis="y")
    save(figure, out, "datasheet_histogram.png")


def butterfly_plot(runs, limits, out):
    folder, which = snm_run(Path(runs) / "snm", sample_count(limits, "snm", "tt"))
    supply = deck_supply(read_text(folder / "run.sp"))
    _, q_forced, qb_read = read_columns(folder / "read_q_forced.txt", ["v-sweep", "v(xcell.q)", "v(xcell.qb)"])
    _, qb_forced, q_read = read_columns(folder / "read_qb_forced.txt", ["v-sweep", "v(xcell.qb)", "v(xcell.q)"])
    figure, (axes,) = new_axes((3.6, 3.6))
    axes.plot(q_forced, qb_read, lw=1.2, label="q forced")
    axes.plot(q_read, qb_forced, lw=1.2, label="qb forced")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.set_title(f"schematic cell, both wordlines high\n{which}, {supply:g} V", fontsize=7)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, out, "datasheet_butterfly.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--trim", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "twinport.limits.toml"))
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        limits = load_limits(args.limits)
        supplies = corners(limits)
        split_plot(args.runs, supplies, out)
        failure_plot(args.runs, supplies, limits, out)
        histogram_plot(args.trim, supplies, out)
        butterfly_plot(args.runs, limits, out)
    except (ModelError, ProductionError, WaveformError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
