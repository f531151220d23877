import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import pcell  # noqa: E402

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {k: (layer, 2) for k, (layer, _) in METAL.items()}
TEXT = {k: (layer, 25) for k, (layer, _) in METAL.items()}
BOUNDARY = (189, 0)

VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
VIA_SPACE = {1: 0.22, 2: 0.29, 3: 0.29, 4: 0.29, 5: 0.42}   # array spacing (Vn.b1)
VIA_MARGIN = {1: 0.06, 2: 0.06, 3: 0.06, 4: 0.06, 5: 0.45}

PITCH = 2.0            # pair column pitch
BUS_WIDTH = 1.5        # tank buses on Metal3
RING = (-41.0, -38.0, 41.0, 41.0)
RING_WIDTH = 0.78


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, level, x0, y0, x1, y1):
    size, space, margin = VIA_SIZE[level], VIA_SPACE[level], VIA_MARGIN[level]
    step = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) // step))
    rows = max(1, int((y1 - y0 - 2 * margin + space) // step))
    left = (x0 + x1 - columns * step + space) / 2
    bottom = (y0 + y1 - rows * step + space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * step, bottom + j * step
            box(cell, VIA[level], x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, low, high):
    for level in range(low, high + 1):
        box(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        vias(cell, level, x0, y0, x1, y1)


def pin(cell, level, name, x0, y0, x1, y1):
    box(cell, METAL[level], x0, y0, x1, y1)
    box(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[level][0], texttype=TEXT[level][1]))


def label(cell, level, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))


class Mos:
    """A placed single-row MOS PCell with its strips widened for Via1."""

    def __init__(self, cell, device, x, y, w, l, ng=1, rotation=0.0):
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        self.pitch = l + 0.38
        self.cell = cell
        cell.add(gdstk.Reference(device, (x, y), rotation=rotation))
        for k in range(ng + 1):
            s = self.strip(k)
            box(cell, METAL[1], s - 0.13, y, s + 0.13, y + w / ng)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, k=0):
        return self.x + 0.34 + self.l / 2 + k * self.pitch

    def strap(self, k, y0, y1, width=0.26):
        """Via1 column on strip k and a Metal2 strap from y0 to y1."""
        s = self.strip(k)
        vias(self.cell, 1, s - 0.13, self.y, s + 0.13, self.y + self.w / self.ng)
        box(self.cell, METAL[2], s - width / 2, min(y0, self.y), s + width / 2, max(y1, self.y + self.w / self.ng))

    def gate_pad(self, k=0, top=True):
        """Poly pad, contact and Metal1 pad at one end of gate k; returns the pad's centre."""
        g = self.gate(k)
        height = self.w / self.ng
        if top:
            poly = (self.y + height + 0.12, self.y + height + 0.52)
            contact = self.y + height + 0.29
        else:
            poly = (self.y - 0.52, self.y - 0.12)
            contact = self.y - 0.45
        box(self.cell, POLY, g - 0.15, poly[0], g + 0.15, poly[1])
        box(self.cell, POLY, g - self.l / 2, min(poly[0], self.y + height), g + self.l / 2, max(poly[1], self.y))
        box(self.cell, CONT, g - 0.08, contact, g + 0.08, contact + 0.16)
        box(self.cell, METAL[1], g - 0.13, contact - 0.05, g + 0.13, contact + 0.21)
        return g, contact + 0.08


def build(out):
    folder = Path(out).parent / "pcells"
    library = gdstk.Library("rocco_core_lib")
    top = library.new_cell("rocco_core")
    half = library.new_cell("rocco_core_half")

    def make(device, name, **params):
        cell = pcell.make(device, f"core_{name}", folder, **params)
        library.add(cell)
        return cell

    unit = make("nmos", "pair_unit", w="9u", l="0.2u", ng="1")       # one finger of the 36u/0.2u pair
    kick = make("nmos", "kick", w="6u", l="0.13u", ng="1")           # XMK and its dummy
    footer = make("nmos", "footer", w="200u", l="0.13u", ng="20")
    c1 = make("cmim", "c1", w="19.1u", l="19.1u")                     # 0.55 pF
    c2 = make("cmim", "c2", w="23.4u", l="23.4u")                     # 0.82 pF
    ckg = make("cmim", "ckg", w="4.3u", l="4.3u")                     # 30 fF
    rg = make("rppd", "rg", w="1u", l="11.5u", b="0")
    rk1 = make("rhigh", "rk1", w="0.5u", l="3.5u", b="0")
    rk2 = make("rhigh", "rk2", w="0.5u", l="20u", b="0",              # 40u in two series segments
               NumberOfSegments=2, SegmentConnection="Serial", SegmentSpacing="2u")
    nsmall = make("nmos", "kick_inv_n", w="0.5u", l="0.13u", ng="1")
    psmall = make("pmos", "kick_inv_p", w="1u", l="0.13u", ng="1")
    npull = make("nmos", "kick_pull_n", w="1u", l="0.13u", ng="1")
    ppull = make("pmos", "kick_pull_p", w="2u", l="0.13u", ng="1")
    tie = make("ptap1", "tie", w="0.78u", l="10u")
    tie_edge_x = make("ptap1", "ring_x", w=f"{RING[2] - RING[0]:.2f}u", l=f"{RING_WIDTH}u")
    tie_edge_y = make("ptap1", "ring_y", w=f"{RING_WIDTH}u", l=f"{RING[3] - RING[1] - 2 * RING_WIDTH:.2f}u")
    well_tie = make("ntap1", "well_tie", w="1u", l="3u")

    # HALF CORE
    # The left half holds pair columns 1 to 4 (A B B A), the dummy, C1P and
    # the kick device. Its copy turned by 180 degrees about the centre gives
    # columns 5 to 8 (B A A B), C1N and the kick dummy with dp and dn, sp and
    # sn exchanged, so both drains see the same wiring.
    # Buses: top inner dp, top outer sn, bottom inner dn, bottom outer sp.
    dp_bus, sn_bus = (6.0, 6.0 + BUS_WIDTH), (8.5, 8.5 + BUS_WIDTH)
    dn_bus, sp_bus = (-6.0 - BUS_WIDTH, -6.0), (-8.5 - BUS_WIDTH, -8.5)

    columns = {1: "A", 2: "B", 3: "B", 4: "A"}
    for column, kind in columns.items():
        centre = -PITCH * (4.5 - column)
        device = Mos(half, unit, centre - 0.44, -4.5, 9.0, 0.2)
        if kind == "A":
            device.strap(1, -4.5, dp_bus[1])        # drain to dp
            device.strap(0, sp_bus[0], 4.5)         # source to sp
            vias(half, 2, device.strip(1) - 0.13, dp_bus[0], device.strip(1) + 0.13, dp_bus[1])
            vias(half, 2, device.strip(0) - 0.13, sp_bus[0], device.strip(0) + 0.13, sp_bus[1])
        else:
            device.strap(1, dn_bus[0], 4.5)         # drain to dn
            device.strap(0, -4.5, sn_bus[1])        # source to sn
            vias(half, 2, device.strip(1) - 0.13, dn_bus[0], device.strip(1) + 0.13, dn_bus[1])
            vias(half, 2, device.strip(0) - 0.13, sn_bus[0], device.strip(0) + 0.13, sn_bus[1])
        device.gate_pad(top=True)
    box(half, METAL[1], -PITCH * 3.5 - 0.13, 4.74, 0.15, 5.0)       # gate bus

    # End dummy, all terminals to the tie strip
    dummy = Mos(half, unit, -PITCH * 4.5 - 0.44, -4.5, 9.0, 0.2)
    dummy.gate_pad(top=True)
    box(half, METAL[1], dummy.strip(0) - 0.13, 4.3, dummy.strip(1) + 0.13, 5.0)
    half.add(gdstk.Reference(tie, (-11.0, -5.0)))
    box(half, METAL[1], -10.86, 4.54, dummy.strip(0), 5.0)

    # Kick device: drain to dp, source to the tie strip, gate pad for the level above
    xmk = Mos(half, kick, -13.2, -3.0, 6.0, 0.13)
    xmk.strap(0, -3.0, dp_bus[1])
    vias(half, 2, xmk.strip(0) - 0.13, dp_bus[0], xmk.strip(0) + 0.13, dp_bus[1])
    box(half, METAL[1], xmk.strip(1) - 0.13, -3.0, -10.36, -2.6)
    gx, gy = xmk.gate_pad(top=True)
    box(half, METAL[1], gx - 0.13, gy - 0.13, -11.9, gy + 0.13)

    # Buses
    box(half, METAL[3], -16.9, dp_bus[0], 0.0, dp_bus[1])
    box(half, METAL[3], -5.6, sn_bus[0], 0.0, sn_bus[1])
    box(half, METAL[3], -5.0, dn_bus[0], 0.0, dn_bus[1])
    box(half, METAL[3], -18.0, sp_bus[0], 0.0, sp_bus[1])

    # C1P: top plate dp through an island beside the plate, bottom plate sp through a tab
    half.add(gdstk.Reference(c1, (-37.6, -9.55)))
    stack(half, -16.9, 5.5, -14.9, 8.0, 3, 5)
    box(half, METAL[6], -18.7, 5.0, -14.9, 8.5)
    vias(half, 5, -16.9, 5.0, -14.9, 8.5)
    box(half, METAL[5], -18.0, -10.15, -16.4, -8.3)
    stack(half, -17.9, sp_bus[0], -16.4, sp_bus[1], 3, 5)

    # Edge connections to the inductors
    box(half, METAL[6], -41.0, 2.0, -37.4, 8.0)
    box(half, METAL[5], -41.0, -8.0, -38.1, -2.0)

    # TOP LEVEL
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (0, 0), rotation=math.pi))

    # Gate: centre link between the two halves' gate buses, riser to XRG and
    # an equal stub under the bottom buses so both drains cross it alike.
    box(top, METAL[1], -0.15, -5.0, 0.15, 5.0)
    for sign in (1, -1):
        vias(top, 1, -0.15, sign * 4.74, 0.15, sign * 5.0)
        box(top, METAL[2], -0.16, sign * 4.70, 0.16, sign * 5.04)
    box(top, METAL[2], -0.13, 4.74, 0.13, 11.37)
    box(top, METAL[2], -0.13, -11.37, 0.13, -4.74)
    label(top, 2, "gate", 0.0, 10.5)

    # XRG on the axis above the buses, vgb to the top edge
    top.add(gdstk.Reference(rg, (-0.5, 11.5)))
    vias(top, 1, -0.48, 11.07, 0.48, 11.37)
    box(top, METAL[2], -0.48, 11.07, 0.48, 11.37)
    vias(top, 1, -0.48, 23.13, 0.48, 23.43)
    box(top, METAL[2], -0.48, 23.0, 0.48, 23.5)
    box(top, METAL[2], -9.0, 23.0, 0.0, 23.5)
    box(top, METAL[2], -9.0, 23.0, -8.5, RING[3])
    pin(top, 2, "vgb", -9.0, RING[3] - 0.8, -8.5, RING[3])

    # FOOTER
    # Gate bar below, sources up into the Metal1 of the top ring, drains on
    # Metal2 straps to a Metal3 bar and the stap pin.
    xmf = Mos(top, footer, -5.25, 27.0, 200.0, 0.13, ng=20)
    box(top, POLY, xmf.gate(0) - 0.15, 26.32, xmf.gate(19) + 0.15, 26.85)
    for k in range(20):
        g = xmf.gate(k)
        box(top, CONT, g - 0.08, 26.5, g + 0.08, 26.66)
    box(top, METAL[1], -5.6, 26.4, xmf.gate(19) + 0.13, 26.76)
    for k in range(0, 21, 2):
        s = xmf.strip(k)
        box(top, METAL[1], s - 0.13, 37.0, s + 0.13, 37.3)
    box(top, METAL[1], xmf.strip(0) - 0.13, 37.25, xmf.strip(20) + 0.13, RING[3] - 0.2)
    for k in range(1, 21, 2):
        xmf.strap(k, 27.0, 37.0)
        s = xmf.strip(k)
        vias(top, 2, s - 0.13, 30.5, s + 0.13, 33.5)
    box(top, METAL[3], xmf.strip(1) - 0.13, 30.5, xmf.strip(19) + 0.13, 33.5)
    box(top, METAL[3], -1.0, 30.5, 1.0, RING[3])
    pin(top, 3, "stap", -1.0, RING[3] - 0.8, 1.0, RING[3])
    vias(top, 1, -5.6, 26.4, -5.2, 26.76)
    box(top, METAL[2], -7.0, 26.35, -5.2, 26.81)
    box(top, METAL[2], -7.0, 26.35, -6.5, RING[3])
    pin(top, 2, "foot", -7.0, RING[3] - 0.8, -6.5, RING[3])

    # KICK DRIVER
    # Inverter (XKIN, XKIP) for kick_b, pull-up XKPU to kg_top, divider
    # XRK1 and XRK2 to kg, release XKPD and hold capacitor XCKG on kg.
    xkin = Mos(top, nsmall, -30.0, 15.0, 0.5, 0.13)
    xkpd = Mos(top, npull, -26.0, 15.0, 1.0, 0.13)
    xkip = Mos(top, psmall, -30.0, 18.5, 1.0, 0.13)
    xkpu = Mos(top, ppull, -26.0, 18.5, 2.0, 0.13)
    box(top, NWELL, -31.0, 17.6, -21.5, 21.6)
    top.add(gdstk.Reference(well_tie, (-23.0, 18.0)))

    for lower, upper in ((xkin, xkip), (xkpd, xkpu)):
        gx, gy_low = lower.gate_pad(top=True)
        _, gy_high = upper.gate_pad(top=False)
        box(top, METAL[1], gx - 0.13, gy_low - 0.13, gx + 0.13, gy_high + 0.13)

    # kick in
    box(top, METAL[1], -30.6, 16.75, xkin.gate() + 0.13, 17.05)
    vias(top, 1, -30.6, 16.75, -30.2, 17.05)
    box(top, METAL[2], -33.0, 16.75, -30.2, 17.05)
    box(top, METAL[2], -33.0, 16.75, -32.5, RING[3])
    pin(top, 2, "kick", -33.0, RING[3] - 0.8, -32.5, RING[3])

    # kick_b
    xkin.strap(1, 15.0, 15.5)
    xkip.strap(1, 18.5, 19.5)
    box(top, METAL[2], xkin.strip(1) - 0.13, 15.0, xkin.strip(1) + 0.13, 19.5)
    box(top, METAL[2], xkin.strip(1) - 0.13, 16.85, xkpd.gate() + 0.4, 17.15)
    vias(top, 1, xkpd.gate() - 0.13, 16.85, xkpd.gate() + 0.13, 17.15)
    label(top, 2, "kick_b", xkin.strip(1), 17.0)

    # vss and vdd bars
    for device in (xkin, xkpd):
        s = device.strip(0)
        box(top, METAL[1], s - 0.13, 14.1, s + 0.13, device.y)
    box(top, METAL[1], RING[0] + 0.5, 13.9, -15.3, 14.3)
    for device in (xkip, xkpu):
        s = device.strip(0)
        box(top, METAL[1], s - 0.13, device.y + device.w, s + 0.13, 21.1)
    box(top, METAL[1], -22.92, 20.8, -22.08, 21.3)
    box(top, METAL[1], xkip.strip(0) - 0.13, 20.9, -20.0, 21.3)
    vias(top, 1, -20.6, 20.9, -20.1, 21.3)
    box(top, METAL[2], -20.6, 20.9, -20.1, RING[3])
    pin(top, 2, "vdd", -20.6, RING[3] - 0.8, -20.1, RING[3])

    # kg_top
    xkpu.strap(1, 18.5, 20.15)
    box(top, METAL[2], xkpu.strip(1) - 0.13, 19.85, -18.87, 20.15)
    top.add(gdstk.Reference(rk1, (-19.25, 15.0)))
    vias(top, 1, -19.23, 18.65, -18.77, 18.91)
    box(top, METAL[2], -19.23, 18.65, -18.77, 18.91)
    box(top, METAL[2], -19.13, 18.65, -18.87, 20.15)
    label(top, 2, "kg_top", -19.0, 20.0)

    # kg
    top.add(gdstk.Reference(rk2, (-17.0, 15.0)))
    box(top, METAL[1], -19.23, 14.59, -16.52, 14.85)
    xkpd.strap(1, 15.0, 16.0)
    box(top, METAL[2], xkpd.strip(1) - 0.13, 15.35, -11.89, 15.65)
    vias(top, 1, -19.23, 14.59, -18.77, 14.85)
    box(top, METAL[2], -19.23, 14.59, -18.77, 14.85)
    box(top, METAL[2], -19.13, 14.59, -18.87, 15.65)
    gy = -3.0 + 6.0 + 0.37
    vias(top, 1, -12.2, gy - 0.13, -11.9, gy + 0.13)
    box(top, METAL[2], -12.21, gy - 0.13, -11.89, 15.65)
    label(top, 2, "kg", -12.07, 12.0)

    # XRK2 lower end to vss
    box(top, METAL[1], -14.98, 14.1, -14.52, 14.85)

    # XCKG: top plate to kg through an island, bottom plate to the left ring
    top.add(gdstk.Reference(ckg, (-29.0, 25.0)))
    box(top, METAL[6], -25.0, 25.1, -21.1, 27.5)
    stack(top, -23.1, 25.5, -21.1, 27.5, 3, 5)
    vias(top, 5, -23.1, 25.1, -21.1, 27.5)
    box(top, METAL[3], -22.6, 15.35, -21.6, 27.5)
    vias(top, 2, -22.6, 15.35, -21.6, 15.65)
    box(top, METAL[2], -22.6, 15.35, -21.6, 15.65)
    box(top, METAL[5], RING[0] + 0.2, 27.0, -29.4, 29.0)
    stack(top, RING[0] + 0.2, 27.0, RING[0] + RING_WIDTH - 0.1, 29.0, 1, 5)

    # Kick dummy gate to vss, drawn like the kg riser so the buses cross it alike
    vias(top, 1, 11.9, -gy - 0.13, 12.2, -gy + 0.13)
    box(top, METAL[2], 11.89, -14.35, 12.21, -gy + 0.13)
    vias(top, 1, 11.89, -14.3, 12.21, -13.9)

    # Tie strips beside the dummies to the vss metal
    box(top, METAL[1], -10.86, 4.5, -10.36, 14.3)
    box(top, METAL[1], -15.3, 13.9, -10.36, 14.3)
    box(top, METAL[1], 10.36, -14.3, 10.86, -4.5)
    box(top, METAL[1], 10.36, -14.3, RING[2] - 0.5, -13.9)

    # C2 on the axis below: top plate sp through an island under the sp bus,
    # bottom plate sn to the bottom plate of C1N.
    top.add(gdstk.Reference(c2, (-11.7, -35.6)))
    stack(top, -2.0, sp_bus[0] - 0.5, 2.0, sp_bus[1], 3, 5)
    box(top, METAL[6], -2.0, -13.0, 2.0, -8.85)
    vias(top, 5, -2.0, sp_bus[0] - 0.5, 2.0, sp_bus[1])
    box(top, METAL[5], 11.0, -13.0, 19.0, -11.0)
    box(top, METAL[5], 17.5, -13.0, 19.5, -10.0)

    # SUBSTRATE RING
    top.add(gdstk.Reference(tie_edge_x, (RING[0], RING[1])))
    top.add(gdstk.Reference(tie_edge_x, (RING[0], RING[3] - RING_WIDTH)))
    top.add(gdstk.Reference(tie_edge_y, (RING[0], RING[1] + RING_WIDTH)))
    top.add(gdstk.Reference(tie_edge_y, (RING[2] - RING_WIDTH, RING[1] + RING_WIDTH)))
    x0, y0, x1, y1 = RING
    inner = RING_WIDTH - 0.14
    for frame in ((x0 + 0.14, y0 + 0.14, x1 - 0.14, y0 + inner), (x0 + 0.14, y1 - inner, x1 - 0.14, y1 - 0.14),
                  (x0 + 0.14, y0 + 0.14, x0 + inner, y1 - 0.14), (x1 - inner, y0 + 0.14, x1 - 0.14, y1 - 0.14)):
        box(top, METAL[1], *frame)
    pin(top, 1, "vss", 0.0, y0 + 0.14, 4.0, y0 + inner)

    # PINS ON THE EDGE
    pin(top, 6, "dp", x0, 2.0, x0 + 1.0, 8.0)
    pin(top, 6, "dn", x1 - 1.0, -8.0, x1, -2.0)
    pin(top, 5, "sp", x0, -8.0, x0 + 1.0, -2.0)
    pin(top, 5, "sn", x1 - 1.0, 2.0, x1, 8.0)
    box(top, BOUNDARY, x0, y0, x1, y1)

    library.write_gds(out)


if __name__ == "__main__":
    build(sys.argv[1])
