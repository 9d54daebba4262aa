#!/usr/bin/env python3
"""coupling: port B writes the inverse into port A's read column on another row while port A reads.

The slice holds both ports' logic, timer, row decoder and delay line and the
bias mirror. Bit 2 is drawn on each port: its four columns of the extracted
array with their wire, precharge, column mux, write driver and sense
amplifier. The other three bits are lumped loads.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.benches import CODES_FIRST_NS, initial_content  # noqa: E402
from twinport.coupling import (CODES, WORST_WORD, coupled_read, coupling_delays, coupling_pattern,  # noqa: E402
                               uncovered, window_pattern, wrong_reads, wrong_writes)
from twinport import slices  # noqa: E402
from twinport.pattern import IREF_PIN_FF, column, port_stimulus, source  # noqa: E402
from twinport.read_timing import stale_rows  # noqa: E402
from twinport.waveform import load_wrdata  # noqa: E402

SLICE_BIT = 2
BITS_JUDGED = (SLICE_BIT,)

# against reltol 1e-4 at tt, 3e-4 moved SAE by up to 3 ps and the least split by 0.9 mV and
# cut the sweep from 15.3 to 10.6 CPU minutes; 1e-3 lowered the least split by 8.9 mV
OPTIONS = ".option klu method=gear reltol=3e-4"
MAX_STEP = "0.5n"


def stimulus(pattern, supply):
    lines = slices.supplies(pattern, supply, IREF_PIN_FF)
    for port in "ab":
        for name, points in port_stimulus(pattern, port, supply).items():
            lines += source(name, points)
    return lines


def probes(pattern):
    """Saved nodes as (label, node): clocks, port A's window and dataline, Q, port B's bitlines, written cells."""
    bit = SLICE_BIT
    index = column(bit, WORST_WORD)
    names = [(name, name) for name in ("clka", "clkb", "pre_n_a", "sae_a", f"dl_a{bit}", f"dlb_a{bit}",
                                       f"qa{bit}", f"bl_b{index}", f"blb_b{index}")]
    rows = sorted({access.row for _, _, access in pattern.cycles if access is not None and access.kind == "write"})
    names += [(f"r{row}c{index}", slices.cell_node(row, index)) for row in rows]
    return names


def deck(title, notes, pattern, supply, saved, data):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vectors = " ".join(f"v({node})" for _, node in saved)
    lines = [title] + [f"* {note}" for note in notes] + [f".include {header}", f".include {netlist}", ""]
    lines += stimulus(pattern, supply) + [""]
    lines += (slices.array_slice(netlist, SLICE_BIT) + [""] + slices.array_instance(SLICE_BIT)
              + slices.other_columns(SLICE_BIT) + [""])
    for port in "ab":
        lines += slices.port_path(port, SLICE_BIT)
    lines += slices.shared_wires() + [""]
    lines += slices.preloads(pattern, supply, SLICE_BIT)
    lines += ["", OPTIONS, f".tran 50p {pattern.stop_ns:.1f}n 0 {MAX_STEP} uic",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {vectors}", "run", f"wrdata {data} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def simulate(folder, name, text, pattern, saved):
    """One ngspice run of the deck, its waves by label; a run that fails or stops short raises."""
    (folder / f"{name}.sp").write_text(text)
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    before = cpu_minutes()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    print(f"{name}: {cpu_minutes() - before:.1f} CPU minutes", file=sys.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    loaded = load_wrdata(data, [f"v({node})" for _, node in saved])
    waves = {"time": loaded["time"]} | {label: loaded[f"v({node})"] for label, node in saved}

    # ngspice goes on to wrdata after a transient that gave up
    end = waves["time"][-1] * 1e9
    if end < pattern.stop_ns - 1e-3:
        raise RuntimeError(f"{name} transient ended at {end:.2f} ns, short of {pattern.stop_ns:.1f} ns, see {name}.log")
    return waves


def check_pattern(pattern, coupled):
    stale = stale_rows(pattern, [access for _, access in coupled])
    if stale:
        edges = ", ".join(f"{access.port} at {access.edge_ns:g} ns" for access in stale)
        raise RuntimeError(f"coupled reads without a row change before them: {edges}")


def run_pattern(folder, name, title, notes, pattern, coupled, supply):
    check_pattern(pattern, coupled)
    saved = probes(pattern)
    text = deck(title, notes, pattern, f"{supply:g}", saved, f"{name}.data")
    waves = simulate(folder, name, text, pattern, saved)
    found_reads = wrong_reads(waves, pattern.reads, supply, BITS_JUDGED)
    found_cells = wrong_writes(pattern, waves, supply, BITS_JUDGED)
    for access, bit, expected, level in found_reads:
        print(f"{name}: port {access.port} read row {access.row} word {access.word} at {access.edge_ns:g} ns "
              f"(code {access.trim}), bit {bit} at {level:.3f} V for {expected}", file=sys.stderr)
    for row, index in found_cells:
        print(f"{name}: port B's write left cell r{row}c{index} off its rail", file=sys.stderr)
    return waves, len(found_reads) + len(found_cells)


def run(folder, supply):
    initial = initial_content()
    pattern, coupled = window_pattern(initial, CODES_FIRST_NS)
    waves, window_errors = run_pattern(
        folder, "window", f"coupling window: port A's sensing window at codes {CODES[0]} and {CODES[1]}",
        ["port A reads word 3 of rows 15 and 0 beside port B's undelayed write of the inverse into word 3",
         "benches/coupling.py takes the window and port B's bitline fall from it"],
        pattern, coupled, supply)
    delays = coupling_delays(pattern, coupled, waves, supply, BITS_JUDGED)
    for code, values in delays.items():
        print(f"code {code}: delays of port B (ns) " + " ".join(f"{delay:.3f}" for delay in values), file=sys.stderr)

    pattern, coupled = coupling_pattern(initial, delays, CODES_FIRST_NS)
    waves, errors = run_pattern(
        folder, "sweep", f"coupling sweep: port B writes the inverse across port A's read at codes {CODES[0]} and "
        f"{CODES[1]}",
        ["port B's edge delayed so that its bitline fall crosses port A's sensing window",
         "benches/coupling.py prints coupling_errors and coupling_split_mv"],
        pattern, coupled, supply)
    errors += window_errors

    halves, least = set(), float("inf")
    for delay, access in coupled:
        fall, release, sense, split = coupled_read(waves, access, delay, supply, BITS_JUDGED)
        least = min(least, split)
        if release <= fall <= sense:
            halves.add((access.trim, access.row, fall >= (release + sense) / 2))
        print(f"code {access.trim}, delay {delay:.3f} ns, row {access.row}: B's bitline fall {fall * 1e9:.3f} ns, "
              f"A's precharge release {release * 1e9:.3f} ns, SAE {sense * 1e9:.3f} ns, "
              f"split {split * 1e3:.1f} mV", file=sys.stderr)

    # a sweep that missed part of the window has not tested the case, so it can show
    # wrong bits but cannot show that there are none
    missed = uncovered(coupled, halves)
    for code, row in missed:
        print(f"port B's bitline fall did not land in both halves of port A's window on the reads of row {row} "
              f"at code {code}", file=sys.stderr)
    if missed and not errors:
        print("coupling not judged: no wrong bit in a sweep that missed part of the window", file=sys.stderr)
        return 1
    print(f"coupling_errors = {errors}")
    print(f"coupling_split_mv = {least * 1e3:.2f}")
    return 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        return run(folder, supply)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
