import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import pcell

UNIT_SIDE = 4.55  # unit MIM side (um), unit_side of the bank netlist
FIXED_SIDE = 1.2  # fixed crossed pair MIM side (um), fixed_side of the netlist
HOLD_WIDTH, HOLD_LENGTH = 60.0, 11.25  # hlo MIM (um), 1 pF

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPVIA2 = (125, 0), (133, 0)
PIN_DATATYPE, TEXT_DATATYPE = 2, 25

# FLOORPLAN
# Row bits of the common-centroid array, bottom row first. The centre holds
# the LSB, bit 1 and bit 2 sit symmetric about it and the MSB's eight units
# surround them, so every bit's centroid is the array centre.
GRID = [[3, 3, 2, 3, 3],
        [2, 1, 0, 1, 2],
        [3, 3, 2, 3, 3]]
COLUMN_BITS = [(3, 2), (3, 1), (2, 0), (1, 3), (2, 3)]  # left and right line pair of each column

# Units whose dn side is the switch's middle diffusion. The middle diffusion
# has about half the junction of the two outer ones, so each drain gets the
# middle in half the units: four of the MSB's eight and two of bit 2's four,
# each set with its centroid at the array centre, and one of bit 1's two.
SWAPPED = [[0, 1, 1, 1, 0],
           [0, 0, 0, 1, 0],
           [1, 0, 1, 0, 1]]

CAP_GAP = 3.5  # switch centre to unit MIM edge
HOLD_NEAR_HEAD, HOLD_FAR_HEAD = 1.85, 5.25  # switch centre to the hold resistor's heads, under the MIM
PITCH_X = 2 * (CAP_GAP + UNIT_SIDE + 0.6) + 1.0
PITCH_Y = max(7.4, UNIT_SIDE + 3.0)
CAP_Y = 2.5 - UNIT_SIDE / 2
LINE_X = {"t_left": -1.2, "h_left": -0.6, "h_right": 0.6, "t_right": 1.2}
BUS_TOP, BUS_PITCH = -3.2, 0.6
BUS_ORDER = ["t3", "h3", "t2", "h2", "t1", "h1", "t0", "h0"]

top = gdstk.Cell("rocco_bank")
library = gdstk.Library()


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def place(cell, x, y, rotation=0):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation))


def stack(x, y, low, high, pad=0.5):
    """Vias from metal low to metal high at (x, y), with pads on every level."""
    for level in range(low, high + 1):
        if level <= 4:
            square(METAL[level], x, y, pad if level == 1 else max(pad, 0.4))
    for level in range(low, high):
        square(VIA[level], x, y, 0.19)


def pin(layer_number, name, x0, y0, x1, y1):
    box((layer_number, PIN_DATATYPE), x0, y0, x1, y1)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer_number,
                        texttype=TEXT_DATATYPE))


def layer_box(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def make(device, name, **params):
    cell = pcell.make(device, name, Path(sys.argv[1]).parent / "pcells", **params)
    library.add(cell)
    return cell


unit_cap = make("cmim", "bank_unit_cap", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
fixed_cap = make("cmim", "bank_fixed_cap", w=f"{FIXED_SIDE}u", l=f"{FIXED_SIDE}u")
hold_cap = make("cmim", "bank_hold_cap", w=f"{HOLD_WIDTH}u", l=f"{HOLD_LENGTH}u")
switch = make("nmos", "bank_switch", w="10u", l="0.13u", ng="2")
hold_res = make("rhigh", "bank_hold_res", w="0.5u", l="4u", b="5")
inverter_n = make("nmos", "bank_inv_n", w="0.5u", l="0.5u", ng="1")
inverter_p = make("pmos", "bank_inv_p", w="0.5u", l="0.5u", ng="1")
level_switch = make("nmos", "bank_level_switch", w="4u", l="0.13u", ng="1")
level_top = make("rppd", "bank_level_top", w="0.5u", l="19u")
level_bottom = make("rppd", "bank_level_bottom", w="0.5u", l="1.6u")
well_tap = make("ntap1", "bank_well_tap", w="1u", l="1u")

unit_plate = layer_box(unit_cap, METAL[6])  # top plate inside the MIM


# UNIT CELL
# Switch centred on x with its active from y to y + 5. The dp side is on the
# left (mirror 1) or on the right (mirror -1), so neighbouring columns face
# each other with plates of the same net. Side by side at 2.8 um, dp and dn
# strips had put 16.5 fF between the drains. The middle finger is wired to
# the dp side, or to the dn side in swapped units.
def unit(x, y, side, mirror, swapped, names=None):
    place(switch, x - 0.66, y)
    wire = -mirror if swapped else mirror  # side of the outer fingers

    # inner node names, for the benches' probes
    if names:
        for name, sign in zip(names, (-1, 1)):
            top.add(gdstk.Label(name, (x + sign * mirror * 1.5, y + 2.5), layer=METAL[2][0],
                                texttype=TEXT_DATATYPE))

    # gate
    box(GATPOLY, x - 0.32, y + 5.18, x + 0.32, y + 5.52)
    box(CONT, x - 0.08, y + 5.27, x + 0.08, y + 5.43)
    box(METAL[1], x - 0.2, y + 5.22, x + 0.2, y + 5.48)
    box(VIA[1], x - 0.095, y + 5.255, x + 0.095, y + 5.445)
    line = x + LINE_X[f"t_{side}"]
    box(METAL[2], min(line - 0.15, x - 0.15), y + 5.2, max(line + 0.15, x + 0.15), y + 5.5)
    box(VIA[2], line - 0.095, y + 5.255, line + 0.095, y + 5.445)

    # middle finger to one side, outer fingers joined below the active to the other
    box(METAL[1], x - 0.105, y + 2.355, x + 0.105, y + 2.645)
    box(VIA[1], x - 0.095, y + 2.405, x + 0.095, y + 2.595)
    box(METAL[1], x + wire * 0.41, y + 2.355, x + wire * 0.62, y + 2.645)
    box(VIA[1], x + wire * 0.42, y + 2.405, x + wire * 0.61, y + 2.595)
    for finger in (-0.59, 0.43):
        box(METAL[1], x + finger, y - 0.5, x + finger + 0.16, y)
    box(METAL[1], x - 0.59, y - 0.5, x + 0.59, y - 0.28)
    box(METAL[2], x - wire * HOLD_FAR_HEAD - wire * 0.15, y + 2.35, x + wire * 0.145, y + 2.65)
    box(METAL[2], x + wire * 0.37, y + 2.35, x + wire * HOLD_FAR_HEAD + wire * 0.15, y + 2.65)

    # hold resistors: the head near the switch on the hold strap, the far head
    # on the inner node, which goes up to the bottom plate there
    for sign in (-1, 1):
        if sign > 0:
            place(hold_res, x + HOLD_NEAR_HEAD - 0.25, y)
        else:
            top.add(gdstk.Reference(hold_res, (x - HOLD_NEAR_HEAD + 0.25, y), rotation=math.pi,
                                    x_reflection=True))
        near, far = x + sign * HOLD_NEAR_HEAD, x + sign * HOLD_FAR_HEAD
        box(VIA[1], near - 0.095, y - 0.375, near + 0.095, y - 0.185)
        box(VIA[1], far - 0.095, y - 0.385, far + 0.095, y - 0.195)
        box(METAL[2], far - 0.15, y - 0.43, far + 0.15, y + 2.65)
        stack(far, y + 2.5, 2, 4)
        square(VIA[4], far, y + 2.5, 0.19)
        box(METAL[5], far - 0.25, y + 2.25, far + 0.25, y + 2.75)
    place(unit_cap, x - CAP_GAP - UNIT_SIDE, y + CAP_Y)
    place(unit_cap, x + CAP_GAP, y + CAP_Y)
    box(METAL[2], x - 2.0, y - 0.43, x + 2.0, y - 0.13)
    hold = x + LINE_X[f"h_{side}"]
    box(VIA[2], hold - 0.095, y - 0.375, hold + 0.095, y - 0.185)


def bus_y(name):
    return BUS_TOP - BUS_PITCH * BUS_ORDER.index(name)


# ARRAY
array_top = (len(GRID) - 1) * PITCH_Y + max(5.52, hold_res.bounding_box()[1][1])
labelled = set()
for row, bits in enumerate(GRID):
    for column, bit in enumerate(bits):
        names = None if bit in labelled else (f"a{bit}_1", f"b{bit}_1")
        labelled.add(bit)
        unit(column * PITCH_X, row * PITCH_Y, "left" if COLUMN_BITS[column][0] == bit else "right",
             1 if column % 2 == 0 else -1, SWAPPED[row][column], names)

# column lines down to the bus
for column, (left_bit, right_bit) in enumerate(COLUMN_BITS):
    x = column * PITCH_X
    for key, bit in (("t_left", left_bit), ("h_left", left_bit), ("h_right", right_bit), ("t_right", right_bit)):
        name = f"{key[0]}{bit}"
        xl = x + LINE_X[key]
        box(METAL[3], xl - 0.15, bus_y(name) - 0.15, xl + 0.15, array_top + 0.1)
        square(VIA[2], xl, bus_y(name), 0.19)

columns = len(COLUMN_BITS)
array_left = -CAP_GAP - UNIT_SIDE - 0.6
array_right = (columns - 1) * PITCH_X + CAP_GAP + UNIT_SIDE + 0.6

# PLATE STRIPS AND BUSES
# Each column's dp and dn top plates are joined by a TopMetal1 strip, and the
# strips meet two TopMetal2 buses above the array, dp on the inner one. Both
# nets are drawn alike: every strip runs to the top of the outer bus and is
# narrowed under the other net's bus, and both buses span every strip. With
# the dp strips ending at their own bus, dn had 3.4 fF more to ground, and
# still 2.1 fF with them run on at full width to the edge of the dn bus. The
# buses are at minimum width to keep the crossings small.
strip_low = CAP_Y + unit_plate[1]
fixed_y = array_top + 3.0  # fixed MIM bottom edge
plate_bus = {"dp": (fixed_y + FIXED_SIDE + 2.0, fixed_y + FIXED_SIDE + 4.0)}
plate_bus["dn"] = (plate_bus["dp"][1] + 4.0, plate_bus["dp"][1] + 6.0)
strip_top = plate_bus["dn"][1]
strip_x = {}
for column in range(columns):
    x = column * PITCH_X
    left = (x - CAP_GAP - UNIT_SIDE + unit_plate[0], x - CAP_GAP - UNIT_SIDE + unit_plate[2])
    right = (x + CAP_GAP + unit_plate[0], x + CAP_GAP + unit_plate[2])
    strip_x[("dp", column)], strip_x[("dn", column)] = (left, right) if column % 2 == 0 else (right, left)
for (net, column), (x0, x1) in strip_x.items():
    centre = (x0 + x1) / 2
    other = plate_bus["dn" if net == "dp" else "dp"]
    box(METAL[6], x0, strip_low, x1, other[0] - 1.0)
    box(METAL[6], centre - 1.0, other[0] - 1.5, centre + 1.0, min(other[1] + 1.5, strip_top))
    if other[1] < strip_top:
        box(METAL[6], x0, other[1] + 1.0, x1, strip_top)
    square(TOPVIA2, centre, sum(plate_bus[net]) / 2, 0.9)
plate_left = min(x0 for x0, _ in strip_x.values())
plate_right = max(x1 for _, x1 in strip_x.values())
for net in ("dp", "dn"):
    box(METAL[7], plate_left, plate_bus[net][0], plate_right, plate_bus[net][1])
pin(134, "dp", plate_left, plate_bus["dp"][0], plate_left + 2.0, plate_bus["dp"][1])
pin(134, "dn", plate_right - 2.0, plate_bus["dn"][0], plate_right, plate_bus["dn"][1])

# FIXED CROSSED PAIR
# One MIM under the dp strip of the second column and one under the dn strip
# of the fourth, mirror images about the array centre, each bottom plate
# carried on Metal5 to the strip of the other net in its column.
for net, other, column in (("dp", "dn", 1), ("dn", "dp", columns - 2)):
    x0, x1 = strip_x[(net, column)]
    left = (x0 + x1) / 2 - FIXED_SIDE / 2
    place(fixed_cap, left, fixed_y)
    t0, t1 = strip_x[(other, column)]
    tap = (t0 + t1) / 2
    box(METAL[5], min(tap - 1.0, left), fixed_y + 0.5, max(tap + 1.0, left + FIXED_SIDE), fixed_y + 2.5)
    square(TOPVIA1, tap, fixed_y + 1.5, 0.42)

# SUBSTRATE TIES
# A ring round the whole block and a strip between the array and the bus.
ring_left, ring_right = array_left - 3.5, array_right + 3.5
hold_top = -17.0  # hlo MIM top edge, under the hold level row
ring_bottom = hold_top - HOLD_LENGTH - 3.0
ring_top = array_top + 1.0
tap_width = 0.78
horizontal_tap = make("ptap1", "bank_tap_horizontal", w=f"{tap_width}u",
                      l=f"{round(ring_right - ring_left - 2 * tap_width - 0.6, 2)}u")
vertical_tap = make("ptap1", "bank_tap_vertical", w=f"{tap_width}u",
                    l=f"{round(ring_top - ring_bottom + tap_width, 2)}u")
separator_y = -2.2
place(vertical_tap, ring_left, ring_bottom)
place(vertical_tap, ring_right - tap_width, ring_bottom)
for y in (ring_bottom, separator_y, ring_top):
    place(horizontal_tap, ring_left + tap_width + 0.3, y + tap_width, rotation=-math.pi / 2)
    box(METAL[1], ring_left + 0.14, y + 0.14, ring_right - 0.14, y + 0.64)
    box(PSD, ring_left - 0.03, y - 0.03, ring_right + 0.03, y + tap_width + 0.03)
pin(8, "vss", ring_left + 0.14, ring_bottom + 0.14, ring_left + 4.0, ring_bottom + 0.64)

# BUS
bus_left, bus_right = -1.5, (columns - 1) * PITCH_X + 1.5
for name in BUS_ORDER:
    box(METAL[2], bus_left, bus_y(name) - 0.15, bus_right, bus_y(name) + 0.15)

# HOLD INVERTERS
# NMOS below, PMOS above in one well, gates joined in poly. Sources on the hlo
# and vddc rails; the input line runs on to its pin at the bottom edge.
inverter_y = -12.7
inverter_x = [3.0 + 3.0 * bit for bit in range(4)]  # between the first two columns' lines
hlo_rail = (inverter_y - 1.1, inverter_y - 0.7)
vddc_rail = (inverter_y + 3.4, inverter_y + 4.0)
for bit, x in enumerate(inverter_x):
    y = inverter_y
    place(inverter_n, x, y)
    place(inverter_p, x, y + 2.0)
    place(well_tap, x, y + 3.2)
    box(GATPOLY, x + 0.34, y + 0.68, x + 0.84, y + 1.82)
    box(CONT, x + 0.51, y + 1.17, x + 0.67, y + 1.33)
    box(METAL[1], x + 0.44, y + 1.09, x + 0.74, y + 1.41)
    stack(x + 0.59, y + 1.25, 1, 3, pad=0.3)
    box(METAL[3], x + 0.44, ring_bottom, x + 0.74, bus_y(f"t{bit}") + 0.15)
    square(VIA[2], x + 0.59, bus_y(f"t{bit}"), 0.19)
    pin(30, f"t{bit}", x + 0.44, ring_bottom, x + 0.74, ring_bottom + 0.6)

    box(METAL[1], x + 0.95, y, x + 1.11, y + 2.5)
    box(METAL[1], x + 0.95, y + 0.75, x + 1.65, y + 1.05)
    stack(x + 1.45, y + 0.9, 1, 3, pad=0.3)
    box(METAL[3], x + 1.3, y + 0.75, x + 1.6, bus_y(f"h{bit}") + 0.15)
    square(VIA[2], x + 1.45, bus_y(f"h{bit}"), 0.19)

    box(METAL[1], x + 0.07, hlo_rail[1], x + 0.23, y)
    box(METAL[1], x + 0.07, y + 2.5, x + 0.23, vddc_rail[1])
box(NWELL, inverter_x[0] - 0.31, inverter_y + 1.69, inverter_x[-1] + 1.49, inverter_y + 4.44)

# HOLD LEVEL
# vddc - level_top - hlo - level_bottom - hx - level_switch - vss, and the
# 1 pF MIM from hlo to vss.
top_x = inverter_x[-1] + 4.0
place(level_top, top_x, inverter_y + 1.9, rotation=-math.pi / 2)
box(METAL[1], inverter_x[0] - 0.5, vddc_rail[0], top_x - 0.13, vddc_rail[1])
box(METAL[1], top_x - 0.43, inverter_y + 1.42, top_x - 0.13, vddc_rail[1])
box(METAL[1], top_x + 19.13, hlo_rail[0], top_x + 19.43, inverter_y + 1.88)
bottom_x = top_x + 22.0
place(level_bottom, bottom_x, hlo_rail[1] + 0.3, rotation=-math.pi / 2)
box(METAL[1], inverter_x[0], hlo_rail[0], bottom_x - 0.13, hlo_rail[1])

switch_x, switch_y = bottom_x + 4.0, -15.5
place(level_switch, switch_x, switch_y)
box(METAL[1], bottom_x + 1.73, hlo_rail[1] - 0.1, switch_x + 0.23, hlo_rail[1] + 0.2)
box(GATPOLY, switch_x + 0.205, switch_y + 4.18, switch_x + 0.605, switch_y + 4.58)
box(CONT, switch_x + 0.325, switch_y + 4.3, switch_x + 0.485, switch_y + 4.46)
box(METAL[1], switch_x + 0.205, switch_y + 4.23, switch_x + 0.605, switch_y + 4.53)
stack(switch_x + 0.405, switch_y + 4.38, 1, 3, pad=0.3)
box(METAL[3], switch_x + 0.255, ring_bottom, switch_x + 0.555, switch_y + 4.53)
pin(30, "en", switch_x + 0.255, ring_bottom, switch_x + 0.555, ring_bottom + 0.6)
level_tap = make("ptap1", "bank_level_tap", w="0.78u", l="4u")
place(level_tap, switch_x + 1.4, switch_y)
box(METAL[1], switch_x + 0.58, switch_y + 0.2, switch_x + 2.04, switch_y + 0.5)
box(METAL[1], switch_x + 1.54, ring_bottom + 0.14, switch_x + 2.04, switch_y + 0.5)

cap_x, cap_y = 0.0, hold_top - HOLD_LENGTH
place(hold_cap, cap_x, cap_y)
hlo_stack = (cap_x + HOLD_WIDTH + 2.6, hold_top - 1.15)
box(VIA[1], bottom_x - 0.7, hlo_rail[0] + 0.105, bottom_x - 0.51, hlo_rail[1] - 0.105)
box(METAL[2], bottom_x - 0.9, hlo_rail[0], hlo_stack[0] + 0.25, hlo_rail[1])
box(METAL[2], hlo_stack[0] - 0.25, hlo_stack[1] - 0.25, hlo_stack[0] + 0.25, hlo_rail[1])
stack(hlo_stack[0], hlo_stack[1], 2, 4)
square(VIA[4], *hlo_stack, 0.19)
box(METAL[5], hlo_stack[0] - 1.0, hlo_stack[1] - 0.65, hlo_stack[0] + 1.0, hlo_stack[1] + 0.65)
square(TOPVIA1, *hlo_stack, 0.42)
box(METAL[6], cap_x + HOLD_WIDTH - 1.0, hlo_stack[1] - 0.9, hlo_stack[0] + 1.0, hlo_stack[1] + 0.8)
ground_stack = (cap_x - 1.5, cap_y + 0.2)
box(METAL[5], ground_stack[0] - 0.3, cap_y - 0.6, cap_x, cap_y + 1.0)
stack(ground_stack[0], ground_stack[1], 1, 4)
square(VIA[4], *ground_stack, 0.19)
box(METAL[1], ground_stack[0] - 0.25, ring_bottom + 0.14, ground_stack[0] + 0.25, ground_stack[1])

# vddc up to its pin
vddc_x = inverter_x[0] - 0.3
stack(vddc_x, sum(vddc_rail) / 2, 1, 3, pad=0.3)
box(METAL[3], vddc_x - 0.15, ring_bottom, vddc_x + 0.15, sum(vddc_rail) / 2 + 0.15)
pin(30, "vddc", vddc_x - 0.15, ring_bottom, vddc_x + 0.15, ring_bottom + 0.6)

library.add(top)
Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
library.write_gds(sys.argv[1])
