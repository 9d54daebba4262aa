#!/usr/bin/env python3
"""model: the split model fitted from block runs at the corner, against a transistor read of the whole macro.

Three block runs give the model's parameters: a DC sweep of one cell with both
wordlines swept together (Iread against VBL and VWL, each side of the cell),
a transient of the drawn array's column 15 behind its precharge, mux and
amplifier with a sink of the cell's read current on each line in turn (CBL and
the mux time constant), and port A's logic, timer, row decoder, delay line and
bias reading row 15 at every code (SAE and row 15's wordline from the dummy row
gate). The parameters go to model_parameters.json. A whole-macro transient at
the corner's VDD then steps TRIM up from code 0, two reads of row 15 word 3 on
port A a code with port B writing the same row, paused after each code as the
trim search is, and runs one code past the first pass. Prints split_error_pct
over the first passing code and the kept code, both splits at each, the delay
of each code and the fitted parameters. Every corner, one sample; 2.2 to 2.5 CPU
minutes of block runs (the timing run 1.9 to 2.2) and 7.1 to 7.6 of the whole-macro
transient at tt and ss on a shared machine.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402
from twinport.benches import CODES_FIRST_NS, initial_content  # noqa: E402
from twinport.model import (ModelError, NodeCurrent, ReadCurrent, ReadPath, Wordline, save,  # noqa: E402
                            split_error_pct, weaker)
from twinport.paused import PausedRun  # noqa: E402
from twinport.pattern import (BIAS_PRELOAD_V, BITS, PERIOD_NS, POWER_UP_NS, ROWS, Pattern, column,  # noqa: E402
                              port_stimulus, preload, read, source, write)
from twinport.read_timing import read_timing, stale_rows  # noqa: E402
from twinport.readback import check_awake, misses  # noqa: E402
from twinport.trim import CODES, TrimFailure, keep_code  # noqa: E402
from twinport.waveform import WaveformError, crossing, load_wrdata  # noqa: E402

ROW, WORD = trim_bench.WORST_ROW, trim_bench.WORST_WORD
OTHER_ROW = trim_bench.OTHER_ROW
NEIGHBOUR_WORD = trim_bench.NEIGHBOUR_WORD
FIRST_COLUMN = column(BITS - 1, 0)

SWEEP_STEP_V = 0.01
WORDLINE_STEP_V = 0.04
WORDLINE_GRID_S = 2e-12

# precharge holds both lines until PRECHARGE_OFF_NS, because under uic the floating lines
# came out of the first ps 0.1 V above the supply; the sink then runs for 0.4 ns on each
# line in turn, enough to take it 0.3 V below the supply
PRECHARGE_OFF_NS = 0.2
SINK_ON_NS = ((0.3, 0.7), (0.8, 1.2))
BITLINE_STOP_NS = 1.25
CAP_WINDOW_V = (0.05, 0.25)
LAG_LEVEL_V = 0.15


def header_lines(title, notes):
    return [title] + [f"* {note}" for note in notes] + [
        f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", ""]


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    before = trim_bench.cpu_minutes()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    print(f"{name}: {trim_bench.cpu_minutes() - before:.2f} CPU minutes", file=sys.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")


def load_table(path, names):
    """Columns of a wrdata file whose first column is a sweep rather than time."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise WaveformError(f"{path}: header {header} does not name {names}")
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not len(data):
        raise WaveformError(f"{path}: rows are not all {len(names) + 1} columns")
    return {name: data[:, index + 1] for index, name in enumerate(names)}


# cell sweep

def cell_deck(supply):
    lines = header_lines("model cell: read current of one cell against bitline and both wordlines", [
        "xq holds 0 on q and is read on bl_a, xqb holds 0 on qb and is read on blb_a",
        "the other three lines of each cell sit at vdd; benches/model.py fits Iread(VBL, VWL)"])
    lines += ["vdd vdd 0 {vdd}", "vwl wl 0 dc 0", "vsweep sweep 0 dc 0",
              "vmeas_q sweep bl_q dc 0", "vmeas_qb sweep blb_qb dc 0",
              "xq wl wl bl_q vdd vdd vdd vdd 0 0 twinport_bitcell",
              "xqb wl wl vdd blb_qb vdd vdd vdd 0 0 twinport_bitcell",
              ".nodeset v(xq.q)=0 v(xq.qb)={vdd} v(xqb.q)={vdd} v(xqb.qb)=0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc vsweep 0 {supply:.4f} {SWEEP_STEP_V} vwl 0 {supply:.4f} {WORDLINE_STEP_V}",
              "wrdata cell.data v(sweep) v(wl) i(vmeas_q) i(vmeas_qb) v(xq.q) v(xqb.qb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(folder, supply):
    run_ngspice(folder, "cell", cell_deck(supply))
    names = ["v(sweep)", "v(wl)", "i(vmeas_q)", "i(vmeas_qb)", "v(xq.q)", "v(xqb.qb)"]
    table = load_table(folder / "cell.data", names)
    bitline = np.round(table["v(sweep)"], 6)
    points = len(np.unique(bitline))
    if len(bitline) % points:
        raise WaveformError(f"the cell sweep holds {len(bitline)} points, not a whole number of {points}")
    shape = (len(bitline) // points, points)
    wordline = table["v(wl)"].reshape(shape)[:, 0]
    # the node that stores 0 must stay below half supply, or the sweep flipped the cell
    for node in ("v(xq.q)", "v(xqb.qb)"):
        if table[node].max() > supply / 2:
            raise WaveformError(f"the cell flipped during the sweep ({node} reached {table[node].max():.3f} V)")
    sides = [ReadCurrent(bitline[:points], wordline, table[name].reshape(shape))
             for name in ("i(vmeas_q)", "i(vmeas_qb)")]
    return sides


# charge of the storage node

# the cell's wordlines start NODE_LEAD_S into the transient, at the level they hold at the table's start
NODE_LEAD_S = 0.1e-9
NODE_STEP_S = 1e-12


def node_deck(supply, wordline, side):
    """One cell holding 0 on the read side, both wordlines following VWL(t), all four lines held at VDD."""
    read_line, other_line = ("bl_a", "blb_a") if side == 0 else ("blb_a", "bl_a")
    low, high = ("q", "qb") if side == 0 else ("qb", "q")
    points = " ".join(f"{(time - wordline.time_s[0] + NODE_LEAD_S) * 1e9:.4f}n {volts:.5f}"
                      for time, volts in zip(wordline.time_s, wordline.volts))
    stop = wordline.time_s[-1] - wordline.time_s[0] + NODE_LEAD_S
    lines = header_lines("model node: current of the read line while the wordline rises, one cell", [
        f"the cell holds 0 on {low}; {read_line} is read and {other_line} is the other line of the pair",
        "both wordlines follow row 15's wordline from the timing run; benches/model.py takes Inode(t)"])
    lines += ["vdd vdd 0 {vdd}", f"vwl wl 0 pwl(0 {wordline.volts[0]:.5f} {points})",
              f"vread vdd {read_line} dc 0", f"vother vdd {other_line} dc 0",
              "xcell wl wl bl_a blb_a vdd vdd vdd 0 0 twinport_bitcell",
              f".nodeset v(xcell.{low})=0 v(xcell.{high})={{vdd}}",
              ".option klu method=gear reltol=1e-4",
              f".tran {NODE_STEP_S * 1e12:g}p {stop * 1e9:.4f}n 0 {NODE_STEP_S * 1e12:g}p", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              "wrdata node.data v(wl) i(vread) i(vother)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_current(folder, supply, wordline, cell, side):
    """Inode on the wordline's time grid: the read line's current beyond Iread(VDD, VWL), less the other line's."""
    run_ngspice(folder, "node", node_deck(supply, wordline, side))
    waves = load_wrdata(folder / "node.data", ["v(wl)", "i(vread)", "i(vother)"])
    time = waves["time"] + wordline.time_s[0] - NODE_LEAD_S
    if time[-1] < wordline.time_s[-1] - NODE_STEP_S:
        raise WaveformError(f"the node transient ended {(wordline.time_s[-1] - time[-1]) * 1e12:.1f} ps short")
    steady = np.array([cell(supply, level) for level in waves["v(wl)"]])
    excess = waves["i(vread)"] - steady - waves["i(vother)"]
    return NodeCurrent(wordline.time_s, np.interp(wordline.time_s, time, excess))


# bitline load

def array_pins(port_a_lines):
    pins = ["0"] * (2 * ROWS)
    for line in ("bl_a", "blb_a"):
        pins += [port_a_lines.get(f"{line}{index}", "vdd") for index in range(ROWS)]
    pins += ["vdd"] * (2 * ROWS)
    return pins + ["vdd", "0", "0"]


def bitline_deck(current_a):
    selected = {f"{line}_a{FIRST_COLUMN + index}": f"{line}{index}"
                for line in ("bl", "blb") for index in range(4)}
    pins = array_pins(selected)
    (on_bl, off_bl), (on_blb, off_blb) = SINK_ON_NS
    sink = f"{current_a:.4e}"
    lines = header_lines("model bitline: load of the read bitline with the column mux and amplifier", [
        "the drawn array with every wordline low, bit 3 behind its precharge, mux (word 3) and amplifier",
        "precharge lets go, then the cell's read current is sunk from bl3 and then blb3;",
        "benches/model.py takes CBL and the mux lag"])
    lines += ["vdd vdd 0 {vdd}", f"vpre pre_n 0 pwl(0 0 {PRECHARGE_OFF_NS}n 0 {PRECHARGE_OFF_NS + 0.05}n {{vdd}})", "vsel_on rsel_on 0 dc 0", "vsel_off rsel_off 0 dc {vdd}",
              "vwsel wsel 0 dc 0", "vsae sae 0 dc 0", "rwd vdd wd 200", "rwdb vdd wdb 200"]
    array = ["xarray"]
    for start in range(0, len(pins), 16):
        array.append("+ " + " ".join(pins[start:start + 16]))
    lines += array[:-1] + [array[-1] + " twinport_array"]
    lines += [f"xpre{index} pre_n bl{index} blb{index} vdd twinport_precharge" for index in range(4)]
    lines += ["xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rsel_off rsel_off rsel_off rsel_on wsel wsel wsel wsel",
              "+ dl dlb wd wdb vdd 0 twinport_colmux", "xsense dl dlb sae q vdd 0 twinport_sense", "cq q 0 10f",
              f"isink_bl bl3 0 pwl(0 0 {on_bl}n 0 {on_bl + 0.02}n {sink} {off_bl}n {sink} {off_bl + 0.02}n 0)",
              f"isink_blb blb3 0 pwl(0 0 {on_blb}n 0 {on_blb + 0.02}n {sink} {off_blb}n {sink} "
              f"{off_blb + 0.02}n 0)"]
    lines += [line.replace("xmacro.", "") for line in preload(initial_content())]
    lines += [f".ic v({node})={{vdd}}" for node in ["dl", "dlb"] + [f"{line}{index}" for index in range(4)
                                                                    for line in ("bl", "blb")]]
    saved = "v(bl3) v(blb3) v(dl) v(dlb)"
    lines += [".option klu method=gear reltol=1e-4", f".tran 2p {BITLINE_STOP_NS}n 0 5p uic", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}", "run",
              f"wrdata bitline.data {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bitline_load(folder, supply, current_a):
    """(capacitance in F, mux lag in s) of each line, bl3 then blb3."""
    run_ngspice(folder, "bitline", bitline_deck(current_a))
    waves = load_wrdata(folder / "bitline.data", ["v(bl3)", "v(blb3)", "v(dl)", "v(dlb)"])
    time = waves["time"]
    loads = []
    for (on, off), line, data in zip(SINK_ON_NS, ("v(bl3)", "v(blb3)"), ("v(dl)", "v(dlb)")):
        begin, end = on * 1e-9, off * 1e-9
        high, low = (supply - level for level in CAP_WINDOW_V)
        first = crossing(time, waves[line], high, False, begin, end)
        second = crossing(time, waves[line], low, False, begin, end)
        capacitance = current_a * (second - first) / (high - low)
        lag = (crossing(time, waves[data], supply - LAG_LEVEL_V, False, begin, end)
               - crossing(time, waves[line], supply - LAG_LEVEL_V, False, begin, end))
        loads.append((capacitance, max(lag, 0.0)))
    return loads


# timing of port a

def timing_reads():
    """(row, code) of each read: one that settles the path, then row 0 and row 15 at each code."""
    return [(OTHER_ROW, 0)] + [(row, code) for code in range(CODES) for row in (OTHER_ROW, ROW)]


def timing_pattern():
    # no sleep block here, so the first edge waits only for the bias preload
    pattern = Pattern(initial_content(), trim=0, start_ns=CODES_FIRST_NS)
    for row, code in timing_reads():
        if code != pattern.trim:
            pattern.set_trim(code)
        pattern.cycle(read(row, WORD))
    return pattern


def timing_deck(pattern):
    lines = header_lines("model timing: SAE and the row 15 wordline of port a against the trim code", [
        "port logic, timer, row decoder, delay line and bias as in the top netlist, the array's load lumped",
        "a settling read, then rows 0 and 15 of word 3 at each code; benches/model.py takes both from the dummy row gate"])
    lines += ["vdd vdd 0 {vdd}", "iref 0 iref dc 10u", "riref iref 0 10meg",
              f"ciref iref 0 {trim_bench.IREF_PIN_FF}f", "xbias iref vbn vbn_b 0 twinport_bias", "cvbn vbn 0 10f", "cvbn_b vbn_b 0 10f"]
    for bit in range(3):
        lines += source(f"trim{bit}", [(time, "{vdd}" if (code >> bit) & 1 else "0")
                                       for time, code in pattern.trim_steps])
    lines += source("rst_n", [(0.0, "0"), (2.0, "{vdd}")])
    lines.append("vclamp clamp 0 dc 0")
    for name, points in port_stimulus(pattern, "a").items():
        lines += source(name, points)
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += ["xport clka rst_n clr_n cea wea addra5 addra4 addra3 addra2 addra1 addra0 da3 da2 da1 da0 go we_q",
              "+ row3 row2 row1 row0 col3 col2 col1 col0 d_q3 d_q2 d_q1 d_q0 vdd 0 twinport_port",
              "xtimer clka go we_q done sae dwl rst_n col0 col1 col2 col3 pre_n wlen wl_on rsel_n0 rsel_n1",
              "+ rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 wren clk_n arm clr_n vdd 0 twinport_timer",
              f"xrowdec row3 row2 row1 row0 wlen clamp {wordlines} dwl vdd 0 twinport_rowdec",
              "xdelay wl_on we_q clk_n arm trim2 trim1 trim0 vbn sae done vdd 0 twinport_delay", "",
              "* loads of the macro, lumped on kit devices: 16 precharge blocks, 4 muxes, 4 amplifiers and",
              "* 4 write drivers, 32 pass-gate gates and 32 fF of wire a wordline, long wires of the port"]
    lines += ["xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=32",
              "xeq_load vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16",
              "xsae_tail 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u m=4",
              "xsae_reset_out vdd sae vdd vdd sg13_lv_pmos w=1.5u l=0.13u m=8",
              "xsae_reset_in vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u m=8"]
    for word in range(4):
        lines += [f"xrsel_load{word} vdd rsel_n{word} vdd vdd sg13_lv_pmos w=1.2u l=0.13u m=8",
                  f"xwsel_load{word} vdd wsel{word} vdd 0 sg13_lv_nmos w=1u l=0.13u m=8"]
    for row in range(ROWS):
        lines += [f"xwl{row}_load vdd wl{row} 0 0 sg13_lv_nmos w=0.15u l=0.13u m=32", f"cwl{row} wl{row} 0 32f"]
    for node, femto in [("pre_n", 26), ("wlen", 13), ("sae", 13), ("wren", 13)]:
        lines.append(f"c{node} {node} 0 {femto}f")
    for word in range(4):
        lines += [f"crsel_n{word} rsel_n{word} 0 13f", f"cwsel{word} wsel{word} 0 13f"]
    lines += [f".ic v(xrowdec.wl{row}_n)={{vdd}} v(wl{row})=0" for row in range(ROWS)]
    lines += [".ic v(xrowdec.dummy_n)={vdd} v(pre_n)={vdd} v(wlen)=0 v(wren)=0",
              f".ic v(vbn)={BIAS_PRELOAD_V} v(vbn_b)={BIAS_PRELOAD_V} v(iref)={BIAS_PRELOAD_V}"]
    saved = f"v(clka) v(xrowdec.dummy_n) v(dwl) v(wl{ROW}) v(sae)"
    lines += [".option klu method=gear reltol=1e-4", f".tran 10p {pattern.stop_ns:.1f}n 0 0.1n uic", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}", "run",
              f"wrdata timing.data {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sense_timing(folder, supply):
    """SAE of each code after the dummy row gate on row 15 (s), and row 15's wordline in the code 7 read.

    The dummy wordline reached half supply 62 ps after its gate at tt, and
    row 15 of the whole macro 76 ps after it, so the model takes row 15's own
    driver with the array's load lumped on it rather than the dummy.
    """
    pattern = timing_pattern()
    run_ngspice(folder, "timing", timing_deck(pattern))
    waves = load_wrdata(folder / "timing.data", ["v(clka)", "v(xrowdec.dummy_n)", "v(dwl)", f"v(wl{ROW})", "v(sae)"])
    time = waves["time"]
    trim_bench.check_reached(waves, pattern.stop_ns, "timing")
    half = supply / 2
    sense, gates = {}, {}
    for (edge, access, _), (row, code) in zip(pattern.cycles, timing_reads()):
        if row != ROW:
            continue
        start, end = edge * 1e-9, (edge + PERIOD_NS) * 1e-9
        gates[code] = crossing(time, waves["v(xrowdec.dummy_n)"], half, False, start, end)
        sense[code] = crossing(time, waves["v(sae)"], half, True, gates[code], end) - gates[code]
    latest = max(sense.values())
    grid = np.arange(-0.2e-9, latest + 50e-12, WORDLINE_GRID_S)
    wordline = Wordline(grid, np.interp(gates[CODES - 1] + grid, time, waves[f"v(wl{ROW})"]))
    if wordline.volts[0] > 0.1 * supply:
        raise WaveformError(f"row {ROW}'s wordline sits at {wordline.volts[0]:.3f} V before its row gate")
    for name in ("v(dwl)", f"v(wl{ROW})"):
        rise = crossing(time, waves[name], half, True, gates[CODES - 1], gates[CODES - 1] + 1e-9)
        print(f"model: {name} at half supply {(rise - gates[CODES - 1]) * 1e12:.1f} ps after the dummy row gate",
              file=sys.stderr)
    return [sense[code] for code in range(CODES)], wordline


# whole-macro read

def read_group(pattern, first):
    """Two judged reads of port A on row 15 word 3, one of each value, each after an access of row 0.

    Port B writes word 2 of row 15 beside every judged read, so both
    wordlines of the row are high as in the model's cell sweep.
    """
    if first:
        pattern.cycle(read(OTHER_ROW, WORD), read(OTHER_ROW, WORD))
    value = pattern.words[(ROW, WORD)]
    pattern.cycle(read(ROW, WORD), write(ROW, NEIGHBOUR_WORD, value ^ 0xF))
    pattern.cycle(write(OTHER_ROW, WORD, value), write(ROW, WORD, value ^ 0xF))
    pattern.cycle(read(ROW, WORD), write(ROW, NEIGHBOUR_WORD, value))
    pattern.cycle(read(OTHER_ROW, WORD), write(ROW, NEIGHBOUR_WORD, value ^ 0xF))


def read_pattern():
    pattern = Pattern(trim_bench.content(trim_bench.PATTERN), trim=0, start_ns=POWER_UP_NS)
    for code in range(CODES):
        if code:
            pattern.set_trim(code)
        read_group(pattern, code == 0)
    return pattern


def judged(pattern, code):
    return [access for access in pattern.reads
            if access.port == "a" and (access.row, access.word) == (ROW, WORD) and access.trim == code]


def read_probes():
    names = [f"q{port}{bit}" for port in "ab" for bit in range(BITS)]
    names += ["clka", "xmacro.sae_a", "xmacro.rst_n_int", "xmacro.clamp", "xmacro.xrowdec_a.dummy_n",
              f"xmacro.wl_a{ROW}"]
    names += [f"xmacro.{line}_a{bit}" for bit in range(BITS) for line in ("dl", "dlb")]
    return names


def group_end_ns(pattern, code):
    return max(access.edge_ns for access in judged(pattern, code)) + PERIOD_NS - 0.5


def report_timing(waves, reads, supply):
    """Wordline and SAE of the macro's reads after the dummy row gate, beside the block run's."""
    time, half = waves["time"], supply / 2
    for access in reads:
        start, end = access.edge_ns * 1e-9, (access.edge_ns + PERIOD_NS / 2) * 1e-9
        gate = crossing(time, waves["xrowdec_a.dummy_n"], half, False, start, end)
        wordline = crossing(time, waves[f"wl_a{ROW}"], half, True, start, end)
        sense = crossing(time, waves["sae_a"], half, True, gate, end)
        print(f"macro read at {access.edge_ns:g} ns, code {access.trim}: wordline {(wordline - gate) * 1e12:.1f} ps "
              f"and SAE {(sense - gate) * 1e12:.1f} ps after the dummy row gate", file=sys.stderr)


def transistor_read(folder):
    """Lowest split at SAE of port A's judged reads at the first passing code and the kept code, in V."""
    pattern = read_pattern()
    stale = stale_rows(pattern, [access for code in range(CODES) for access in judged(pattern, code)])
    if stale:
        raise RuntimeError(f"{len(stale)} judged reads follow no access of the complement row")
    text = trim_bench.deck("model read: port A reads row 15 word 3 as TRIM steps up from code 0",
                           ["port B writes word 2 of the same row beside every judged read, at the corner's VDD",
                            "run by benches/model.py in ngspice -p, paused after each code and stopped one past the "
                            "first pass", "every corner, one sample; 7 to 8 CPU minutes at tt and ss"],
                           pattern, "{vdd}", [], trim_bench.SEARCH_MAX_STEP)
    (folder / "read.sp").write_text(text)
    names = read_probes()
    vectors = " ".join(f"v({name})" for name in names)
    supply = float(os.environ["SIGNOFF_VDD"])

    splits, errors, first_pass = {}, {}, None
    before = trim_bench.cpu_minutes()
    with PausedRun(folder, "read", vectors) as run:
        for code in range(CODES):
            stop = group_end_ns(pattern, code)
            loaded = load_wrdata(run.segment(stop, "read.data"), [f"v({name})" for name in names])
            waves = {"time": loaded["time"]} | {name.removeprefix("xmacro."): loaded[f"v({name})"] for name in names}
            trim_bench.check_reached(waves, stop, "read")
            check_awake(waves, [edge for edge, _, _ in pattern.cycles if edge < stop], supply)
            reads = judged(pattern, code)
            errors[code] = len(misses(waves, reads, supply))
            if errors[code] == 0 or first_pass is not None:
                splits[code] = min(read_timing(waves, reads, supply)[1].values())
                report_timing(waves, reads, supply)
            if first_pass is not None:
                break
            if errors[code] == 0:
                first_pass = code
    print(f"read: {trim_bench.cpu_minutes() - before:.1f} CPU minutes", file=sys.stderr)
    print("wrong bits per code: " + " ".join(str(errors.get(code, "-")) for code in range(CODES)), file=sys.stderr)
    kept = keep_code([errors.get(code) == 0 for code in range(CODES)])
    if errors.get(kept, 0):
        raise RuntimeError(f"the read at the kept code {kept} missed {errors[kept]} bits")
    return kept, splits


def run(folder, supply):
    sides = read_currents(folder, supply)
    cell = weaker(*sides, supply)
    current = cell.full(supply)
    loads = bitline_load(folder, supply, current)
    # the larger load splits last, and its own lag goes with it
    capacitance, lag = max(loads)
    sense_s, wordline = sense_timing(folder, supply)
    node = node_current(folder, supply, wordline, cell, 0 if cell is sides[0] else 1)
    print(f"model: the read line gives {node.charge() * 1e15:.3f} fC beyond the steady read current "
          f"while the wordline rises", file=sys.stderr)
    path = ReadPath(supply, cell, capacitance, lag, wordline, sense_s, node_current=node)
    save(path, folder / "model_parameters.json")
    print(f"model: Iread {sides[0].full(supply) * 1e6:.2f} uA (q side), {sides[1].full(supply) * 1e6:.2f} uA "
          f"(qb side); CBL {loads[0][0] * 1e15:.2f} fF (bl), {loads[1][0] * 1e15:.2f} fF (blb); "
          f"mux lag {loads[0][1] * 1e12:.1f} ps (bl), {loads[1][1] * 1e12:.1f} ps (blb)", file=sys.stderr)

    model_splits = path.split_at_sense()
    for code in range(CODES):
        print(f"delay_code{code}_ps = {sense_s[code] * 1e12:.1f}")
    steps = np.diff(sense_s) * 1e12
    print(f"delay_step_least_ps = {steps.min():.1f}")
    print(f"delay_step_most_ps = {steps.max():.1f}")
    print(f"read_current_ua = {current * 1e6:.3f}")
    print(f"bitline_ff = {capacitance * 1e15:.3f}")
    print(f"mux_lag_ps = {lag * 1e12:.2f}")
    print(f"node_charge_fc = {node.charge() * 1e15:.4f}")

    try:
        kept, transistor = transistor_read(folder)
    except TrimFailure as failure:
        print(f"model: the transistor read kept no code: {failure}", file=sys.stderr)
        return 1
    compared = {code: model_splits[code] for code in transistor}
    for code in sorted(transistor):
        print(f"model_split_code{code}_mv = {compared[code] * 1e3:.2f}")
        print(f"transistor_split_code{code}_mv = {transistor[code] * 1e3:.2f}")
    print(f"kept_code = {kept}")
    print(f"split_error_pct = {split_error_pct(compared, transistor):.2f}")
    return 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        return run(folder, supply)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
