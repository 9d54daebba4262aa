#!/usr/bin/env python3
"""Trim search of benches/trim.py, or its read at a forced code, for the crossings."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.readback import check_awake, misses  # noqa: E402
from twinport.read_timing import read_timing  # noqa: E402
from twinport.trim import CODES, TrimFailure, keep_code  # noqa: E402
from twinport.waveform import WaveformError, worst_split  # noqa: E402


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def search(bench, folder):
    errors = bench.search(folder)
    for code in range(CODES):
        if code in errors:
            print(f"search_errors_code{code} = {errors[code]}")
    passes = [errors.get(code) == 0 for code in range(CODES)]
    code = keep_code(passes)
    print(f"first_pass_code = {code - 1}")
    return code


def read(bench, folder, code, supply):
    pattern, waves = bench.simulate_read(folder, code)
    check_awake(waves, [edge for edge, _, _ in pattern.cycles], supply)
    pattern_errors = len(misses(waves, pattern.reads, supply))

    # take the timing even when bits are wrong, since the split shows how far off the read was
    try:
        access_s, splits = read_timing(waves, bench.judged(pattern), supply)
    except WaveformError as error:
        print(f"crossings_trim: no timing taken: {error}", file=sys.stderr)
    else:
        split_v, balance = worst_split(splits)
        for line, value in sorted(splits.items()):
            print(f"split_{line}_mv = {value * 1e3:.2f}")
        print(f"read_access_ns = {access_s * 1e9:.4f}")
        print(f"split_mv = {split_v * 1e3:.2f}")
        print(f"split_balance = {balance:.4f}")

    print(f"code = {code}")
    print(f"pattern_errors = {pattern_errors}")
    return pattern_errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    forced = os.environ.get("SIGNOFF_TRIM_CODE")
    search_only = "--search-only" in sys.argv[1:]
    bench = load_trim_bench()
    try:
        code = int(float(forced)) if forced else search(bench, folder)
        if search_only:
            print(f"code = {code}")
            return 0
        pattern_errors = read(bench, folder, code, supply)
    except TrimFailure as failure:
        print(f"crossings_trim: trim failed: {failure}", file=sys.stderr)
        return 1
    except (RuntimeError, ValueError, OSError) as error:
        print(f"crossings_trim: {error}", file=sys.stderr)
        return 1
    if pattern_errors:
        print(f"crossings_trim: the read at code {code} missed {pattern_errors} bits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
