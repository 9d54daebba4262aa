#!/usr/bin/env python3
"""coupling: port B writes the inverse into port A's read column on another row while port A reads.

The slice holds both ports' logic, timer, row decoder and delay line and the
bias mirror. Bit 2 is drawn on each port: its four columns of the extracted
array with their wire, precharge, column mux, write driver and sense
amplifier. The other three bits are lumped loads.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport.benches import CODES_FIRST_NS, initial_content  # noqa: E402
from twinport.coupling import (CODES, WORST_WORD, coupled_read, coupling_delays, coupling_pattern,  # noqa: E402
                               uncovered, window_pattern, wrong_reads, wrong_writes)
from twinport.pattern import (BIAS_PRELOAD_V, BITS, COLUMNS, Q_LOAD_FF, ROWS, WORDS, column,  # noqa: E402
                              port_stimulus, preload, source)
from twinport.read_timing import stale_rows  # noqa: E402
from twinport.waveform import load_wrdata  # noqa: E402

SLICE_BIT = 2
BITS_JUDGED = (SLICE_BIT,)
OTHER_BITS = [bit for bit in range(BITS) if bit != SLICE_BIT]

# against reltol 1e-4 at tt, 3e-4 moved SAE by up to 3 ps and the least split by 0.9 mV and
# cut the sweep from 15.3 to 10.6 CPU minutes; 1e-3 lowered the least split by 8.9 mV
OPTIONS = ".option klu method=gear reltol=3e-4"
MAX_STEP = "0.5n"

# 1 pF on the reference pin, as the trim bench has, which ran through where 200 fF
# stopped on a timestep too small at iref
IREF_PIN_FF = 1000

WIRES_FF = {"pre_n": 26, "wlen": 13, "sae": 13, "wren": 13}
RSEL_FF = WSEL_FF = 13
SHARED_WIRES_FF = {"vbn_a": 10, "vbn_b": 10, "trim0": 20, "trim1": 20, "trim2": 20}

SLICE_COLUMNS = [column(SLICE_BIT, word) for word in range(WORDS)]
OTHER_COLUMNS = COLUMNS - len(SLICE_COLUMNS)
ARRAY_PINS = ([f"wl_{port}{row}" for port in "ab" for row in range(ROWS)]
              + [f"{line}_{port}{index}" for port in "ab" for line in ("bl", "blb") for index in SLICE_COLUMNS])


def port_blocks(port):
    """Port logic, timer, row decoder and delay line of one port as the top netlist wires them."""
    rows = " ".join(f"wl_{port}{row}" for row in range(ROWS))
    return [
        f"xport_{port} clk{port} rst_n clr_n_{port} ce{port} we{port} "
        + " ".join(f"addr{port}{bit}" for bit in range(5, -1, -1)) + " "
        + " ".join(f"d{port}{bit}" for bit in range(BITS - 1, -1, -1))
        + f" go_{port} we_q_{port} " + " ".join(f"row_{port}{bit}" for bit in range(3, -1, -1)) + " "
        + " ".join(f"col_{port}{word}" for word in range(WORDS - 1, -1, -1)) + " "
        + " ".join(f"d_q_{port}{bit}" for bit in range(BITS - 1, -1, -1)) + " vdd 0 twinport_port",
        f"xtimer_{port} clk{port} go_{port} we_q_{port} done_{port} sae_{port} dwl_{port} rst_n "
        + " ".join(f"col_{port}{word}" for word in range(WORDS))
        + f" pre_n_{port} wlen_{port} wl_on_{port} "
        + " ".join(f"rsel_n_{port}{word}" for word in range(WORDS)) + " "
        + " ".join(f"wsel_{port}{word}" for word in range(WORDS))
        + f" wren_{port} clk_n_{port} arm_{port} clr_n_{port} vdd 0 twinport_timer",
        f"xrowdec_{port} " + " ".join(f"row_{port}{bit}" for bit in range(3, -1, -1))
        + f" wlen_{port} 0 {rows} dwl_{port} vdd 0 twinport_rowdec",
        f"xdelay_{port} wl_on_{port} we_q_{port} clk_n_{port} arm_{port} trim2 trim1 trim0 vbn_{port} sae_{port} "
        f"done_{port} vdd 0 twinport_delay",
    ]


def column_blocks(port):
    """Precharge of every column, and the mux, write driver and sense amplifier of the drawn bit."""
    lines = [f"xpre_{port}{index} pre_n_{port} bl_{port}{index} blb_{port}{index} vdd twinport_precharge"
             for index in SLICE_COLUMNS]
    bit = SLICE_BIT
    lines.append(f"xmux_{port}{bit} "
                 + " ".join(f"bl_{port}{column(bit, word)} blb_{port}{column(bit, word)}" for word in range(WORDS))
                 + " " + " ".join(f"rsel_n_{port}{word}" for word in range(WORDS))
                 + " " + " ".join(f"wsel_{port}{word}" for word in range(WORDS))
                 + f" dl_{port}{bit} dlb_{port}{bit} wd_{port}{bit} wdb_{port}{bit} vdd 0 twinport_colmux")
    lines.append(f"xwrite_{port}{bit} d_q_{port}{bit} wren_{port} wd_{port}{bit} wdb_{port}{bit} vdd 0 twinport_wdriver")
    lines.append(f"xsense_{port}{bit} dl_{port}{bit} dlb_{port}{bit} sae_{port} q{port}{bit} vdd 0 twinport_sense")
    lines.append(f"cq{port}{bit} q{port}{bit} 0 {Q_LOAD_FF}f")
    return lines


def lumped_bits(port):
    """Gate loads of the three bits that are not drawn; m sits on kit devices only."""
    count = len(OTHER_BITS)
    lines = []
    for word in range(WORDS):
        lines += [f"xrsel_load_{port}{word} vdd rsel_n_{port}{word} vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={2 * count}",
                  f"xwsel_load_{port}{word} vdd wsel_{port}{word} vdd 0 sg13_lv_nmos w=1u l=0.13u m={2 * count}"]
    lines += [f"xsae_load_tail_{port} 0 sae_{port} 0 0 sg13_lv_nmos w=2u l=0.13u m={count}",
              f"xsae_load_out_{port} vdd sae_{port} vdd vdd sg13_lv_pmos w=1.5u l=0.13u m={2 * count}",
              f"xsae_load_in_{port} vdd sae_{port} vdd vdd sg13_lv_pmos w=1u l=0.13u m={2 * count}",
              f"xwren_load_p_{port} vdd wren_{port} vdd vdd sg13_lv_pmos w=0.6u l=0.13u m={2 * count}",
              f"xwren_load_n_{port} 0 wren_{port} 0 0 sg13_lv_nmos w=2u l=0.13u m={2 * count}"]
    for bit in OTHER_BITS:
        lines += [f"xd_load_p_{port}{bit} vdd d_q_{port}{bit} vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2",
                  f"xd_load_n_{port}{bit} 0 d_q_{port}{bit} 0 0 sg13_lv_nmos w=2.3u l=0.13u"]
    return lines


def wires(port):
    lines = [f"c{node}_{port} {node}_{port} 0 {femto}f" for node, femto in WIRES_FF.items()]
    for word in range(WORDS):
        lines += [f"crsel_n_{port}{word} rsel_n_{port}{word} 0 {RSEL_FF}f",
                  f"cwsel_{port}{word} wsel_{port}{word} 0 {WSEL_FF}f"]
    return lines


def extracted_array(netlist):
    """Device and capacitor lines of twinport_array in the extracted netlist."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(".subckt twinport_array "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            return lines
        elif inside and line and line[0] in "XxCc":
            lines.append(line.split())
    raise RuntimeError(f"no extracted twinport_array in {netlist}")


def kept(node):
    cell = re.fullmatch(r"xr\d+c(\d+)_qb?", node)
    if cell:
        return int(cell.group(1)) in SLICE_COLUMNS
    line = re.fullmatch(r"blb?_[ab](\d+)", node)
    if line:
        return int(line.group(1)) in SLICE_COLUMNS
    return True


def array_slice(netlist):
    """The drawn bit's columns of the extracted array, as a subcircuit of their own.

    Their transistors and every capacitor on a kept net are taken as
    extracted. A capacitor to a net of another column goes to vss.
    """
    devices, capacitors = [], {}
    for fields in extracted_array(netlist):
        if fields[0][0] in "Xx":
            if all(kept(node) for node in fields[1:5]):
                devices.append(" ".join(fields))
            continue
        nodes = [node if kept(node) else "vss" for node in fields[1:3]]
        if nodes[0] == nodes[1] or not (kept(fields[1]) or kept(fields[2])):
            continue
        value = float(fields[3].lower().replace("f", "e-15").replace("p", "e-12"))
        pair = tuple(sorted(nodes))
        capacitors[pair] = capacitors.get(pair, 0.0) + value
    expected = 10 * ROWS * len(SLICE_COLUMNS)
    if len(devices) != expected:
        raise RuntimeError(f"the extracted slice holds {len(devices)} transistors, not {expected}")
    lines = wrapped(".subckt twinport_array_slice", ARRAY_PINS + ["vdd", "vssa", "vss"])
    lines += devices
    lines += [f"cw{index} {first} {second} {value:.4g}" for index, ((first, second), value)
              in enumerate(sorted(capacitors.items()))]
    return lines + [".ends twinport_array_slice"]


def wrapped(first, words):
    lines, current = [], first
    for word in words:
        if len(current) + len(word) > 95:
            lines.append(current)
            current = "+"
        current += " " + word
    return lines + [current]


def array_instance():
    return wrapped("xarray", ARRAY_PINS + ["vdd", "0", "0", "twinport_array_slice"])


def other_columns():
    """Wordline and precharge gate loads of the columns left out; m sits on kit devices only.

    Each cell puts two pass gates on each of its wordlines, the one on its
    low node in inversion and the one on its high node off.
    """
    count = OTHER_COLUMNS
    lines = []
    for port in "ab":
        for row in range(ROWS):
            lines += [f"xwl_on_{port}{row} 0 wl_{port}{row} 0 0 sg13_lv_nmos w=0.15u l=0.13u m={count}",
                      f"xwl_off_{port}{row} vdd wl_{port}{row} vdd 0 sg13_lv_nmos w=0.15u l=0.13u m={count}"]
        lines += [f"xpre_load_{port} vdd pre_n_{port} vdd vdd sg13_lv_pmos w=0.4u l=0.13u m={2 * count}",
                  f"xeq_load_{port} vdd pre_n_{port} vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={count}"]
    return lines


def cell_node(row, index):
    # the extracted array is flat, so a cell's nodes are named xrNcM_q and xrNcM_qb
    return f"xarray.xr{row}c{index}_q"


def preloads(pattern, supply):
    """Cells as the pattern starts, bitlines and driver inputs high, wordlines and enables low, the bias near its level."""
    lines = [line.replace("xmacro.", "") for line in preload(pattern.initial, supply=supply)
             if any(f"c{index}_q)" in line for index in SLICE_COLUMNS)]
    high = [f"{line}_{port}{index}" for port in "ab" for line in ("bl", "blb") for index in SLICE_COLUMNS]
    high += [f"{line}_{port}{SLICE_BIT}" for port in "ab" for line in ("dl", "dlb")]
    high += [f"xrowdec_{port}.{name}" for port in "ab" for name in [f"wl{row}_n" for row in range(ROWS)] + ["dummy_n"]]
    low = [f"wl_{port}{row}" for port in "ab" for row in range(ROWS)]
    low += [f"{name}_{port}" for port in "ab" for name in ("pre_n", "wlen", "wren")]
    lines += [f".ic v({node})={supply}" for node in high]
    lines += [f".ic v({node})=0" for node in low]
    lines += [f".ic v(iref)={BIAS_PRELOAD_V} v(vbn_a)={BIAS_PRELOAD_V} v(vbn_b)={BIAS_PRELOAD_V}"]
    return lines


def stimulus(pattern, supply):
    lines = [f"vdd vdd 0 {supply}", "iref 0 iref dc 10u", "riref iref 0 10meg", f"ciref iref 0 {IREF_PIN_FF}f",
             "xbias iref vbn_a vbn_b 0 twinport_bias"]
    for bit in range(3):
        points = [(time_ns, supply if (code >> bit) & 1 else "0") for time_ns, code in pattern.trim_steps]
        lines += source(f"trim{bit}", points)
    lines += source("rst_n", [(0.0, "0"), (2.0, supply)])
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
    names += [(f"r{row}c{index}", cell_node(row, index)) for row in rows]
    return names


def deck(title, notes, pattern, supply, saved, data):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vectors = " ".join(f"v({node})" for _, node in saved)
    lines = [title] + [f"* {note}" for note in notes] + [f".include {header}", f".include {netlist}", ""]
    lines += stimulus(pattern, supply) + [""]
    lines += array_slice(netlist) + [""] + array_instance() + other_columns() + [""]
    for port in "ab":
        lines += [f"* port {port}"] + port_blocks(port) + column_blocks(port) + lumped_bits(port) + wires(port)
        lines.append("")
    lines += [f"c{node} {node} 0 {femto}f" for node, femto in SHARED_WIRES_FF.items()] + [""]
    lines += preloads(pattern, supply)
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
