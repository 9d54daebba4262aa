import re

import pytest

from twinport import slices
from twinport.pattern import column, preload


def test_cell_node_follows_the_preload():
    lines = " ".join(preload({(2, 2): 0b0100}, supply="1.2")).replace("xmacro.", "")
    assert f"v({slices.cell_node(2, column(2, 2))})=1.2" in lines


def extracted_netlist(path, cells_per_row=16):
    """An extracted twinport_array of ten transistors a cell, with wire between neighbouring columns."""
    lines = [".subckt twinport_array " + " ".join(slices.array_pins(2)) + " vdd vssa vss"]
    count = 0
    for row in range(16):
        for index in range(cells_per_row):
            cell = f"xr{row}c{index}"
            for port in "ab":
                for line, node in (("bl", "q"), ("blb", "qb")):
                    lines.append(f"X{count} {line}_{port}{index} wl_{port}{row} {cell}_{node} vss sg13_lv_nmos w=0.15u")
                    count += 1
            for first, second, source in (("q", "qb", "vssa"), ("qb", "q", "vssa")) * 2 + (("q", "qb", "vdd"),
                                                                                         ("qb", "q", "vdd")):
                lines.append(f"X{count} {cell}_{first} {cell}_{second} {source} vss sg13_lv_nmos w=0.3u")
                count += 1
    lines += ["Cw0 bl_a11 bl_a12 1e-16", "Cw1 bl_a11 bl_b11 2e-17", "Cw2 bl_a11 vss 8e-15", "Cw3 bl_a11 vss 1e-15",
              "Cw4 bl_a7 bl_a6 5e-17", "Cw5 wl_a3 xr3c0_q 3e-17", ".ends", ".subckt twinport_bias iref vbn_a vbn_b vss", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_array_slice_keeps_the_drawn_columns_and_grounds_the_rest(tmp_path):
    lines = slices.array_slice(extracted_netlist(tmp_path / "cells.spice"), 2)
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 10 * 16 * 4
    assert all(re.search(r"c(8|9|10|11)_q", line) for line in devices)
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("cw")}
    assert capacitors == pytest.approx({("bl_a11", "bl_b11"): 2e-17, ("bl_a11", "vss"): 9.1e-15,
                                        ("vss", "wl_a3"): 3e-17})


def test_array_slice_of_a_short_array_fails(tmp_path):
    with pytest.raises(RuntimeError):
        slices.array_slice(extracted_netlist(tmp_path / "cells.spice", cells_per_row=10), 2)


def test_netlist_without_the_array_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt twinport_bias iref vbn_a vbn_b vss\n.ends\n")
    with pytest.raises(RuntimeError):
        slices.array_slice(tmp_path / "cells.spice", 2)


def test_preloads_of_a_decoder_without_a_path():
    from twinport.benches import initial_content
    from twinport.pattern import Pattern
    lines = " ".join(slices.preloads(Pattern(initial_content()), "1.08", 3, paths="a"))
    assert "v(xrowdec_b.wl15_n)=1.08" in lines and "v(bl_b15)=1.08" in lines
    assert "dl_b3" not in lines and "pre_n_b" not in lines
