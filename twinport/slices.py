"""Slice decks: one bit's columns of the extracted array behind each port's periphery, the other bits lumped."""

import re
from pathlib import Path

from .pattern import BIAS_PRELOAD_V, BITS, COLUMNS, IREF_OHMS, Q_LOAD_FF, ROWS, WORDS, column, preload, source

WIRES_FF = {"pre_n": 26, "wlen": 13, "sae": 13, "wren": 13}
RSEL_FF = WSEL_FF = 13
SHARED_WIRES_FF = {"vbn_a": 10, "vbn_b": 10, "trim0": 20, "trim1": 20, "trim2": 20}


def slice_columns(bit):
    return [column(bit, word) for word in range(WORDS)]


def other_bits(bit):
    return [other for other in range(BITS) if other != bit]


def array_pins(bit):
    return ([f"wl_{port}{row}" for port in "ab" for row in range(ROWS)]
            + [f"{line}_{port}{index}" for port in "ab" for line in ("bl", "blb") for index in slice_columns(bit)])


def wrapped(first, words):
    lines, current = [], first
    for word in words:
        if len(current) + len(word) > 95:
            lines.append(current)
            current = "+"
        current += " " + word
    return lines + [current]


# supplies and bias

def supplies(pattern, supply, pin_ff):
    """Supply, reference pin, bias mirror, trim code and reset; the reference pin is a pad and its wire."""
    lines = [f"vdd vdd 0 {supply}", "iref 0 iref dc 10u", f"riref iref 0 {IREF_OHMS}", f"ciref iref 0 {pin_ff:g}f",
             "xbias iref vbn_a vbn_b 0 twinport_bias"]
    for bit in range(3):
        points = [(time_ns, supply if (code >> bit) & 1 else "0") for time_ns, code in pattern.trim_steps]
        lines += source(f"trim{bit}", points)
    lines += source("rst_n", [(0.0, "0"), (2.0, supply)])
    return lines


def shared_wires():
    return [f"c{node} {node} 0 {femto}f" for node, femto in SHARED_WIRES_FF.items()]


# periphery of one port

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


def column_blocks(port, bit):
    """Precharge of the drawn bit's columns, and its mux, write driver and sense amplifier."""
    lines = [f"xpre_{port}{index} pre_n_{port} bl_{port}{index} blb_{port}{index} vdd twinport_precharge"
             for index in slice_columns(bit)]
    lines.append(f"xmux_{port}{bit} "
                 + " ".join(f"bl_{port}{column(bit, word)} blb_{port}{column(bit, word)}" for word in range(WORDS))
                 + " " + " ".join(f"rsel_n_{port}{word}" for word in range(WORDS))
                 + " " + " ".join(f"wsel_{port}{word}" for word in range(WORDS))
                 + f" dl_{port}{bit} dlb_{port}{bit} wd_{port}{bit} wdb_{port}{bit} vdd 0 twinport_colmux")
    lines.append(f"xwrite_{port}{bit} d_q_{port}{bit} wren_{port} wd_{port}{bit} wdb_{port}{bit} vdd 0 twinport_wdriver")
    lines.append(f"xsense_{port}{bit} dl_{port}{bit} dlb_{port}{bit} sae_{port} q{port}{bit} vdd 0 twinport_sense")
    lines.append(f"cq{port}{bit} q{port}{bit} 0 {Q_LOAD_FF}f")
    return lines


def select_loads(port, count):
    """Mux gates of count bits on each column select; m sits on kit devices only."""
    lines = []
    for word in range(WORDS):
        lines += [f"xrsel_load_{port}{word} vdd rsel_n_{port}{word} vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={2 * count}",
                  f"xwsel_load_{port}{word} vdd wsel_{port}{word} vdd 0 sg13_lv_nmos w=1u l=0.13u m={2 * count}"]
    return lines


def write_enable_loads(port, count):
    """Write driver gates of count bits on the write enable."""
    return [f"xwren_load_p_{port} vdd wren_{port} vdd vdd sg13_lv_pmos w=0.6u l=0.13u m={2 * count}",
            f"xwren_load_n_{port} 0 wren_{port} 0 0 sg13_lv_nmos w=2u l=0.13u m={2 * count}"]


def lumped_bits(port, bit):
    """Gate loads of the three bits that are not drawn."""
    others = other_bits(bit)
    count = len(others)
    lines = select_loads(port, count)
    lines += [f"xsae_load_tail_{port} 0 sae_{port} 0 0 sg13_lv_nmos w=2u l=0.13u m={count}",
              f"xsae_load_out_{port} vdd sae_{port} vdd vdd sg13_lv_pmos w=1.5u l=0.13u m={2 * count}",
              f"xsae_load_in_{port} vdd sae_{port} vdd vdd sg13_lv_pmos w=1u l=0.13u m={2 * count}"]
    lines += write_enable_loads(port, count)
    for other in others:
        lines += [f"xd_load_p_{port}{other} vdd d_q_{port}{other} vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2",
                  f"xd_load_n_{port}{other} 0 d_q_{port}{other} 0 0 sg13_lv_nmos w=2.3u l=0.13u"]
    return lines


def wires(port):
    lines = [f"c{node}_{port} {node}_{port} 0 {femto}f" for node, femto in WIRES_FF.items()]
    for word in range(WORDS):
        lines += [f"crsel_n_{port}{word} rsel_n_{port}{word} 0 {RSEL_FF}f",
                  f"cwsel_{port}{word} wsel_{port}{word} 0 {WSEL_FF}f"]
    return lines


def port_path(port, bit):
    """A port's periphery with the drawn bit's column path and the other bits lumped."""
    return ([f"* port {port}"] + port_blocks(port) + column_blocks(port, bit) + lumped_bits(port, bit)
            + wires(port) + [""])


# the array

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


def kept(node, columns):
    cell = re.fullmatch(r"xr\d+c(\d+)_qb?", node)
    if cell:
        return int(cell.group(1)) in columns
    line = re.fullmatch(r"blb?_[ab](\d+)", node)
    if line:
        return int(line.group(1)) in columns
    return True


def array_slice(netlist, bit):
    """The drawn bit's columns of the extracted array, as a subcircuit of their own.

    Their transistors and every capacitor on a kept net are taken as
    extracted. A capacitor to a net of another column goes to vss.
    """
    columns = slice_columns(bit)
    devices, capacitors = [], {}
    for fields in extracted_array(netlist):
        if fields[0][0] in "Xx":
            if all(kept(node, columns) for node in fields[1:5]):
                devices.append(" ".join(fields))
            continue
        nodes = [node if kept(node, columns) else "vss" for node in fields[1:3]]
        if nodes[0] == nodes[1] or not (kept(fields[1], columns) or kept(fields[2], columns)):
            continue
        value = float(fields[3].lower().replace("f", "e-15").replace("p", "e-12"))
        pair = tuple(sorted(nodes))
        capacitors[pair] = capacitors.get(pair, 0.0) + value
    expected = 10 * ROWS * len(columns)
    if len(devices) != expected:
        raise RuntimeError(f"the extracted slice holds {len(devices)} transistors, not {expected}")
    lines = wrapped(".subckt twinport_array_slice", array_pins(bit) + ["vdd", "vssa", "vss"])
    lines += devices
    lines += [f"cw{index} {first} {second} {value:.4g}" for index, ((first, second), value)
              in enumerate(sorted(capacitors.items()))]
    return lines + [".ends twinport_array_slice"]


def array_instance(bit):
    return wrapped("xarray", array_pins(bit) + ["vdd", "0", "0", "twinport_array_slice"])


def other_columns(bit):
    """Wordline and precharge gate loads of the columns left out; m sits on kit devices only.

    Each cell puts two pass gates on each of its wordlines, the one on its
    low node in inversion and the one on its high node off.
    """
    count = COLUMNS - len(slice_columns(bit))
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


def preloads(pattern, supply, bit, paths="ab", decoders="ab"):
    """Cells as the pattern starts, bitlines and driver inputs high, wordlines and enables low, the bias near its level.

    paths are the ports with a timer and column path, decoders those with a row decoder.
    """
    columns = slice_columns(bit)
    lines = [line.replace("xmacro.", "") for line in preload(pattern.initial, supply=supply)
             if any(f"c{index}_q)" in line for index in columns)]
    high = [f"{line}_{port}{index}" for port in "ab" for line in ("bl", "blb") for index in columns]
    high += [f"{line}_{port}{bit}" for port in paths for line in ("dl", "dlb")]
    high += [f"xrowdec_{port}.{name}" for port in decoders for name in [f"wl{row}_n" for row in range(ROWS)] + ["dummy_n"]]
    low = [f"wl_{port}{row}" for port in "ab" for row in range(ROWS)]
    low += [f"{name}_{port}" for port in paths for name in ("pre_n", "wlen", "wren")]
    lines += [f".ic v({node})={supply}" for node in high]
    lines += [f".ic v({node})=0" for node in low]
    lines += [f".ic v(iref)={BIAS_PRELOAD_V} v(vbn_a)={BIAS_PRELOAD_V} v(vbn_b)={BIAS_PRELOAD_V}"]
    return lines
