#!/usr/bin/env python3
"""model: the split model fitted from block runs at the corner, against the read path slice on transistors.

The slice holds port A's logic, timer, row decoder, delay line and bias, and
bit 3's four columns of the extracted array with their precharge, mux, write
driver and amplifier; the other bits are lumped. Port B's row decoder opens
row 15 beside every read with port A's wordline enable, and its precharge
holds its bitlines at the supply, so that port A's reads of row 15 are the
specification's worst read, in the state of the model's cell sweep. After a
read that settles the slice, port A reads row 0 (bit 3 holds 0) and row 15
(bit 3 holds 1) at every code from 0 to 7.

The model takes Iread(VBL, VWL) from a DC sweep of one cell with both
wordlines high, CBL and the mux lag from a transient of the drawn array's
column behind its precharge, mux and amplifier, the node charge from a cell
under the wordline, and row 15's wordline and each code's SAE from the
slice. Prints the delay and split of each code (the sense timing rows), the
model's split and the transistors' on row 15 at codes 1 to 7, split_error_pct
over them, and the slope ratio and time shift over codes 5 to 7.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twinport import slices  # noqa: E402
from twinport.benches import CODES_FIRST_NS, SLICE_FAR_ROW, SLICE_NEAR_ROW, initial_content, sense_codes_reads  # noqa: E402
from twinport.model import (MuxLag, NodeCurrent, ReadCurrent, ReadPath, Wordline, save, slope_ratio,  # noqa: E402
                            split_error_pct, time_shift, weaker)
from twinport.pattern import BITS, IREF_PIN_FF, ROWS, Pattern, column, port_stimulus, preload, read, source  # noqa: E402
from twinport.sense_codes import LABELS, code_figures, far_reads, slice_reads, steps  # noqa: E402
from twinport.trim import CODES  # noqa: E402
from twinport.waveform import WaveformError, crossing, load_wrdata  # noqa: E402

SLICE_BIT = BITS - 1
READ_WORD = 3
FIRST_COLUMN = column(SLICE_BIT, 0)
COMPARED_CODES = range(1, CODES)
SLOPE_CODES = range(5, CODES)

SWEEP_STEP_V = 0.01
WORDLINE_STEP_V = 0.04
WORDLINE_GRID_S = 2e-12

# precharge holds both lines until PRECHARGE_OFF_NS, because under uic the floating lines
# came out of the first ps 0.1 V above the supply; the sink then runs for 0.8 ns on each
# line in turn, since at ss 0.4 ns took the dataline only 0.2 V below the supply
PRECHARGE_OFF_NS = 0.2
SINK_ON_NS = ((0.3, 1.1), (1.2, 2.0))
BITLINE_STOP_NS = 2.05
# the fit takes the sink's first 0.4 ns after its 20 ps edge, where the line is within about
# 0.4 V of the supply
SINK_SETTLE_S = 30e-12
FIT_WINDOW_S = 0.4e-9
FIT_STEP_S = 1e-12
# the mux lag rose from 34 ps 10 mV below the supply to 62 ps 250 mV below it (tt, 1.08 V),
# so the model takes it against the drop
LAG_DROPS_V = (0.02, 0.05, 0.1, 0.15, 0.2, 0.25)


def header_lines(title, notes):
    return [title] + [f"* {note}" for note in notes] + [
        f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", ""]


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    before = cpu_minutes()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    print(f"{name}: {cpu_minutes() - before:.2f} CPU minutes", file=sys.stderr)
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
        "both wordlines follow row 15's wordline from the slice; benches/model.py takes Inode(t)"])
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

def bitline_pins(port_a_lines):
    pins = ["0"] * (2 * ROWS)
    for line in ("bl_a", "blb_a"):
        pins += [port_a_lines.get(f"{line}{index}", "vdd") for index in range(ROWS)]
    pins += ["vdd"] * (2 * ROWS)
    return pins + ["vdd", "0", "0"]


def bitline_deck(current_a):
    selected = {f"{line}_a{FIRST_COLUMN + index}": f"{line}{index}"
                for line in ("bl", "blb") for index in range(4)}
    pins = bitline_pins(selected)
    (on_bl, off_bl), (on_blb, off_blb) = SINK_ON_NS
    sink = f"{current_a:.4e}"
    lines = header_lines("model bitline: load of the read bitline with the column mux and amplifier", [
        "the drawn array with every wordline low, bit 3 behind its precharge, mux (word 3) and amplifier",
        "precharge lets go, then the cell's read current is sunk from bl3 and then blb3;",
        "benches/model.py takes CBL, CDL and the mux lag against the drop"])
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
    """(bitline capacitance in F, dataline capacitance in F, MuxLag) of each line, bl3 then blb3.

    The sink's current charges both sides of the mux, I = CBL dVBL/dt + CDL
    dVDL/dt, so a least-squares fit over the sink's run parts the two.
    """
    run_ngspice(folder, "bitline", bitline_deck(current_a))
    waves = load_wrdata(folder / "bitline.data", ["v(bl3)", "v(blb3)", "v(dl)", "v(dlb)"])
    time = waves["time"]
    loads = []
    for (on, off), line, data in zip(SINK_ON_NS, ("v(bl3)", "v(blb3)"), ("v(dl)", "v(dlb)")):
        begin, end = on * 1e-9, off * 1e-9
        grid = np.arange(begin + SINK_SETTLE_S, begin + FIT_WINDOW_S, FIT_STEP_S)
        falls = [-np.gradient(np.interp(grid, time, waves[name]), grid) for name in (line, data)]
        (bitline, dataline), *_ = np.linalg.lstsq(np.vstack(falls).T, np.full(len(grid), current_a), rcond=None)
        if bitline <= 0 or dataline <= 0:
            raise WaveformError(f"the bitline fit of {line} gave {bitline * 1e15:.2f} and {dataline * 1e15:.2f} fF")
        lags = [crossing(time, waves[data], supply - drop, False, begin, end)
                - crossing(time, waves[line], supply - drop, False, begin, end) for drop in LAG_DROPS_V]
        loads.append((bitline, dataline, MuxLag(LAG_DROPS_V, lags)))
    return loads


# read path slice

# 0.1 ns steps at reltol 1e-4, as the read path slice had in a bench of its own
SLICE_OPTIONS = ".option klu method=gear reltol=1e-4"
SLICE_MAX_STEP = "0.1n"
WORDLINE_GRID_S = 2e-12

READ_COLUMN = column(SLICE_BIT, READ_WORD)
NODES = {"gate": "xrowdec_a.dummy_n", "sae": "sae_a", "dl": f"dl_a{SLICE_BIT}", "dlb": f"dlb_a{SLICE_BIT}",
         "bl": f"bl_a{READ_COLUMN}", "blb": f"blb_a{READ_COLUMN}",
         "wl0": f"wl_a{SLICE_NEAR_ROW}", "wl15": f"wl_a{SLICE_FAR_ROW}", "dwl": "dwl_a", "wl_b15": f"wl_b{SLICE_FAR_ROW}"}


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def slice_pattern():
    pattern = Pattern(initial_content(), trim=0, start_ns=CODES_FIRST_NS)
    for row, code in sense_codes_reads():
        if code != pattern.trim:
            pattern.set_trim(code)
        pattern.cycle(read(row, READ_WORD))
    return pattern


def stored_bits(pattern):
    return {row: (pattern.initial[(row, READ_WORD)] >> SLICE_BIT) & 1 for row in (SLICE_NEAR_ROW, SLICE_FAR_ROW)}


def other_port():
    """Port B's timer, row decoder on row 15 and delay line, driven from port A's logic, and its precharge held on.

    A timer of its own drives port B's wordline enable, since a second row
    decoder on port A's wlen slowed the dummy row gate by about 60 ps. The
    delay line is there for its load on wl_on, without which port B's
    wordline opened about 125 ps ahead of port A's.
    """
    rows = " ".join(f"wl_b{row}" for row in range(ROWS))
    columns = " ".join(f"col_a{word}" for word in range(4))
    outputs = " ".join([f"rsel_n_b{word}" for word in range(4)] + [f"wsel_b{word}" for word in range(4)])
    lines = ["* port b",
             f"xtimer_b clka go_a we_q_a done_a sae_a dwl_b rst_n {columns} pre_n_b wlen_b wl_on_b",
             f"+ {outputs} wren_b clk_n_b arm_b clr_n_b vdd 0 twinport_timer",
             f"xrowdec_b vdd vdd vdd vdd wlen_b 0 {rows} dwl_b vdd 0 twinport_rowdec",
             "xdelay_b wl_on_b we_q_a clk_n_b arm_b trim2 trim1 trim0 vbn_b sae_b done_b vdd 0 twinport_delay"]
    lines += [f"xpre_b{index} 0 bl_b{index} blb_b{index} vdd twinport_precharge"
              for index in slices.slice_columns(SLICE_BIT)]

    # loads of port b's timer as port a's has them, so that both wordlines open together; the
    # drawn columns' precharge gates sit on vss, so their load is lumped here too
    drawn = len(slices.slice_columns(SLICE_BIT))
    lines += [f"xpre_load_drawn_b vdd pre_n_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u m={2 * drawn}",
              f"xeq_load_drawn_b vdd pre_n_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={drawn}"]
    lines += slices.select_loads("b", BITS) + slices.write_enable_loads("b", BITS)
    return lines + slices.wires("b") + [""]


def slice_deck(pattern, supply):
    netlist = os.environ["SIGNOFF_NETLIST"]
    saved = " ".join(f"v({node})" for node in NODES.values())
    lines = header_lines("model slice: port A reads rows 0 and 15 at every code beside port B's open row 15", [
        "bit 3 of the extracted array drawn in full, the other bits lumped; port B's bitlines held precharged"])
    lines += slices.supplies(pattern, supply, IREF_PIN_FF)
    for name, points in port_stimulus(pattern, "a", supply).items():
        lines += source(name, points)
    lines.append("")
    lines += (slices.array_slice(netlist, SLICE_BIT) + [""] + slices.array_instance(SLICE_BIT)
              + slices.other_columns(SLICE_BIT) + [""])
    lines += slices.port_path("a", SLICE_BIT) + other_port()
    lines += slices.shared_wires() + [""]
    lines += slices.preloads(pattern, supply, SLICE_BIT, paths="a")
    lines += ["", SLICE_OPTIONS, f".tran 10p {pattern.stop_ns:.1f}n 0 {SLICE_MAX_STEP} uic", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}", "run",
              f"wrdata slice.data {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_slice(folder, supply):
    """The slice's reads, and row 15's wordline after its dummy row gate in the code 7 read."""
    pattern = slice_pattern()
    run_ngspice(folder, "slice", slice_deck(pattern, f"{supply:g}"))
    loaded = load_wrdata(folder / "slice.data", [f"v({node})" for node in NODES.values()])
    waves = {"time": loaded["time"]} | {label: loaded[f"v({NODES[label]})"] for label in LABELS}
    end = waves["time"][-1] * 1e9
    if end < pattern.stop_ns - 1e-3:
        raise RuntimeError(f"the slice transient ended at {end:.2f} ns, short of {pattern.stop_ns:.1f} ns, see slice.log")
    reads = slice_reads(waves, stored_bits(pattern), supply)

    last = far_reads(reads)[CODES - 1]
    grid = np.arange(-0.2e-9, last.delay_s + 50e-12, WORDLINE_GRID_S)
    wordline = Wordline(grid, np.interp(last.gate_s + grid, waves["time"], waves["wl15"]))
    if wordline.volts[0] > 0.1 * supply:
        raise WaveformError(f"row {SLICE_FAR_ROW}'s wordline sits at {wordline.volts[0]:.3f} V before its row gate")
    rise = crossing(waves["time"], waves["wl15"], supply / 2, True, last.gate_s, last.gate_s + 1e-9)
    print(f"model: row {SLICE_FAR_ROW}'s wordline at half supply {(rise - last.gate_s) * 1e12:.1f} ps after the "
          f"dummy row gate", file=sys.stderr)
    return reads, wordline


def print_sense_codes(reads):
    for read_ in reads:
        print(f"row {read_.row} code {read_.code}: SAE {read_.delay_s * 1e12:.1f} ps after the dummy row gate, "
              f"split {read_.split_v * 1e3:.1f} mV", file=sys.stderr)
    figures = code_figures(reads)
    for code in range(CODES):
        delay, split = figures[code]
        print(f"delay_code{code}_ps = {delay * 1e12:.1f}")
        print(f"split_code{code}_mv = {split * 1e3:.1f}")
    print(f"code0_split_mv = {max(read_.split_v for read_ in reads if read_.code == 0) * 1e3:.1f}")
    print(f"step_least_ps = {steps(figures).min() * 1e12:.1f}")
    print(f"step_most_ps = {steps(figures).max() * 1e12:.1f}")
    for row in (SLICE_NEAR_ROW, SLICE_FAR_ROW):
        lag = min(read_.dummy_lag_s for read_ in reads if read_.row == row)
        print(f"dummy_after_row{row}_ps = {lag * 1e12:.1f}")


def run(folder, supply):
    sides = read_currents(folder, supply)
    cell = weaker(*sides, supply)
    current = cell.full(supply)
    loads = bitline_load(folder, supply, current)
    # the larger load splits last, and its own lag goes with it
    bitline, dataline, lag = max(loads, key=lambda load: load[0] + load[1])
    reads, wordline = run_slice(folder, supply)
    print_sense_codes(reads)

    far = far_reads(reads)
    sense_s = [far[code].delay_s for code in range(CODES)]
    node = node_current(folder, supply, wordline, cell, 0 if cell is sides[0] else 1)
    print(f"model: the read line gives {node.charge() * 1e15:.3f} fC beyond the steady read current "
          f"while the wordline rises", file=sys.stderr)
    path = ReadPath(supply, cell, bitline, lag, wordline, sense_s, node_current=node, dataline_f=dataline)
    save(path, folder / "model_parameters.json")
    print(f"model: Iread {sides[0].full(supply) * 1e6:.2f} uA (q side), {sides[1].full(supply) * 1e6:.2f} uA "
          f"(qb side); CBL and CDL {loads[0][0] * 1e15:.2f} and {loads[0][1] * 1e15:.2f} fF (bl), "
          f"{loads[1][0] * 1e15:.2f} and {loads[1][1] * 1e15:.2f} fF (blb)", file=sys.stderr)
    print("model: mux lag against the drop " + ", ".join(f"{drop * 1e3:.0f} mV {value * 1e12:.1f} ps"
                                                         for drop, value in zip(lag.drop_v, lag.lag_s)), file=sys.stderr)
    print(f"read_current_ua = {current * 1e6:.3f}")
    print(f"bitline_ff = {bitline * 1e15:.3f}")
    print(f"dataline_ff = {dataline * 1e15:.3f}")
    print(f"mux_lag_ps = {lag(0.05) * 1e12:.2f}")
    print(f"node_charge_fc = {node.charge() * 1e15:.4f}")

    model_splits = path.split_at_sense()
    model = {code: model_splits[code] for code in COMPARED_CODES}
    transistor = {code: far[code].split_v for code in COMPARED_CODES}
    for code in range(CODES):
        print(f"model_split_code{code}_mv = {model_splits[code] * 1e3:.2f}")
        print(f"transistor_split_code{code}_mv = {far[code].split_v * 1e3:.2f}")
    model_bitline = path.bitline_split(sense_s)
    for code in range(CODES):
        print(f"code {code}: bitline split at SAE {model_bitline[code] * 1e3:.2f} mV in the model, "
              f"{far[code].bitline_split_v * 1e3:.2f} mV on transistors", file=sys.stderr)
    print(f"split_error_pct = {split_error_pct(model, transistor):.2f}")
    times = [sense_s[code] for code in SLOPE_CODES]
    print(f"slope_ratio = {slope_ratio(times, [model_splits[code] for code in SLOPE_CODES], [transistor[code] for code in SLOPE_CODES]):.3f}")
    print(f"time_shift_ps = {time_shift(path, times, [transistor[code] for code in SLOPE_CODES]) * 1e12:.1f}")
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
