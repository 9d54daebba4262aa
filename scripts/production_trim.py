#!/usr/bin/env python3
"""Production trim at 1.08 V on model dies, from the model bench's parameters and the sa_offset bench's samples.

    production_trim.py RUNS --corner C [--dies 1000] [--seed 1]

RUNS is the spec folder of a sign-off run. The parameters come from its model
bench run at 1.08 V at corner C, and the offsets from its sa_offset samples
C_sample_1 to C_sample_N, which must all be there, N as the limits ask.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.model import ModelError, load, read_failure  # noqa: E402
from twinport.production import (BITS, PORTS, TRIM_SUPPLY, ProductionError, corners, draw_offsets,  # noqa: E402
                                 histogram, load_limits, march, model_folder, offset_samples, offset_sigma,
                                 sample_count, search)
from twinport.trim import CODES  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "twinport.limits.toml"))
    args = parser.parse_args()

    try:
        limits = load_limits(args.limits)
        supplies = corners(limits)
        if args.corner not in supplies:
            raise ProductionError(f"the limits have no corner {args.corner}")
        parameters = model_folder(args.runs, args.corner, supplies[args.corner]) / "model_parameters.json"
        path = load(parameters)
        if abs(path.supply - TRIM_SUPPLY) > 1e-3:
            raise ProductionError(f"the parameters were fitted at {path.supply:g} V, not at {TRIM_SUPPLY:g} V")
        count = sample_count(limits, "sa_offset", args.corner)
        samples, offset_supply = offset_samples(Path(args.runs) / "sa_offset", args.corner, count)
        sigma = offset_sigma(samples)
        splits = path.split_at_sense()
        offsets = draw_offsets(args.dies, sigma, args.seed)
        first, kept = search(lambda code, dies: march(splits[code], offsets[dies]), args.dies)
        counts, last, never = histogram(first, kept)
    except (ModelError, ProductionError, OSError) as error:
        print(f"production_trim: {error}", file=sys.stderr)
        return 1

    amplifiers = PORTS * BITS
    print(f"production trim at {args.corner}, {TRIM_SUPPLY:g} V, on {args.dies} model dies, seed {args.seed}, "
          f"march C- on both ports, {amplifiers} amplifiers a die")
    print(f"model parameters {parameters.resolve()}")
    print(f"amplifier offset sigma {sigma * 1e3:.2f} mV from {len(samples)} sa_offset samples "
          f"at {args.corner}, {offset_supply:g} V")
    print("code  SAE (ps)  split (mV)  P read fail  P die pass")
    failure = read_failure(splits, sigma)
    for code in range(CODES):
        # a die passes a code when every amplifier beats its offset both ways
        die_pass = max(1 - 2 * failure[code], 0.0) ** amplifiers
        print(f"{code:4d}  {path.sense_s[code] * 1e12:8.1f}  {splits[code] * 1e3:10.2f}  "
              f"{failure[code]:11.3e}  {die_pass:10.4f}")
    print("kept code  dies")
    for code, count in counts.items():
        print(f"{code:9d}  {count}")
    print(f"failed, first pass at code {CODES - 1}: {last}")
    print(f"failed, no passing code: {never}")
    good = int(np.sum(kept >= 0))
    print(f"yield = {100 * good / args.dies:.1f} % ({good} of {args.dies})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
