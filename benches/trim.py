#!/usr/bin/env python3
"""Production trim of the sense delay on transistors, then a read at the kept code.

Run by signoff once per corner and sample, in $SIGNOFF_DIR.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.pattern import BITS, ROWS, WORDS, Pattern, preload, read, stimulus, write  # noqa: E402
from twinport.trim import CODES, TrimFailure, keep_code  # noqa: E402
from twinport.waveform import crossing, load_wrdata, value_at, worst_split  # noqa: E402

TRIM_VDD = 1.08
WORST_ROW, WORST_WORD = 15, 3
NEAR_ROW = 7
PATTERN = 0x5
SAMPLE_AFTER_NS = 9.0


def content(value):
    words = {(row, word): (row * 7 + word * 5 + 3) % 16 for row in range(ROWS) for word in range(WORDS)}
    words[(WORST_ROW, WORST_WORD)] = value
    words[(WORST_ROW, 0)] = value ^ 0xF
    return words


def worst_word_pair(pattern, value):
    """Both values on both ports, each read beside a write of the other port.

    Port b's reads share their column with port a's write of opposite data to
    another row, the strongest bitline coupling the address map allows.
    """
    inverse = value ^ 0xF
    pattern.cycle(read(WORST_ROW, WORST_WORD), write(WORST_ROW, 2, inverse))
    pattern.cycle(write(NEAR_ROW, WORST_WORD, inverse), read(WORST_ROW, WORST_WORD))
    pattern.cycle(write(WORST_ROW, WORST_WORD, inverse), write(WORST_ROW, 1, value))
    pattern.cycle(read(WORST_ROW, WORST_WORD), write(WORST_ROW, 2, value))
    pattern.cycle(write(NEAR_ROW, WORST_WORD, value), read(WORST_ROW, WORST_WORD))
    return inverse


def search_pattern():
    pattern = Pattern(content(PATTERN), trim=0)
    value = PATTERN
    for code in range(CODES):
        if code:
            pattern.set_trim(code)
        value = worst_word_pair(pattern, value)
    return pattern


def read_pattern(code):
    pattern = Pattern(content(PATTERN), trim=code)
    # both outputs start from the inverse, so every bit of the first reads moves
    pattern.cycle(read(WORST_ROW, 0), read(WORST_ROW, 0))
    worst_word_pair(pattern, PATTERN)
    return pattern


def probes():
    names = [f"q{port}{bit}" for port in "ab" for bit in range(BITS)]
    names += ["clka", "clkb", "xmacro.sae_a", "xmacro.sae_b"]
    names += [f"xmacro.{line}_{port}{bit}" for port in "ab" for bit in range(BITS) for line in ("dl", "dlb")]
    return names


def deck(pattern, supply, data_file):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = ["trim: sense delay search and read", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'twinport.spice'}"]
    lines += stimulus(pattern, supply=supply)
    lines += preload(pattern.initial, supply=supply)
    lines += [".option klu method=gear reltol=1e-3", f".tran 5p {pattern.stop_ns:.1f}n", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({name})" for name in probes()), "run",
              f"wrdata {data_file} " + " ".join(f"v({name})" for name in probes()), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, pattern, supply, folder):
    deck_file = folder / f"{name}.sp"
    data_file = folder / f"{name}.data"
    deck_file.write_text(deck(pattern, supply, data_file.name))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_file}, see {name}.log")
    waves = load_wrdata(data_file, [f"v({name})" for name in probes()])
    return {key.removeprefix("v(").removesuffix(")"): value for key, value in waves.items()}


def bit_errors(waves, pattern, supply):
    """Wrong Q bits per trim code, sampled just before the next edge."""
    errors = {}
    for access in pattern.reads:
        for bit in range(BITS):
            level = value_at(waves["time"], waves[f"q{access.port}{bit}"], (access.edge_ns + SAMPLE_AFTER_NS) * 1e-9)
            wrong = (level > supply / 2) != bool((access.value >> bit) & 1)
            errors[access.trim] = errors.get(access.trim, 0) + int(wrong)
    return errors


def read_figures(waves, pattern, supply):
    """Clock to Q of every bit that moves, and the split at the StrongARM gates at SAE."""
    time = waves["time"]
    access_times, splits, previous = [], {}, {}
    for access in pattern.reads:
        edge = access.edge_ns * 1e-9
        end = edge + 10e-9
        clock = crossing(time, waves[f"clk{access.port}"], supply / 2, True, edge - 1e-9, end)
        sense = crossing(time, waves[f"xmacro.sae_{access.port}"], supply / 2, True, clock, end)
        for bit in range(BITS):
            stored = (access.value >> bit) & 1
            q = waves[f"q{access.port}{bit}"]
            if previous.get((access.port, bit)) not in (None, stored):
                valid = crossing(time, q, supply / 2, bool(stored), clock, end)
                access_times.append(valid - clock)
            previous[(access.port, bit)] = stored
            dl = value_at(time, waves[f"xmacro.dl_{access.port}{bit}"], sense)
            dlb = value_at(time, waves[f"xmacro.dlb_{access.port}{bit}"], sense)
            # a stored 1 discharges the bar line
            line = f"{'blb' if stored else 'bl'}_{access.port}"
            split = (dl - dlb) if stored else (dlb - dl)
            splits[line] = min(splits.get(line, float("inf")), split)
    if not access_times:
        raise RuntimeError("no read moved Q, so no access time was taken")
    return max(access_times), splits


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    search = search_pattern()
    waves = simulate("search", search, f"{TRIM_VDD}", folder)
    errors = bit_errors(waves, search, TRIM_VDD)
    passes = [errors.get(code, 1) == 0 for code in range(CODES)]
    print("search_errors = " + " ".join(str(errors.get(code, -1)) for code in range(CODES)), file=sys.stderr)
    try:
        code = keep_code(passes)
    except TrimFailure as failure:
        print(f"trim failed: {failure}; errors per code {errors}", file=sys.stderr)
        return 1

    check = read_pattern(code)
    waves = simulate("read", check, "{vdd}", folder)
    access_s, splits = read_figures(waves, check, supply)
    split_v, balance = worst_split(splits)
    pattern_errors = sum(bit_errors(waves, check, supply).values())
    print(f"code = {code}")
    print(f"read_access_ns = {access_s * 1e9:.4f}")
    print(f"split_mv = {split_v * 1e3:.2f}")
    print(f"split_balance = {balance:.4f}")
    print(f"pattern_errors = {pattern_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
