"""Bitcell array of twinport: klayout -zz -r layout/twinport_array.py -rd output=FILE.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's SG13_dev PCells.
Units are um. The cell is drawn with its centre line at y = 0, and the right half is the
left half turned by 180 degrees, so the four pass-gate and pull-down pairs are copies of one.
"""

import pya

ROWS = COLUMNS = 16
WIDTH, HEIGHT = 5.4, 2.5
STRIP_X = 0.9                    # nmos diffusion of the left half, vssa runs above it on Metal2
PMOS_X = WIDTH / 2
CROSS_X = 1.6                    # q contact of the cross-coupled poly
WORDLINE_Y = 0.99                # poly contact of the pass gates
WORDLINE_TRACK = 0.7             # Metal3, kept off the cell edge and the mirrored row's wordline
TAP_Y = -0.5                     # ntap centre, in the tap row below row 0

# Metal2 tracks of the left half; the right half mirrors them, so bl_a and blb_b are outer
TRACKS = {"vss": 0.0, "bl_a": 0.45, "vssa": 0.9, "bl_b": 1.35, "vdd": PMOS_X}
SHIELD_X = 1.8                   # vss, between bl_b and the wordline stacks
# Metal3 rails of the tap rows
# vss runs 0.5 um from the wordline of the edge row, where it couples as much as the next
# row's wordline and its via stack do; on a 0.3 um rail at -0.6 um, wl_b of rows 0 and 15
# carried 34.0 fF against 37.0 fF on wl_a, and port B's reads of row 15 split 2 to 4 mV more
RAILS = {"vss": -0.15, "vssa": -1.2, "vdd": -1.8}
RAIL_WIDTH = {"vss": 0.2, "vssa": 0.3, "vdd": 0.3}

output = globals().get("output", "build/layout/twinport_array.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal2_pin": (10, 2), "metal3_pin": (30, 2)}.items()}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYERS[layer]).insert(pya.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, name, x, y, **params):
    """A kit PCell turned upright, with its first contact at (x, y)."""
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(x + 0.15, y - 0.15))))


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.19)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.19)


def contact(cell, x, y):
    square(cell, "cont", x, y, 0.16)


# half cell: one inverter, the q side of the cell
half = layout.create_cell("twinport_half")
top, bottom = HEIGHT / 2, -HEIGHT / 2

# pass gates, pull-down halves and the pull-up
# the pull-down halves share the vssa contacts, each pass gate shares q with its pull-down
device(half, "nmos", STRIP_X, 0.68, w="0.15u", l="0.13u", ng="1")
device(half, "nmos", STRIP_X, 0.17, w="0.3u", l="0.13u", ng="1")
device(half, "nmos", STRIP_X, -0.68, w="0.3u", l="0.13u", ng="1")
device(half, "nmos", STRIP_X, -1.25, w="0.15u", l="0.13u", ng="1")
box(half, "activ", STRIP_X - 0.15, -0.1, STRIP_X + 0.15, 0.1)
device(half, "pmos", PMOS_X, 0.0, w="0.15u", l="0.18u", ng="1")
box(half, "nwell", PMOS_X - 0.46, bottom, PMOS_X + 0.46, top)

# substrate tie under the vss track at the cell edge
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.3u", "l": "0.7u"})
half.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(-0.15, -0.35)))
box(half, "metal1", -0.105, -0.3, 0.105, 0.3)
via1(half, 0.0, 0.0)

# gate of both pull-down halves, joined round the outside of the diffusion
box(half, "poly", 0.55, -0.49, 0.68, 0.49)

# the upper pull-down gate runs on through the pull-up to the contact beside the far inverter
box(half, "poly", 1.12, 0.24, PMOS_X - 0.23, 0.49)
box(half, "poly", PMOS_X + 0.23, 0.245, WIDTH - CROSS_X + 0.15, 0.375)
square(half, "poly", WIDTH - CROSS_X, 0.31, 0.3)
contact(half, WIDTH - CROSS_X, 0.31)
box(half, "metal1", WIDTH - CROSS_X - 0.08, 0.18, WIDTH - CROSS_X + 0.08, 0.44)

# q: both pass-gate and pull-down contacts, the pull-up drain and the far inverter's gate
# q also runs out under bl_a, so the outer bitlines have the same metal below them as the inner
box(half, "metal1", TRACKS["bl_a"] - 0.33, 0.60, CROSS_X + 0.08, 0.76)
box(half, "metal1", TRACKS["bl_a"] - 0.33, -0.76, CROSS_X + 0.08, -0.60)
box(half, "metal1", CROSS_X - 0.08, -0.76, CROSS_X + 0.08, 0.76)
box(half, "metal1", CROSS_X - 0.08, 0.54, PMOS_X + 0.13, 0.70)
contact(half, CROSS_X, -0.31)

# vssa and vdd
box(half, "metal1", STRIP_X - 0.13, -0.3, STRIP_X + 0.13, 0.3)
via1(half, STRIP_X, 0.0)
box(half, "metal1", PMOS_X - 0.13, -0.225, PMOS_X + 0.13, 0.225)
via1(half, PMOS_X, 0.0)

# bitline contacts, shared with the mirrored row
box(half, "metal1", TRACKS["bl_a"] - 0.145, top - 0.105, STRIP_X + 0.13, top + 0.105)
via1(half, TRACKS["bl_a"], top)
box(half, "metal1", STRIP_X - 0.13, bottom - 0.105, TRACKS["bl_b"] + 0.145, bottom + 0.105)
via1(half, TRACKS["bl_b"], bottom)

# wordlines: the pass-gate poly runs in to a stack up to Metal3
for side in (1, -1):
    y = side * WORDLINE_Y
    gate = side * 0.965          # pass-gate poly
    box(half, "poly", 1.1, gate - 0.065, 2.4, gate + 0.065)
    box(half, "poly", 2.1, y - 0.15, 2.4, y + 0.15)
    contact(half, 2.25, y)
    box(half, "metal1", 2.025, y - 0.105, 2.475, y + 0.105)
    via1(half, 2.25, y)
    track = side * WORDLINE_TRACK
    ends = sorted([y + side * 0.145, track - side * 0.145])
    box(half, "metal2", 2.11, ends[0], 2.39, ends[1])
    via2(half, 2.25, track)
    box(half, "metal3", 0.0, track - 0.1, WIDTH, track + 0.1)

for x in TRACKS.values():
    box(half, "metal2", x - 0.1, bottom, x + 0.1, top)

# the inner bitlines get a grounded neighbour on each side, as the outer ones have
box(half, "metal2", SHIELD_X - 0.1, bottom, SHIELD_X + 0.1, top)

# bitcell: the right half is the left turned about the centre
bitcell = layout.create_cell("twinport_bitcell")
bitcell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
bitcell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(WIDTH, 0.0))))

# tap row: ntaps for the pull-up wells, Metal3 rails joining the supply tracks
taps = layout.create_cell("twinport_taps")
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "0.6u", "l": "0.6u"})
for column in range(COLUMNS):
    left = column * WIDTH
    centre = left + WIDTH / 2
    taps.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(centre - 0.3, TAP_Y - 0.3)))
    box(taps, "nwell", centre - 0.46, TAP_Y, centre + 0.46, 0.0)
    box(taps, "metal1", centre - 0.13, TAP_Y - 0.2, centre + 0.13, TAP_Y + 0.2)
    via1(taps, centre, TAP_Y)
    for x, net in [(0.0, "vss"), (SHIELD_X, "vss"), (TRACKS["vssa"], "vssa"), (PMOS_X, "vdd"),
                   (WIDTH - TRACKS["vssa"], "vssa"), (WIDTH - SHIELD_X, "vss")]:
        box(taps, "metal2", left + x - 0.1, RAILS[net] - 0.15, left + x + 0.1, 0.0)
        via2(taps, left + x, RAILS[net])
    for x in (TRACKS["bl_a"], TRACKS["bl_b"], WIDTH - TRACKS["bl_b"], WIDTH - TRACKS["bl_a"]):
        box(taps, "metal2", left + x - 0.1, -0.3, left + x + 0.1, 0.0)
box(taps, "metal2", COLUMNS * WIDTH - 0.1, RAILS["vss"] - 0.15, COLUMNS * WIDTH + 0.1, 0.0)
via2(taps, COLUMNS * WIDTH, RAILS["vss"])
for net, y in RAILS.items():
    # ends long enough to enclose the end vias on the narrow vss rail
    box(taps, "metal3", -0.15, y - RAIL_WIDTH[net] / 2, COLUMNS * WIDTH + 0.15, y + RAIL_WIDTH[net] / 2)

# array: columns and rows mirrored so neighbours share tracks and bitline contacts
array = layout.create_cell("twinport_array")
for row in range(ROWS):
    for column in range(COLUMNS):
        x = (column + column % 2) * WIDTH
        y = row * HEIGHT + HEIGHT / 2
        rotation = {(0, 0): pya.DTrans.R0, (1, 0): pya.DTrans.M90,
                    (0, 1): pya.DTrans.M0, (1, 1): pya.DTrans.R180}[(column % 2, row % 2)]
        array.insert(pya.DCellInstArray(bitcell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))
array.insert(pya.DCellInstArray(taps.cell_index(), pya.DTrans()))
array.insert(pya.DCellInstArray(taps.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0.0, ROWS * HEIGHT))))


# pins: bitlines at the row 0 edge, wordlines at the column 0 edge, supplies on the rails
def pin(layer, name, x1, y1, x2, y2):
    array.shapes(LAYERS[layer + "_pin"]).insert(pya.DBox(x1, y1, x2, y2))
    array.shapes(LAYERS[layer + "_pin"]).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


for column in range(COLUMNS):
    for name, x in [("bl_a", TRACKS["bl_a"]), ("bl_b", TRACKS["bl_b"]),
                    ("blb_b", WIDTH - TRACKS["bl_a"]), ("blb_a", WIDTH - TRACKS["bl_b"])]:
        if column % 2:
            x = WIDTH - x
        x += column * WIDTH
        pin("metal2", f"{name}{column}", x - 0.1, -0.3, x + 0.1, -0.1)
for row in range(ROWS):
    centre = row * HEIGHT + HEIGHT / 2
    for name, side in (("wl_a", 1), ("wl_b", -1)):
        y = centre + (side if row % 2 == 0 else -side) * WORDLINE_TRACK
        pin("metal3", f"{name}{row}", 0.0, y - 0.1, 0.3, y + 0.1)
for name, y in RAILS.items():
    pin("metal3", name, 0.0, y - RAIL_WIDTH[name] / 2, 0.3, y + RAIL_WIDTH[name] / 2)

options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(output, options)
