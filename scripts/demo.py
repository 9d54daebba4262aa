#!/usr/bin/env python3
"""Runs the whole macro at the typical corner and prints every word written and read."""

import glob
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.benches import function_pattern  # noqa: E402
from twinport.readback import SAMPLE_AFTER_NS  # noqa: E402
from twinport.waveform import WaveformError, load_wrdata, value_at  # noqa: E402

RESULT = "build/signoff/twinport.sim.function/spec/function/tt/function.data"


def read_word(waves, port, edge_ns, supply):
    bits = []
    for bit in range(4):
        level = value_at(waves["time"], waves[f"v(q{port}{bit})"], (edge_ns + SAMPLE_AFTER_NS) * 1e-9)
        bits.append("1" if level > 0.8 * supply else "0" if level < 0.2 * supply else "x")
    return "".join(reversed(bits))


def main():
    run = subprocess.run(["signoff", "sim", "signoff/twinport.toml", "function", "--corner", "tt"], cwd=ROOT)
    found = glob.glob(str(ROOT / RESULT))
    if run.returncode != 0 or not found:
        print("demo: the function run failed", file=sys.stderr)
        return 1
    return show(found[0])


def show(path):

    pattern = function_pattern()
    names = ["vdd"] + [f"q{port}{bit}" for port in "ab" for bit in range(4)] + ["xmacro.rst_n_int", "xmacro.clamp"]
    try:
        waves = load_wrdata(path, [f"v({name})" for name in names])
    except WaveformError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    supply = value_at(waves["time"], waves["v(vdd)"], 1e-9)

    judged = {(access.port, access.edge_ns) for access in pattern.reads}
    expected = {(access.port, access.edge_ns): access.value for access in pattern.reads + pattern.collisions}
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
            word = read_word(waves, port, edge, supply)
            if (port, edge) in judged:
                result = "ok" if word == f"{expected[(port, edge)]:04b}" else f"wrong, {expected[(port, edge)]:04b} expected"
            else:
                result = "collision, not judged"
            print(f"{edge:8g}  {port:4}  read    {access.row:3d}  {access.word:4d}  {'':4}  {word}  {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
