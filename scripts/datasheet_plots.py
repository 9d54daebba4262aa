#!/usr/bin/env python3
"""Plots of the datasheet, from runs of the sense_codes, snm, model and sa_offset benches and the production trim.

    datasheet_plots.py --codes RUN --snm RUN --model JSON... --offsets RUNS --trim LOG --out FOLDER

Every PNG that it writes into FOLDER is generated; make datasheet-plots runs
the benches and this script.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twinport.benches import CODES_FIRST_NS, SLICE_FAR_ROW, sense_codes_reads  # noqa: E402
from twinport.model import load, read_failure  # noqa: E402
from twinport.pattern import PERIOD_NS  # noqa: E402
from twinport.production import offset_from_log, offset_sigma  # noqa: E402
from twinport.waveform import crossing, load_wrdata, value_at  # noqa: E402

CODES_NAMES = ["v(clk)", "v(xrowdec.dummy_n)", "v(sae)", "v(dl)", "v(dlb)", "v(q)"]
SIZE = (5.0, 3.4)


def split_plot(codes_run, model_file, out):
    waves = load_wrdata(Path(codes_run) / "sense_codes.data", CODES_NAMES)
    time = waves["time"]
    supply = value_at(time, waves["v(clk)"], (CODES_FIRST_NS + PERIOD_NS / 4) * 1e-9)
    model = load(model_file) if model_file else None
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for index, (row, code) in enumerate(sense_codes_reads()):
        if index == 0 or row != SLICE_FAR_ROW:
            continue
        start = (CODES_FIRST_NS + index * PERIOD_NS) * 1e-9
        end = start + PERIOD_NS * 1e-9
        gate = crossing(time, waves["v(xrowdec.dummy_n)"], supply / 2, False, start, end)
        sense = crossing(time, waves["v(sae)"], supply / 2, True, start, end)
        window = (time > gate - 50e-12) & (time < sense + 30e-12)
        split = waves["v(dl)"][window] - waves["v(dlb)"][window]
        axes.plot((time[window] - gate) * 1e12, split * 1e3, color=colours[code], lw=1.2, label=f"code {code}")
        at_sense = value_at(time, waves["v(dl)"], sense) - value_at(time, waves["v(dlb)"], sense)
        axes.plot([(sense - gate) * 1e12], [at_sense * 1e3], "o", color=colours[code], ms=4)
    if model is not None:
        times = np.linspace(model.wordline.time_s[0], model.sense_s[-1], 300)
        axes.plot(times * 1e12, model.split(times) * 1e3, "k--", lw=1, label="model")
    axes.set_xlabel("time after the dummy row gate (ps)")
    axes.set_ylabel("split at the amplifier gates (mV)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_split.png", dpi=120)
    plt.close(figure)


def failure_plot(model_files, offsets_runs, out):
    logs = sorted(Path(offsets_runs).glob("*/run.log"))
    sigma = offset_sigma([offset_from_log(log.read_text()) for log in logs])
    figure, axes = plt.subplots(figsize=SIZE)
    for model_file in model_files:
        path = load(model_file)
        failure = read_failure(path.split_at_sense(), sigma)
        axes.semilogy(range(8), np.maximum(failure, 1e-30), "o-", ms=3, label=f"{path.supply:g} V")
    axes.set_xlabel("trim code")
    axes.set_ylabel("read failure probability")
    axes.set_ylim(1e-30, 1)
    axes.legend(fontsize=7, title=f"offset sigma {sigma * 1e3:.2f} mV", title_fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "datasheet_failure.png", dpi=120)
    plt.close(figure)


def histogram_plot(trim_log, out):
    text = Path(trim_log).read_text()
    table = text.split("kept code  dies", 1)[1]
    counts = {int(code): int(count) for code, count in re.findall(r"^\s*(\d+)\s+(\d+)\s*$", table, re.M)}
    failed = sum(int(number) for number in re.findall(r"^failed, .*: (\d+)$", text, re.M))
    if not counts and not failed:
        raise ValueError(f"no kept codes in {trim_log}")
    figure, axes = plt.subplots(figsize=SIZE)
    codes = list(range(8))
    axes.bar(codes, [counts.get(code, 0) for code in codes], color="tab:blue")
    axes.bar([8], [failed], color="tab:red")
    axes.set_xticks(codes + [8], [str(code) for code in codes] + ["fail"])
    axes.set_xlabel("kept trim code")
    axes.set_ylabel("dies")
    figure.tight_layout()
    figure.savefig(out / "datasheet_histogram.png", dpi=120)
    plt.close(figure)


def butterfly_plot(snm_run, out):
    forced_q = np.loadtxt(Path(snm_run) / "read_q_forced.txt", skiprows=1)
    forced_qb = np.loadtxt(Path(snm_run) / "read_qb_forced.txt", skiprows=1)
    figure, axes = plt.subplots(figsize=(3.6, 3.4))
    # columns: sweep, forced node, read node
    axes.plot(forced_q[:, -2], forced_q[:, -1], lw=1.2, label="q forced")
    axes.plot(forced_qb[:, -1], forced_qb[:, -2], lw=1.2, label="qb forced")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_butterfly.png", dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", required=True)
    parser.add_argument("--snm", required=True)
    parser.add_argument("--model", nargs="+", required=True)
    parser.add_argument("--offsets", required=True)
    parser.add_argument("--trim", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    split_plot(args.codes, args.model[0], out)
    failure_plot(args.model, args.offsets, out)
    histogram_plot(args.trim, out)
    butterfly_plot(args.snm, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
