"""rect_core layout: the bridge, the BBCC, the gate drive and the DC blocks of melrect, in sky130A.

Writes build/gds/rect_core.gds (never committed); `make layout` runs it. The schematic it must match
is spice/rect_core.spice (LVS by signoff/rect_core.toml); the device table below is kept equal to it
by hand, each entry beside the instance it draws.

Floor plan, from south to north (melrect architecture, section 6):
- device rows: the nfets in one p-well NB inside deep n-well (its n-well ring and taps on VSTORE,
  a p-tap ring on NB), the pfets in one n-well PB (an n-tap ring on PB). Each row is a set of
  diffusion strips; MN0/MN1 and MP0/MP1 are interdigitated in one strip each, in the order
  S G0 A G0 S G1 C G1 S ..., so that A and C see the same diffusion, gate and wiring.
  Source/drain columns drop on metal1 to metal2 straps below their strip, one strap a net; gate
  bars (two fingers around a drain share one poly bar and contact) rise to metal2 straps above.
- riser zones left and right of the rows: metal3 verticals, one a net, from the straps up to the
  channel; A's nets on the left, C's on the right (mirror), the supplies on both sides.
- beside the riser zones, south of the channel (review R8, compaction): the DC blocks XCA0 (west)
  and XCA1 (east), their leads straight up into the channel, the top plate's (the leg's) on the
  rows' side.
- south of everything: XRB as one block of 11 straight horizontal res_xhigh_po units of 109 um
  (review R1: few long units, each one extracted device), VSTORE's end west and VBN's end east,
  each with a metal1 lead straight north (under the DC blocks) to its channel track.
- the channel: one horizontal metal2 track a net; every lead ends there with its via.
- the north row: the gate coupling capacitors and XSP (cap_mim_m3_1: metal3 bottom plate, metal4
  top plate through via3), A's on the left and C's on the right, mirror-symmetric.
- the gate feeds (1 Mohm: 2 res_xhigh_po units of 75 um, few and long as XRB's, w = 0.35 um,
  straight, in series as U-turns) in two columns, A's west of XCA0 and C's east of XCA1 (mirror),
  hanging from their heads just above the channel down to XRB's level, metal1 leads from the
  heads straight to the tracks (review R8: standing up from the cap row's ends they left the top
  of the box empty, 20,060 um2).
- a p-tap ring on GND around everything (the substrate ring), which also biases the resistors' body.
Ports and the inner nets (A, C, gate nodes) are labelled on their channel tracks, in the top cell.

Geometry rules used (sky130A, from the kit's Magic and KLayout rule decks): contacts licon 0.17,
mcon 0.17, via 0.15, via2 0.20, via3 0.20; poly endcap 0.13; licon to gate 0.055 and poly-licon to
diff 0.19; implant enclosure of diff 0.125; n-well around p-diff 0.18; deep n-well's n-well ring
0.4 outside and 1.03 inside; deep n-well to other n-well 4.5; capm inside metal3 by 0.14 and 1.34
from other metal3.
"""
import argparse
import os

import gdstk

GRID = 0.005
LAY = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "urpm": (79, 20), "polyres": (66, 13), "bound": (235, 4),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ---- the devices of spice/rect_core.spice ------------------------------------------------------
# Strips: (kind, lvt, w per finger, l, source/drain nets, gate nets); len(sd) = len(gates) + 1.
def interdigit(s, d0, g0, d1, g1, pairs):
    """S G0 D0 G0 S G1 D1 G1 S ... : `pairs` fingers pairs of each device, alternating."""
    sd, gates = [s], []
    for i in range(pairs):
        d, g = (d0, g0) if i % 2 == 0 else (d1, g1)
        sd += [d, s]
        gates += [g, g]
    return sd, gates


def diode(s, d, pairs):
    sd, gates = [s], []
    for _ in range(pairs):
        sd += [d, s]
        gates += [d, d]
    return sd, gates


# XMN0/XMN1: nfet_01v8_lvt w=10 l=0.15 m=10 each (20 fingers, 10 pairs alternating A and C)
N_MAIN = ("n", True, 10.0, 0.15) + interdigit("GND", "A", "GN0", "C", "GN1", 10)
# XMP0/XMP1: pfet_01v8_lvt w=10 l=0.35 m=10 each
P_MAIN = ("p", True, 10.0, 0.35) + interdigit("VSTORE", "A", "GP0", "C", "GP1", 10)
# XMB2 A->NB (gate GN0) and XMB1 C->NB (gate GN1): nfet_01v8_lvt w=1 l=0.15
N_MB2 = ("n", True, 1.0, 0.15, ["NB", "A"], ["GN0"])
N_MB1 = ("n", True, 1.0, 0.15, ["C", "NB"], ["GN1"])
# XMB3 A->PB (gate GP0) and XMB4 C->PB (gate GP1): pfet_01v8_lvt w=2 l=0.35
P_MB3 = ("p", True, 2.0, 0.35, ["PB", "A"], ["GP0"])
P_MB4 = ("p", True, 2.0, 0.35, ["C", "PB"], ["GP1"])
# XMBN: VBN diode, nfet_01v8_lvt w=10 l=0.15 m=4, bulk NB (review R1: 40 um, was 20)
N_MBN = ("n", True, 10.0, 0.15) + diode("GND", "VBN", 2)
# XMMX: its mirror into VBP, nfet_01v8_lvt w=10 l=0.15 m=1 (a quarter of XMBN; was m=2)
N_MMX = ("n", True, 10.0, 0.15, ["GND", "VBP"], ["VBN"])
# XMBP: p replica, pfet_01v8_lvt w=10 l=0.35, diode VBP, source VSTORE, bulk PB
P_MBP = ("p", True, 10.0, 0.35, ["VSTORE", "VBP"], ["VBP"])
# (XMDT, the crest detector, is gone: review R1.)
# XMCL0/XMCL1: the n gates' clips, nfet_01v8_lvt w=10 l=0.15, diodes from VBN (drain and gate, shared
# in the middle) to GN0 and GN1 (review R3); XMCP0/XMCP1 the p gates' from VBP to GP0 and GP1,
# pfet_01v8 w=10 l=0.15
N_MCL = ("n", True, 10.0, 0.15, ["GN0", "VBN", "GN1"], ["VBN", "VBN"])
P_MCP = ("p", False, 10.0, 0.15, ["GP0", "VBP", "GP1"], ["VBP", "VBP"])   # pfet_01v8 (not lvt)

ROWS = [
    # (well: "dnw" = p-well NB in deep n-well / "nwell" with its bulk net / "sub"), strips west to east
    ("dnw", "NB", [N_MB2, N_MAIN, N_MB1, N_MBN, N_MMX, N_MCL]),
    ("nwell", "PB", [P_MB3, P_MAIN, P_MB4, P_MBP, P_MCP]),
]
# Capacitors of the north row (west to east): (top plate net, bottom plate net, w, l).
# Mirror-symmetric.
CAPS = [
    ("A", "GN1", 10, 10),     # XCN1
    ("A", "GP1", 12, 12),     # XCP1
    ("GP1", "VSTORE", 7, 7),  # XSP1
    ("GP0", "VSTORE", 7, 7),  # XSP0
    ("C", "GP0", 12, 12),     # XCP0
    ("C", "GN0", 10, 10),     # XCN0
]
# The bias nodes' reservoirs for the gate clips (review R3), at the cap row's two ends, VBN's west
# and VBP's east, 12 um tall as the row's tallest (placed between XSP1 and XSP0 they pushed XCP1's
# and XCP0's leads off their plates: the leads avoid the riser zones).
END_CAPS = [
    ("VBN", "VSTORE", 19, 12),  # XDN
    ("VBP", "GND", 19, 12),     # XDP
]
END_GAP = 3.0
# The DC blocks, south of the channel beside the device rows (review R8: they filled the north
# row's ends), A's west and C's east, each with its top plate's lead on the rows' side.
SIDE_CAPS = [
    ("A", "RFP", 30, 30),     # XCA0, west
    ("C", "RFN", 30, 30),     # XCA1, east
]
# The gate feeds, in two columns outside the DC blocks: (net a, net b, total l, units). w = 0.35 um
# units in series, an even count so that both ends sit at the heads; A's gates west, C's east.
RES = [
    ("GN1", "VBN", 150, 2),     # XRN1 (1 Mohm), 2 units of 75 um
    ("GP1", "VBP", 150, 2),     # XRP1
    ("GP0", "VBP", 150, 2),     # XRP0
    ("GN0", "VBN", 150, 2),     # XRN0
]
# XRB: the bias current's resistor, VSTORE to VBN, 1200 um (8 Mohm), as ONE block of 11 straight
# horizontal units of 109.09 um south of everything (rows and DC blocks), stacked at 1 um pitch and
# joined by li U-turns at alternating ends: VSTORE's end west (first unit, the northmost), VBN's east
# (last unit), each with a metal1 lead straight north to its channel track. Few, long units: every
# extracted res_xhigh_po unit is a nonlinear body with two inner nodes (traps: res_xhigh_po is slow);
# the earlier drawings had 64 units of 18.75 um (11,812 um2) and 24 of 50 um hanging under the DC
# blocks (15,562 um2), and the 80-unit core ran 1.6 to 2 times as long (docs/failures.md, 97).
RES_B = ("VSTORE", "VBN", 1200, 11)
# riser side of each net: west (A's), east (C's), both (supplies)
WEST = {"A", "GN1", "GP1", "RFP"}
EAST = {"C", "GN0", "GP0", "RFN"}
PORTS = ["RFP", "RFN", "VSTORE", "GND", "NB", "PB"]
INNER_LABELS = ["A", "C", "GN0", "GN1", "GP0", "GP1", "VBN", "VBP"]
NO_LABEL = set()


def g(v):
    return round(round(v / GRID) * GRID, 4)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            return
        ly, dt = LAY[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

    def label(self, layer, text, x, y):
        ly, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (g(x), g(y)), layer=ly, texttype=dt))

    def cuts(self, layer, x0, y0, x1, y1, size, space, ex=0.0, ey=0.0):
        """An array of square cuts inside the box, `ex`/`ey` from its edges, centred."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * ex - size) // pitch + 1 + 1e-9))
        ny = max(1, int((y1 - y0 - 2 * ey - size) // pitch + 1 + 1e-9))
        # the array's origin on the grid, so that every cut keeps its size and spacing after
        # rounding (an off-grid origin rounded the ring's cuts to 0.165 um on one box height)
        sx = g(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
        sy = g(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * pitch, sy + j * pitch
                self.rect(layer, cx, cy, cx + size, cy + size)

    # vias centred at (x, y) between metal layers, with their landing pads
    def via12(self, x, y):
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via23(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via34(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def li_m1(self, x, y):
        """mcon from li to metal1 at (x, y): li pad, cut, metal1 pad."""
        self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# ---- a diffusion strip ---------------------------------------------------------------------------
SD = 0.36          # source/drain width between gates (licon 0.17 + 0.095 to each gate)
BAR_H = 0.42       # poly bar (gate contact) height, from 0.1 above the diffusion
STRAP_H = 0.5      # metal2 strap height below a strip
STRAP_P = 0.8      # strap pitch
GSTRAP_H = 0.32    # metal2 gate strap height above a strip
GSTRAP_P = 0.6


def strip_width(st):
    _, _, _, l, sd, gates = st
    return len(gates) * l + len(sd) * SD


def draw_strip(lay, st, x0, y0, sd_y, gate_y):
    """Draw one strip with its diffusion's lower-left corner at (x0, y0). sd_y[net] is the centre
    of that net's metal2 strap below, gate_y[net] the centre of its gate strap above.
    Returns (x0, x1) of its metal, for the straps."""
    kind, lvt, w, l, sd, gates = st
    x1 = x0 + strip_width(st)
    y1 = y0 + w
    lay.rect("diff", x0, y0, x1, y1)
    lay.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        lay.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    xs = []  # left edge of each source/drain region
    x = x0
    for i in range(len(sd)):
        xs.append(x)
        x += SD + (l if i < len(gates) else 0)
    # source/drain columns: licon, li, mcon, metal1 down to the net's strap
    for i, net in enumerate(sd):
        cx = xs[i] + SD / 2
        lay.cuts("licon", cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1, 0.17, 0.17, 0, 0)
        lay.rect("li", cx - 0.085, y0 + 0.02, cx + 0.085, y1 - 0.02)
        lay.cuts("mcon", cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12, 0.17, 0.19, 0, 0)
        ys = sd_y[net]
        lay.rect("m1", cx - 0.13, ys - 0.16, cx + 0.13, y1 - 0.02)
        lay.rect("via", cx - 0.075, ys - 0.075, cx + 0.075, ys + 0.075)
    # gates: poly fingers, bars over pairs of the same net, contacts up to the gate straps
    gx = [xs[i] + SD for i in range(len(gates))]
    for i in range(len(gates)):
        lay.rect("poly", gx[i], y0 - 0.13, gx[i] + l, y1 + 0.13)
    i = 0
    while i < len(gates):
        pair = i + 1 < len(gates) and gates[i + 1] == gates[i]
        bx0 = gx[i]
        bx1 = gx[i + 1] + l if pair else gx[i] + l
        cx = (bx0 + bx1) / 2
        if bx1 - bx0 < 0.33:
            bx0, bx1 = cx - 0.165, cx + 0.165
        # bar 0.1 above the diffusion (poly.4: 0.075); its licon 0.255 above it (licon.9: 0.235)
        lay.rect("poly", bx0, y1 + 0.1, bx1, y1 + 0.1 + BAR_H)
        cy = y1 + 0.34
        lay.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        lay.rect("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        lay.rect("li", cx - 0.165, cy - 0.085, cx + 0.165, cy + 0.085)
        lay.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        gy = gate_y[gates[i]]
        lay.rect("m1", cx - 0.13, cy - 0.16, cx + 0.13, max(cy + 0.16, gy + 0.16))
        lay.rect("via", cx - 0.075, gy - 0.075, cx + 0.075, gy + 0.075)
        i += 2 if pair else 1
    return x0, x1


def strip_nets(st):
    return list(dict.fromkeys(st[4])), list(dict.fromkeys(st[5]))


def ring(lay, x0, y0, x1, y1, kind, width=0.34):
    """A tap ring (kind 'p': p+ tap, 'n': n+ tap) whose outer edge is the box, with licon and li.
    Returns the centre line's box, where via stacks may land."""
    imp = "psdm" if kind == "p" else "nsdm"
    h = width / 2
    for (a0, b0, a1, b1) in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        lay.rect("tap", a0, b0, a1, b1)
        lay.rect(imp, a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
        lay.rect("li", a0, b0, a1, b1)
    # contacts along each side, kept clear of the corners
    lay.cuts("licon", x0 + 0.5, y0 + h - 0.085, x1 - 0.5, y0 + h + 0.085, 0.17, 0.17)
    lay.cuts("licon", x0 + 0.5, y1 - h - 0.085, x1 - 0.5, y1 - h + 0.085, 0.17, 0.17)
    lay.cuts("licon", x0 + h - 0.085, y0 + 0.5, x0 + h + 0.085, y1 - 0.5, 0.17, 0.17)
    lay.cuts("licon", x1 - h - 0.085, y0 + 0.5, x1 - h + 0.085, y1 - 0.5, 0.17, 0.17)
    return x0 + h, y0 + h, x1 - h, y1 - h


UNIT_P, HEAD = 1.0, 2.08   # resistor unit pitch; head (contact end) length of a unit
RES_GAP = 2.5              # between two feeds in a column


def draw_res(lay, x, y_end, lu, n, down):
    """n straight res_xhigh_po units (w 0.35 um, body lu) in series, U-turns by li bridges, the
    first unit's left edge at x. Both ends (n even) sit at y_end, the block rising from it
    (down=False) or hanging from it (down=True). Returns the units' centres and the far edge."""
    sg = -1 if down else 1

    def box(layer, a0, v0, a1, v1):
        lay.rect(layer, a0, y_end + sg * v0, a1, y_end + sg * v1)

    xs = [x + 0.175 + i * UNIT_P for i in range(n)]
    top = 2 * HEAD + lu
    for cx in xs:
        box("poly", cx - 0.175, 0, cx + 0.175, top)
        box("polyres", cx - 0.175, HEAD, cx + 0.175, HEAD + lu)
        for hv in (0, top - HEAD):
            box("licon", cx - 0.095, hv + 0.04, cx + 0.095, hv + HEAD - 0.04)
            box("li", cx - 0.175, hv, cx + 0.175, hv + HEAD)
    # bridges: far end between (0,1), (2,3) ...; near end between (1,2), (3,4) ...
    for i in range(n - 1):
        hv = top - 0.5 if i % 2 == 0 else 0
        box("li", xs[i] - 0.175, hv, xs[i + 1] + 0.175, hv + 0.5)
    for cx in (xs[0], xs[-1]):
        lay.cuts("mcon", cx - 0.085, min(y_end + sg * 0.1, y_end + sg * (HEAD - 0.1)),
                 cx + 0.085, max(y_end + sg * 0.1, y_end + sg * (HEAD - 0.1)), 0.17, 0.19)
    bx0, bx1 = xs[0] - 0.635, xs[-1] + 0.635
    box("urpm", bx0, -0.2, bx1, top + 0.2)
    box("npc", xs[0] - 0.27, -0.095, xs[-1] + 0.27, top + 0.095)
    box("psdm", bx0 - 0.1, -0.3, bx1 + 0.1, top + 0.3)
    return xs, y_end + sg * top


def draw_res_h(lay, x0, y_top, lu, n):
    """n straight res_xhigh_po units (w 0.35 um, body lu) along x, in series, stacked southwards from
    y_top at UNIT_P, li U-turns at alternating ends; n odd, so the first unit's west end and the last
    unit's east end are the block's ends. Returns those two ends' (x, y) for the metal1 leads."""
    if n % 2 == 0:
        raise SystemExit("rect_core.py: draw_res_h needs an odd unit count")
    top = 2 * HEAD + lu
    ys = [y_top - 0.175 - i * UNIT_P for i in range(n)]
    for cy in ys:
        lay.rect("poly", x0, cy - 0.175, x0 + top, cy + 0.175)
        lay.rect("polyres", x0 + HEAD, cy - 0.175, x0 + HEAD + lu, cy + 0.175)
        for hx in (x0, x0 + top - HEAD):
            lay.rect("licon", hx + 0.04, cy - 0.095, hx + HEAD - 0.04, cy + 0.095)
            lay.rect("li", hx, cy - 0.175, hx + HEAD, cy + 0.175)
    # U-turns: east end between (0,1), (2,3) ...; west end between (1,2), (3,4) ...
    for i in range(n - 1):
        hx = x0 + top - 0.5 if i % 2 == 0 else x0
        lay.rect("li", hx, ys[i + 1] - 0.175, hx + 0.5, ys[i] + 0.175)
    ends = []
    for hx, cy in ((x0, ys[0]), (x0 + top - HEAD, ys[-1])):
        lay.cuts("mcon", hx + 0.1, cy - 0.085, hx + HEAD - 0.1, cy + 0.085, 0.17, 0.19)
        lay.rect("m1", hx + 0.05, cy - 0.15, hx + HEAD - 0.05, cy + 0.15)
        ends.append((hx + HEAD / 2, cy))
    lay.rect("urpm", x0 - 0.2, ys[-1] - 0.635, x0 + top + 0.2, ys[0] + 0.635)
    lay.rect("npc", x0 - 0.095, ys[-1] - 0.27, x0 + top + 0.095, ys[0] + 0.27)
    lay.rect("psdm", x0 - 0.3, ys[-1] - 0.735, x0 + top + 0.3, ys[0] + 0.735)
    return ends


def build(out):
    lay = Layout("rect_core")
    # ---- device rows --------------------------------------------------------------------------
    GAP = 1.2          # between strips of a row
    y = 0.0
    rows_out = []      # (well, bulk, straps {net: (y, x0, x1)}, ring box)
    for well, bulk, strips in ROWS:
        sd_nets, g_nets = [], []
        for st in strips:
            a, b = strip_nets(st)
            sd_nets += [n for n in a if n not in sd_nets]
            g_nets += [n for n in b if n not in g_nets]
        wmax = max(st[2] for st in strips)
        # straps below: net j at y_s(j); strips' diffusion bottoms aligned at y_d
        y_s = {n: y + 0.6 + j * STRAP_P for j, n in enumerate(sd_nets)}
        y_d = y + 0.6 + len(sd_nets) * STRAP_P + 0.3
        y_top = y_d + wmax
        y_g = {n: y_top + 0.34 + j * GSTRAP_P for j, n in enumerate(g_nets)}
        y_end = y_top + 0.34 + (len(g_nets) - 1) * GSTRAP_P + 0.5
        width = sum(strip_width(st) for st in strips) + GAP * (len(strips) - 1)
        rows_out.append(dict(well=well, bulk=bulk, strips=strips, y_s=y_s, y_d=y_d, y_g=y_g,
                             y0=y, y1=y_end, width=width))
        # deep n-well to another n-well: 4.5 um (its edge sits 2.14 um outside the row's box)
        y = y_end + (7.6 if well == "dnw" else 3.0)
    xw = max(r["width"] for r in rows_out)
    # rings around each row (tap ring inside its well; deep n-well's n-well ring outside it)
    RING_IN = 1.0      # from the strips and straps to the inner edge of the bulk ring
    for r in rows_out:
        xs0 = (xw - r["width"]) / 2
        x = xs0
        for st in r["strips"]:
            y_d = r["y_d"] + (max(s[2] for s in r["strips"]) - st[2]) / 2
            # strips of a narrower width sit centred on the row; their straps are the row's
            draw_strip(lay, st, x, y_d, r["y_s"], {n: yy for n, yy in r["y_g"].items()})
            x += strip_width(st) + GAP
        # bulk ring
        bx0, by0 = -RING_IN - 0.34, r["y0"] - 0.34
        bx1, by1 = xw + RING_IN + 0.34, r["y1"] + 0.34
        kind = "p" if r["well"] == "dnw" else "n"
        r["ring"] = ring(lay, bx0, by0, bx1, by1, kind)
        r["box"] = (bx0, by0, bx1, by1)
        if r["well"] == "dnw":
            # deep n-well under the p-well; its n-well ring from 1.03 inside to 0.4 outside,
            # n+ taps on it (VSTORE)
            d0, e0, d1, e1 = bx0 - 1.8, by0 - 1.8, bx1 + 1.8, by1 + 1.8
            lay.rect("dnwell", d0, e0, d1, e1)
            for (a0, b0, a1, b1) in ((d0 - 0.4, e0 - 0.4, d1 + 0.4, e0 + 1.03),
                                     (d0 - 0.4, e1 - 1.03, d1 + 0.4, e1 + 0.4),
                                     (d0 - 0.4, e0 - 0.4, d0 + 1.03, e1 + 0.4),
                                     (d1 - 1.03, e0 - 0.4, d1 + 0.4, e1 + 0.4)):
                lay.rect("nwell", a0, b0, a1, b1)
            r["vring"] = ring(lay, d0 - 0.4 + 0.35, e0 - 0.4 + 0.35, d1 + 0.4 - 0.35,
                              e1 + 0.4 - 0.35, "n")
            r["outer"] = (d0 - 0.4, e0 - 0.4, d1 + 0.4, e1 + 0.4)
        else:
            lay.rect("nwell", bx0 - 0.3, by0 - 0.3, bx1 + 0.3, by1 + 0.3)
            r["outer"] = (bx0 - 0.3, by0 - 0.3, bx1 + 0.3, by1 + 0.3)
    # ---- straps of each row (metal2), from the row's columns out to the riser zones ------------
    # column x of every source/drain and gate contact, per row and net
    for r in rows_out:
        xs0 = (xw - r["width"]) / 2
        cols_sd, cols_g = {}, {}
        x = xs0
        for st in r["strips"]:
            _, _, _, l, sd, gates = st
            xx = x
            for i, net in enumerate(sd):
                cols_sd.setdefault(net, []).append(xx + SD / 2)
                xx += SD + (l if i < len(gates) else 0)
            gx = [x + SD + i * (SD + l) for i in range(len(gates))]
            i = 0
            while i < len(gates):
                pair = i + 1 < len(gates) and gates[i + 1] == gates[i]
                cx = (gx[i] + (gx[i + 1] + l if pair else gx[i] + l)) / 2
                cols_g.setdefault(gates[i], []).append(cx)
                i += 2 if pair else 1
            x += strip_width(st) + GAP
        r["straps"] = [(n, r["y_s"][n], min(c), max(c), STRAP_H) for n, c in cols_sd.items()]
        r["straps"] += [(n, r["y_g"][n], min(c), max(c), GSTRAP_H) for n, c in cols_g.items()]
        r["straps"].append((r["bulk"], r["ring"][1], None, None, 0.3))   # bulk ring's bottom side
        if "vring" in r:
            r["straps"].append(("VSTORE", r["vring"][1], None, None, 0.3))

    # ---- riser zones: one metal3 vertical a net, west and east of the rows ----------------------
    row_nets = []
    for r in rows_out:
        row_nets += [sp[0] for sp in r["straps"] if sp[0] not in row_nets]
    x_outer0 = min(r["outer"][0] for r in rows_out)
    x_outer1 = max(r["outer"][2] for r in rows_out)
    west = [n for n in row_nets if n not in EAST]
    east = [n for n in row_nets if n not in WEST]
    RISER_P = 1.0
    riser_x = {}
    for i, n in enumerate(west):
        riser_x.setdefault(n, []).append(x_outer0 - 1.5 - i * RISER_P)
    for i, n in enumerate(east):
        riser_x.setdefault(n, []).append(x_outer1 + 1.5 + i * RISER_P)
    y_rows_top = max(r["outer"][3] for r in rows_out)

    # ---- the channel: one metal2 track a net ---------------------------------------------------
    cap_nets = [n for c in SIDE_CAPS + CAPS + END_CAPS for n in c[:2]]
    res_nets = [n for rr in RES + [RES_B] for n in rr[:2]]
    tracks = []
    for n in PORTS + row_nets + cap_nets + res_nets:
        if n not in tracks:
            tracks.append(n)
    TRACK_P, TRACK_H = 1.0, 0.5
    y_ch0 = y_rows_top + 2.0
    track_y = {n: y_ch0 + i * TRACK_P for i, n in enumerate(tracks)}
    y_ch1 = y_ch0 + (len(tracks) - 1) * TRACK_P + 2.0
    track_x = {n: [] for n in tracks}
    zone = [(min(v) - 1.0, max(v) + 1.0) for v in (
        [x for n in west for x in riser_x[n] if x < 0], [x for n in east for x in riser_x[n] if x > 0])]

    def free_x(x0, step):
        x = x0
        while any(a <= x <= b for a, b in zone):
            x += step
        return x

    def cap(c0, y0, w, l):
        lay.rect("capm", c0, y0, c0 + w, y0 + l)
        lay.rect("m3", c0 - 0.2, y0 - 0.2, c0 + w + 0.2, y0 + l + 0.2)
        lay.cuts("via3", c0 + 0.3, y0 + 0.3, c0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2)
        lay.rect("m4", c0 + 0.15, y0 + 0.15, c0 + w - 0.15, y0 + l - 0.15)

    def top_lead(xt, y_plate, yv, net):
        """top plate: metal4 from the plate past its metal3 (capm.11: 1.34 from other metal3),
        via3 down to a metal3 lead to the net's track"""
        lay.rect("m4", xt - 0.25, yv - 0.25, xt + 0.25, y_plate)
        lay.via34(xt, yv)
        lay.rect("m3", xt - 0.25, track_y[net] - 0.25, xt + 0.25, yv)
        lay.via23(xt, track_y[net])
        track_x[net].append(xt)

    def bot_lead(xb, y_plate, net):
        lay.rect("m3", xb - 0.25, track_y[net] - 0.25, xb + 0.25, y_plate)
        lay.via23(xb, track_y[net])
        track_x[net].append(xb)

    # ---- the DC blocks, south of the channel beside the rows' riser zones -------------------------
    # Each: XCA (its leads straight up into the channel), A's west and C's east.
    SIDE_GAP = 3.0
    cap_x = []
    for i, (top_net, bot_net, w, l) in enumerate(SIDE_CAPS):
        c0 = zone[0][0] - SIDE_GAP - w if i == 0 else zone[1][1] + SIDE_GAP
        c1 = c0 + w
        y1 = y_ch0 - 3.5
        y0 = y1 - l
        cap(c0, y0, w, l)
        inner, outer = (c1 - 1.0, c0 + 1.0) if i == 0 else (c0 + 1.0, c1 - 1.0)
        top_lead(inner, y1 - 1.0, y1 + 1.9, top_net)
        bot_lead(outer, y1, bot_net)
        cap_x.append((c0, c1, y0))
        # the cap row's leads keep 1 um from these leads too (metal3 in the channel)
        zone += [(inner - 1.0, inner + 1.0), (outer - 1.0, outer + 1.0)]
    # ---- XRB: one block of horizontal units south of the rows and the DC blocks ----------------
    na, nb, ltot, n = RES_B
    lu = ltot / n
    y_low = min(min(r["outer"][1] for r in rows_out), min(c[2] for c in cap_x))
    y_top = y_low - 3.0
    x_mid = (cap_x[0][0] + cap_x[1][1]) / 2
    ends = draw_res_h(lay, x_mid - (lu + 2 * HEAD) / 2, y_top, lu, n)
    for (cx, cy), net in zip(ends, (na, nb)):
        lay.rect("m1", cx - 0.13, cy - 0.15, cx + 0.13, track_y[net] + 0.16)
        lay.rect("via", cx - 0.075, track_y[net] - 0.075, cx + 0.075, track_y[net] + 0.075)
        track_x[net].append(cx)

    # ---- the gate feeds: two columns outside the DC blocks, hanging from above the channel --------
    # (review R8, compaction: standing tall at the cap row's ends they set the box's north edge 65 um
    # above the caps.) Each column holds one leg's two feeds, 4 units of 75 um hanging from their
    # heads (both ends of a feed, n even) 2.5 um above the channel, the far U-turns ending no lower
    # than XRB's block; metal1 leads drop from the heads straight to the tracks. A's gates west of
    # XCA0, C's east of XCA1, each column the other's mirror (gate feeds outermost, VBN/VBP ends
    # inward), so the gate tracks reach past the DC blocks, away from A's and C's tracks.
    FEED_GAP = 0.5     # from the DC block's metal3 to the column's implant (no rule between them)
    res_groups = (RES[:len(RES) // 2], RES[len(RES) // 2:])   # A's gates west, C's east
    group_w = [sum(n for (_, _, _, n) in grp) * UNIT_P + RES_GAP * (len(grp) - 1) - UNIT_P + 0.35
               for grp in res_groups]
    lu_f = res_groups[0][0][2] / res_groups[0][0][3]
    y_xrb_low = y_top - 0.175 - (n - 1) * UNIT_P - 0.735    # XRB's implant, its south edge
    y_f = max(y_ch1 + 2.5, y_xrb_low + 2 * HEAD + lu_f + 0.3)
    xr_w = cap_x[0][0] - 0.2 - FEED_GAP - 0.735 - group_w[0]
    xr_e = cap_x[1][1] + 0.2 + FEED_GAP + 0.735
    for k, (grp, x) in enumerate(zip(res_groups, (xr_w, xr_e))):
        for (na, nb, ltot, n) in grp:
            xs, _ = draw_res(lay, x, y_f, ltot / n, n, True)
            # west column: gate end west; east column (mirror): gate end east
            ends = ((xs[0], na), (xs[-1], nb)) if k == 0 else ((xs[-1], na), (xs[0], nb))
            for cx, net in ends:
                lay.rect("m1", cx - 0.13, track_y[net] - 0.16, cx + 0.13, y_f - 0.05)
                lay.rect("via", cx - 0.075, track_y[net] - 0.075, cx + 0.075, track_y[net] + 0.075)
                track_x[net].append(cx)
            x = xs[-1] + RES_GAP - 0.175
    # ---- capacitor row, right above the channel ------------------------------------------------
    # Each lead from a plate drops straight to its track; the tracks end at their outermost lead
    # (the first drawn core had full-width tracks and 150 um cap leads: about 85 fF on each leg,
    # docs/failures.md).
    CAP_GAP = 2.5
    y_c0 = y_ch1 + 1.0
    caps_w = sum(c[2] for c in CAPS) + CAP_GAP * (len(CAPS) - 1)
    x_caps = (xw - caps_w) / 2
    x = x_caps
    for (top_net, bot_net, w, l) in CAPS:
        c0, c1 = x, x + w
        cap(c0, y_c0, w, l)
        # bottom plate: metal3 lead from the plate's south edge, near its west corner, straight
        # down to its track; leads kept out of the riser zones (both are metal3 in the channel)
        bot_lead(free_x(c0 + 1.0, +0.5), y_c0, bot_net)
        top_lead(free_x(c1 - 1.0, -0.5), y_c0 + 1.0, y_ch1 - 1.0, top_net)
        x = c1 + CAP_GAP
    # the reservoirs at the row's two ends, VBN's west and VBP's east, as low as the row's tallest
    for (top_net, bot_net, w, l), c0 in zip(END_CAPS, (x_caps - END_GAP - END_CAPS[0][2],
                                                     x_caps + caps_w + END_GAP)):
        cap(c0, y_c0, w, l)
        bot_lead(free_x(c0 + 1.0, +0.5), y_c0, bot_net)
        top_lead(free_x(c0 + w - 1.0, -0.5), y_c0 + 1.0, y_ch1 - 1.0, top_net)
    # ---- risers and straps drawn ------------------------------------------------------------------
    for r in rows_out:
        for (net, ys, c0, c1, h) in r["straps"]:
            for rx in riser_x[net]:
                lo = min(rx, c0) if c0 is not None else rx
                hi = max(rx, c1) if c1 is not None else rx
                if c0 is None:   # a ring's side: reach the ring's own edge
                    lo = min(lo, r["ring"][0] if rx < 0 else r["ring"][2])
                    hi = max(hi, r["ring"][0] if rx < 0 else r["ring"][2])
                    if net == "VSTORE" and "vring" in r:
                        lo = min(rx, r["vring"][0] if rx < 0 else r["vring"][2])
                        hi = max(rx, r["vring"][0] if rx < 0 else r["vring"][2])
                lay.rect("m2", lo - 0.2, ys - h / 2, hi + 0.2, ys + h / 2)
                lay.via23(rx, ys)
            if c0 is None:
                # via stack li -> metal1 -> metal2 on the ring's side, both ends
                ringbox = r["vring"] if (net == "VSTORE" and "vring" in r) else r["ring"]
                for xx in (ringbox[0], ringbox[2]):
                    lay.li_m1(xx, ys)
                    lay.via12(xx, ys)
    for net, xs in riser_x.items():
        ys_all = [sp[1] for r in rows_out for sp in r["straps"] if sp[0] == net]
        for rx in xs:
            lay.rect("m3", rx - 0.25, min(ys_all) - 0.25, rx + 0.25, track_y[net] + 0.25)
            lay.via23(rx, track_y[net])
            track_x[net].append(rx)
    # ---- substrate ring on GND around everything, 2 um clear ----------------------------------
    (bx0, by0), (bx1, by1) = lay.cell.bounding_box()
    gx0, gy0, gx1, gy1 = bx0 - 2.0, by0 - 2.0, bx1 + 2.0, by1 + 2.0
    gring = ring(lay, gx0, gy0, gx1, gy1, "p")
    # tracks: each from its first to its last lead (GND's to the substrate ring, both sides)
    track_x["GND"] += [gring[0] + 0.5, gring[2] - 0.5]
    for n, ty in track_y.items():
        if not track_x[n]:
            raise SystemExit(f"rect_core.py: net {n} has a track but no lead")
        a, b = min(track_x[n]) - 0.5, max(track_x[n]) + 0.5
        lay.rect("m2", a, ty - TRACK_H / 2, b, ty + TRACK_H / 2)
        if n not in NO_LABEL:
            lay.label("m2", n, (a + b) / 2 if n in ("A", "C") else a + 0.3, ty)
    ty = track_y["GND"]
    for xx in (gring[0], gring[2]):
        lay.li_m1(xx, ty)
        lay.via12(xx, ty)
    lay.rect("bound", gx0, gy0, gx1, gy1)
    return lay, rows_out, xw


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/rect_core.gds")
    args = ap.parse_args()
    lay, _, _ = build(args.out)
    lib = gdstk.Library("rect_core", unit=1e-6, precision=1e-9)
    lib.add(lay.cell)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    lib.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
