#!/usr/bin/env python3
"""Runs the whole macro at the typical corner and prints every word written and read."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.benches import function_pattern  # noqa: E402
from twinport.readback import SAMPLE_AFTER_NS, load_pins, misses  # noqa: E402
from twinport.sense_timing import bench_nodes  # noqa: E402
from twinport.waveform import WaveformError, value_at  # noqa: E402

RESULT = ROOT / "build/signoff/twinport.sim.function/spec/function/tt/function.data"


def read_word(waves, port, edge_ns, supply):
    bits = []
    for bit in reversed(range(4)):
        level = value_at(waves["time"], waves[f"q{port}{bit}"], (edge_ns + SAMPLE_AFTER_NS) * 1e-9)
        bits.append("1" if level > 0.5 * supply else "0")
    return "".join(bits)


def main():
    run = subprocess.run(["signoff", "sim", "signoff/twinport.toml", "function", "--corner", "tt"], cwd=ROOT)
    if run.returncode != 0 or not RESULT.exists():
        print("demo: the function run failed", file=sys.stderr)
        return 1
    return show(RESULT)


def show(path):
    pattern = function_pattern()
    try:
        waves = load_pins(path, bench_nodes("function"))
        supply = value_at(waves["time"], waves["vdd"], 1e-9)
        wrong = {(access.port, access.edge_ns) for access, *_ in misses(waves, pattern.reads, supply)}
    except WaveformError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1

    judged = {(access.port, access.edge_ns): access.value for access in pattern.reads}
    print(f"{'edge ns':>8}  {'port':4}  {'access':6}  {'row':>3}  {'word':>4}  {'data':>4}  {'read':>4}  result")
    standby = list(pattern.sleep_windows)
    for edge, *accesses in pattern.cycles:
        while standby and standby[0][0] < edge:
            begin, end = standby.pop(0)
            print(f"standby from {begin:g} to {end:g} ns")
        for port, access in zip("ab", accesses):
            if access is None:
                continue
            if access.kind == "write":
                print(f"{edge:8g}  {port:4}  write   {access.row:3d}  {access.word:4d}  {access.data:04b}")
                continue
            if (port, edge) not in judged:
                result = "collision, not judged"
            elif (port, edge) in wrong:
                result = f"wrong, {judged[(port, edge)]:04b} expected"
            else:
                result = "ok"
            word = read_word(waves, port, edge, supply)
            print(f"{edge:8g}  {port:4}  read    {access.row:3d}  {access.word:4d}  {'':4}  {word}  {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
