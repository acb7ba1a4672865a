#!/usr/bin/env python3
# ==============================================================================
# kazbo_core.py             gdstk layout of the KAZBO core
# ==============================================================================
import pathlib
import sys

import gdstk

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
NPC     = (95, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
RPM     = (86, 20)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
TEXT    = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ------------------------------------------------------------------------------
# Drawing pitches (um)
# ------------------------------------------------------------------------------
CONTACT    = 0.17          # licon and mcon
TO_GATE    = 0.06          # licon to gate
WIRE       = 0.32          # met1 stubs and met2 tracks
STUB3      = 0.34          # met3 stubs of the n-row
TRACK      = 0.48          # channel track pitch
PITCH_P    = 0.50          # source to drain stub, p-row (met1)
PITCH_N    = 0.72          # source to drain stub, n-row (met3 in the channel)
ROW_GAP    = 0.80          # channel edge to device edge
RAIL       = 0.60          # supply rail width

# ------------------------------------------------------------------------------
# Set-reset gate (kazbo_phase), final topology
# ------------------------------------------------------------------------------
# In placement order: the trip path (blanking, trip, done latch, high side
# on) stands next to the spines on the left, so that pos and hs_cmd stay
# short. Blanking must sit beside the trip NAND because its L=3 stages drive
# blank, and wire on that net lengthens the blanking time.
PHASE = [
    # name  type drain      gate       source   w          l          fingers
    ("xbs",  "n", "vbp",     "vbn",     "vss",   1.0,       2.0,       1),
    ("xbd",  "p", "vbp",     "vbp",     "vout",  1.0,       1.0,       1),
    ("xpb1", "p", "b1",      "hs_cmd",  "vout",  0.42,      1.0,       1),
    ("xnb1", "n", "b1",      "hs_cmd",  "vss",   0.42,      1.0,       1),
    ("xpb2", "p", "pb2",     "hcb",     "vout",  1.0,       0.15,      1),
    ("xpb5", "p", "settle",  "b1",      "pb2",   1.0,       0.15,      1),
    ("xnb2", "n", "settle",  "hcb",     "vss",   1.0,       0.15,      1),
    ("xnb5", "n", "settle",  "b1",      "vss",   0.5,       0.15,      1),
    ("xpb3", "p", "b3",      "settle",  "vout",  0.42,      3.0,       1),
    ("xnb3", "n", "b3",      "settle",  "vss",   0.42,      3.0,       1),
    ("xpb4", "p", "blank",   "b3",      "vout",  0.42,      3.0,       1),
    ("xnb4", "n", "blank",   "b3",      "vss",   0.42,      3.0,       1),
    ("xpt1", "p", "posb",    "pos",     "vout",  1.0,       0.15,      1),
    ("xnt1", "n", "posb",    "pos",     "vss",   0.5,       0.15,      1),
    ("xpt2", "p", "tripb",   "blank",   "vout",  1.0,       0.15,      1),
    ("xpt3", "p", "tripb",   "posb",    "vout",  1.0,       0.15,      1),
    ("xnt2", "n", "tripb",   "posb",    "nt2",   1.5,       0.15,      1),
    ("xnt3", "n", "nt2",     "blank",   "vss",   1.5,       0.15,      1),
    ("xps1", "p", "setd",    "tripb",   "vout",  2.0,       0.15,      1),
    ("xps2", "p", "setd",    "bsok",    "vout",  2.0,       0.15,      1),
    ("xns1", "n", "setd",    "tripb",   "ns1",   1.5,       0.15,      1),
    ("xns2", "n", "ns1",     "bsok",    "vss",   1.5,       0.15,      1),
    ("xpd1", "p", "pd1",     "armb",    "vout",  1.0,       0.15,      1),
    ("xpd2", "p", "done",    "doneb",   "pd1",   1.0,       0.15,      1),
    ("xnd1", "n", "done",    "armb",    "vss",   0.5,       0.15,      1),
    ("xnd2", "n", "done",    "doneb",   "vss",   0.5,       0.15,      1),
    ("xpd3", "p", "pd3",     "setd",    "vout",  2.0,       0.15,      1),
    ("xpd4", "p", "doneb",   "done",    "pd3",   2.0,       0.15,      1),
    ("xnd3", "n", "doneb",   "setd",    "vss",   1.0,       0.15,      1),
    ("xnd4", "n", "doneb",   "done",    "vss",   0.5,       0.15,      1),
    ("xph1", "p", "hcb",     "cyc",     "vout",  1.0,       0.15,      1),
    ("xph2", "p", "hcb",     "arm",     "vout",  1.0,       0.15,      1),
    ("xph3", "p", "hcb",     "doneb",   "vout",  1.0,       0.15,      1),
    ("xnh1", "n", "hcb",     "doneb",   "nh1",   1.5,       0.15,      1),
    ("xnh2", "n", "nh1",     "arm",     "nh2",   1.5,       0.15,      1),
    ("xnh3", "n", "nh2",     "cyc",     "vss",   1.5,       0.15,      1),
    ("xph4", "p", "hs_cmd",  "hcb",     "vout",  1.0,       0.15,      1),
    ("xnh4", "n", "hs_cmd",  "hcb",     "vss",   0.5,       0.15,      1),
    ("xpu",  "p", "x_burst", "vbp",     "vout",  1.0,       1.0,       1),
    ("xpr1", "p", "bur",     "x_burst", "vout",  0.42,      1.0,       1),
    ("xnr1", "n", "bur",     "x_burst", "vss",   0.42,      1.0,       1),
    ("xpc",  "p", "clkb",    "clk",     "vout",  1.0,       0.15,      1),
    ("xnc",  "n", "clkb",    "clk",     "vss",   0.5,       0.15,      1),
    ("xpw1", "p", "cycb",    "bur",     "vout",  1.0,       0.15,      1),
    ("xpw2", "p", "cycb",    "clkb",    "vout",  1.0,       0.15,      1),
    ("xpw3", "p", "cycb",    "vok",     "vout",  1.0,       0.15,      1),
    ("xnw1", "n", "cycb",    "bur",     "nw1",   1.5,       0.15,      1),
    ("xnw2", "n", "nw1",     "clkb",    "nw2",   1.5,       0.15,      1),
    ("xnw3", "n", "nw2",     "vok",     "vss",   1.5,       0.15,      1),
    ("xpw4", "p", "cyc",     "cycb",    "vout",  1.0,       0.15,      1),
    ("xnw4", "n", "cyc",     "cycb",    "vss",   0.5,       0.15,      1),
    ("xpa1", "p", "pa1",     "cycb",    "vout",  1.0,       0.15,      1),
    ("xpa2", "p", "arm",     "armb",    "pa1",   1.0,       0.15,      1),
    ("xna1", "n", "arm",     "cycb",    "vss",   0.5,       0.15,      1),
    ("xna2", "n", "arm",     "armb",    "vss",   0.5,       0.15,      1),
    ("xpa3", "p", "pa3",     "lxhi",    "vout",  1.0,       0.15,      1),
    ("xpa4", "p", "armb",    "arm",     "pa3",   1.0,       0.15,      1),
    ("xna3", "n", "armb",    "lxhi",    "vss",   0.5,       0.15,      1),
    ("xna4", "n", "armb",    "arm",     "vss",   0.5,       0.15,      1),
    ("xpq1", "p", "bsn",     "hs_cmd",  "vout",  0.42,      0.15,      1),
    ("xnq1", "n", "bsn",     "hs_cmd",  "nq1",   0.42,      0.15,      1),
    ("xnq2", "n", "nq1",     "vbn",     "vss",   4.0,       1.0,       1),
    ("xpq2", "p", "bsq",     "bsn",     "vout",  0.42,      1.0,       1),
    ("xnq3", "n", "bsq",     "bsn",     "vss",   0.42,      1.0,       1),
    ("xpq3", "p", "bsok",    "bsq",     "vout",  1.0,       0.15,      1),
    ("xnq4", "n", "bsok",    "bsq",     "vss",   0.5,       0.15,      1),
]
BACKSTOP_CAP = ("xcq", "bsn", "vss", 5.0, 5.0)    # MIM top, bottom, w, l

# ------------------------------------------------------------------------------
# High-side driver (kazbo_hs_driver), final topology
# ------------------------------------------------------------------------------
# w is the total width: xp3 (w=5 m=5) is five fingers, xn3 (w=5 m=2) two.
DRIVER = [
    # name  type drain      gate       source   w          l          fingers
    ("xp1",  "p", "drv_n1",  "hs_cmd",  "vout",  1.5,       0.15,      1),
    ("xn1",  "n", "drv_n1",  "hs_cmd",  "vss",   0.75,      0.15,      1),
    ("xp2",  "p", "drv_n2",  "drv_n1",  "vout",  6.0,       0.15,      2),
    ("xn2",  "n", "drv_n2",  "drv_n1",  "vss",   3.0,       0.15,      1),
    ("xp3",  "p", "hs_gate", "drv_n2",  "vout",  25.0,      0.15,      5),
    ("xn3",  "n", "hs_gate", "drv_n2",  "vss",   10.0,      0.15,      2),
]

# ------------------------------------------------------------------------------
# Zero-current detector (kazbo_zcd), final topology
# ------------------------------------------------------------------------------
SLICE_W,  SLICE_L  = 5.0,  0.15     # xsb0 xrb, slices of the high-side switch
PARK_W,   PARK_L   = 1.0,  0.15     # xsa
HGB_P_W,  HGB_P_L  = 2.0,  0.15     # xhp
HGB_N_W,  HGB_N_L  = 0.42, 1.0      # xhn
PAIR_W,   PAIR_L   = 10.0, 0.5      # xm1a xm1b xm2a to xm2d and the dummies
PAIR_FINGERS       = 2              # 5 um each; one 10 um finger makes the core 21 um wider
HOLD_W,   HOLD_L   = 0.42, 0.15     # xgp
FEED_W,   FEED_L   = 1.0,  0.15     # xen
RES_W,    RES_L    = 0.35, 65.0     # xrfa xrfb, res_high_po halves
RES_GAP            = 0.6            # poly between the halves, 0.48 at least
DIODE_W,  DIODE_L  = 2.0,  0.5      # xd
CLEAR_W,  CLEAR_L  = 0.42, 0.15     # xvbo
SINK_W,   SINK_L   = 5.0,  0.5      # xs1
REF_SINK_W         = 4.0            # xs2
OFF_W,    OFF_L    = 0.42, 0.15     # xoff
GAIN1_P_W, GAIN1_N_W = 2.0, 0.42    # xp1 xn1
GAIN2_P_W, GAIN2_N_W = 2.0, 1.0     # xp2 xn2
ARM_P_W,  ARM_N_W  = 1.0,  1.0      # xpa xna
ARMB_P_W, ARMB_N_W = 2.0,  1.0      # xpb xnb
LOGIC_L            = 0.15

# The gain and arming stages stand next to the spines, so that pos and lxhi
# stay short. The pair is one row in common centroid, R S R R S R, between
# two dummies, which tie every terminal to VOUT so that LVS drops them. The
# sense slice stands on its left and the reference slice on its right, so
# that src and refs run about the same length.
ZCD = [
    # name  type drain      gate       source   w          l          fingers
    ("xp1",  "p", "o1",      "d1",      "vout",  GAIN1_P_W, LOGIC_L,   1),
    ("xp2",  "p", "pos",     "o1",      "vout",  GAIN2_P_W, LOGIC_L,   1),
    ("xpa",  "p", "a1",      "lx",      "vout",  ARM_P_W,   LOGIC_L,   1),
    ("xpb",  "p", "lxhi",    "a1",      "vout",  ARMB_P_W,  LOGIC_L,   1),
    ("xn1",  "n", "o1",      "d1",      "vss",   GAIN1_N_W, LOGIC_L,   1),
    ("xn2",  "n", "pos",     "o1",      "vss",   GAIN2_N_W, LOGIC_L,   1),
    ("xna",  "n", "a1",      "lx",      "vss",   ARM_N_W,   LOGIC_L,   1),
    ("xnb",  "n", "lxhi",    "a1",      "vss",   ARMB_N_W,  LOGIC_L,   1),
    ("xhp",  "p", "hgb",     "hs_gate", "vout",  HGB_P_W,   HGB_P_L,   1),
    ("xoff", "p", "d1",      "hgb",     "vout",  OFF_W,     OFF_L,     1),
    ("xsa",  "p", "src",     "hgb",     "vout",  PARK_W,    PARK_L,    1),
    ("xsb0", "p", "src",     "hs_gate", "lx",    SLICE_W,   SLICE_L,   1),
    ("dum1", "p", "vout",    "vout",    "vout",  PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xm2a", "p", "g",       "g",       "refs",  PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xm1a", "p", "d1",      "g",       "src",   PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xm2b", "p", "g",       "g",       "refs",  PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xm2c", "p", "g",       "g",       "refs",  PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xm1b", "p", "d1",      "g",       "src",   PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xm2d", "p", "g",       "g",       "refs",  PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("dum2", "p", "vout",    "vout",    "vout",  PAIR_W,    PAIR_L,    PAIR_FINGERS),
    ("xrb",  "p", "refs",    "hs_gate", "vout",  SLICE_W,   SLICE_L,   1),
    ("xen",  "p", "rt",      "hs_gate", "vout",  FEED_W,    FEED_L,    1),
    ("xhn",  "n", "hgb",     "hs_gate", "vss",   HGB_N_W,   HGB_N_L,   1),
    ("xgp",  "n", "g",       "hs_gate", "vss",   HOLD_W,    HOLD_L,    1),
    ("xvbo", "n", "vb",      "hs_gate", "vss",   CLEAR_W,   CLEAR_L,   1),
    ("xs1",  "n", "d1",      "vb",      "vss",   SINK_W,    SINK_L,    1),
    ("xd",   "n", "vb",      "vb",      "vss",   DIODE_W,   DIODE_L,   1),
    ("xs2",  "n", "g",       "vb",      "vss",   REF_SINK_W, SINK_L,    1),
]
FEED = ("xrf", "rt", "vb", RES_W, RES_L)     # res_high_po halves, body on VSS

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
PORTS   = ["lx", "vout", "clk", "x_burst", "vbn", "hs_gate", "vok", "vss"]
LEAVING = ["pos", "lxhi", "hs_cmd", "hs_gate", "vbn", "lx", "clk", "x_burst", "vok"]
SUPPLY  = {"p": "vout", "n": "vss"}
SPINE   = {"vss": 0.5, "vout": 3.0}   # left edges of the 1.8 um met2 supply spines
SPINE_X = 5.6                        # first met3 spine of a net that leaves a block
X0      = SPINE_X + 0.8 * len(LEAVING) + 0.6

top = gdstk.Cell("kazbo_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ------------------------------------------------------------------------------
# Devices in row coordinates: u along the row, v away from the channel
# ------------------------------------------------------------------------------
def mosfet(kind, w, l, fingers, gate_to_rail):
    shapes, pins = [], {}
    finger = w / fingers
    ux = 0.58
    step = l + 2 * TO_GATE + CONTACT
    rows = [TO_GATE + CONTACT / 2 + k * step for k in range(fingers + 1)]
    top_v = rows[-1] + CONTACT / 2 + TO_GATE
    shapes.append((DIFF, ux, 0, ux + finger, top_v))
    shapes.append(({"p": PSDM, "n": NSDM}[kind], ux - 0.125, -0.125, ux + finger + 0.125, top_v + 0.125))

    # Gates and the bar that joins them
    bar = (ux - 0.58, ux - 0.25)
    for k in range(fingers):
        gate = rows[k] + CONTACT / 2 + TO_GATE
        shapes.append((POLY, bar[0], gate, ux + finger + 0.13, gate + l))
    gate_top = rows[-1] - CONTACT / 2 - TO_GATE
    shapes.append((POLY, bar[0], 0, bar[1], gate_top))
    pad_v = gate_top - 0.165 if gate_to_rail else 0.165
    pad_u = (bar[0] + bar[1]) / 2
    shapes += [(LICON, pad_u, pad_v, CONTACT), (NPC, pad_u, pad_v, 0.37), (LI, pad_u, pad_v, 0.33),
               (MCON, pad_u, pad_v, CONTACT)]
    pins["g"] = (pad_u, [pad_v])

    # Source and drain rows, contacted along the diffusion
    pitch = PITCH_P if kind == "p" else PITCH_N
    columns = {"s": ux + finger + 0.45, "d": ux + finger + 0.45 + pitch}
    count = max(1, int((finger - 0.12 - CONTACT) / 0.34 + 1e-6) + 1)
    first = ux + finger / 2 - (count - 1) * 0.17
    for k, v in enumerate(rows):
        terminal = "s" if k % 2 == 0 else "d"
        column = columns[terminal]
        for i in range(count):
            shapes.append((LICON, first + i * 0.34, v, CONTACT))
        shapes.append((LI, first - 0.165, v - CONTACT / 2, column + 0.165, v + CONTACT / 2))
        shapes.append((MCON, column, v, CONTACT))
        pins.setdefault(terminal, (column, []))[1].append(v)
    return shapes, pins, columns["d"] + 0.165, top_v


# Two halves, one above the other in a single rpm, joined on li at their
# right-hand heads. Both pins stand on the left-hand heads, a column apart,
# and the far half's stub crosses the near half's head on met1.
def folded_resistor(length, width):
    shapes = []
    head = 2.0 + 0.08
    total = length + 2 * head
    rows = [1.0, 1.0 + width + RES_GAP]
    for v in rows:
        shapes.append((POLY, 0, v - width / 2, total, v + width / 2))
        shapes.append((POLYRES, head, v - width / 2, head + length, v + width / 2))
        for start in (0.08, head + length):
            shapes.append((LICON, start, v - 0.095, start + 2.0, v + 0.095))
            shapes.append((LI, start - 0.08, v - width / 2, start + 2.08, v + width / 2))
    near, far = rows
    shapes.append((RPM, -0.2, near - 0.635, total + 0.2, far + 0.635))
    shapes.append((PSDM, -0.11, near - width / 2 - 0.11, total + 0.11, far + width / 2 + 0.11))
    shapes.append((NPC, -0.095, near - width / 2 - 0.095, total + 0.095, far + width / 2 + 0.095))

    # Fold
    fold = head + length
    shapes.append((LI, fold - 0.08, near - width / 2, fold + 2.08, far + width / 2))

    # Pins
    pins = []
    for v, u in zip(rows, (0.58, 1.58)):
        shapes.append((MCON, u, v, CONTACT))
        pins.append((u, [v]))
    return shapes, pins, total, far + 0.635


# ------------------------------------------------------------------------------
# One block: p-row, channel of met2 tracks, n-row
# ------------------------------------------------------------------------------
# PMOS pins come down to their tracks on met1 and NMOS pins come up on met3,
# so a pin of either row may stand in any column of the channel.
def block(devices, y0, x0, resistor_part=None, capacitor=None):
    rows = {"p": [], "n": []}
    cursor = {"p": x0, "n": x0}
    for name, kind, drain, gate, source, w, l, fingers in devices:
        shapes, pins, width, height = mosfet(kind, w, l, fingers, gate == SUPPLY[kind])
        nets = {"d": drain, "g": gate, "s": source}
        rows[kind].append((cursor[kind], shapes, [(nets[t],) + pins[t] for t in "gsd"], height))
        gap = 0.6 if kind == "p" else 0.72
        cursor[kind] += width + gap - 0.165
    if resistor_part:
        name, end_a, end_b, w, l = resistor_part
        shapes, pins, width, height = folded_resistor(l, w)
        start = cursor["n"] + 1.5
        rows["n"].append((start, shapes, [(end_a,) + pins[0], (end_b,) + pins[1]], height))
        cursor["n"] = start + width + 1.5

    right = max(cursor.values()) + 1.0
    if capacitor:
        cap_x = cursor["n"] + 1.5
        right = max(right, cap_x + capacitor[3] + 1.0)

    # Pin positions of every net on the channel
    track_x = {}
    for kind in "pn":
        for u0, _, pins, _ in rows[kind]:
            for net, u, _ in pins:
                if net != SUPPLY[kind]:
                    track_x.setdefault(net, []).append(u0 + u)
    if capacitor:
        track_x[capacitor[1]].append(cap_x + capacitor[3] / 2)

    # Nets whose spans do not overlap share a track. A net that leaves the
    # block runs left to its spine.
    ends, track = [], {}
    for net in sorted(track_x, key=lambda net: min(track_x[net]) - 1000 * (net in LEAVING)):
        start = -1000 if net in LEAVING else min(track_x[net]) - 0.2
        end = max(track_x[net]) + 0.2
        free = [i for i, last in enumerate(ends) if last + 0.3 < start]
        track[net] = free[0] if free else len(ends)
        ends[track[net]:track[net] + 1] = [end]
    nets = list(track_x)

    height = {kind: max(part[3] for part in rows[kind]) for kind in "pn"}
    if capacitor:
        height["n"] = max(height["n"], 7.0)
    channel_bottom = y0 + 1.2 + RAIL + 0.5 + height["n"] + ROW_GAP
    track_y = {net: channel_bottom + 0.7 + track[net] * TRACK for net in nets}
    channel_top = channel_bottom + 0.7 + len(ends) * TRACK + 0.2
    base = {"p": (channel_top + ROW_GAP, 1), "n": (channel_bottom - ROW_GAP, -1)}

    for kind in "pn":
        origin, sign = base[kind]
        rail = height[kind] + 0.5

        # Device shapes
        for u0, shapes, pins, _ in rows[kind]:
            for layer, *values in shapes:
                if len(values) == 3:
                    square(layer, u0 + values[0], origin + sign * values[1], values[2])
                else:
                    box(layer, u0 + values[0], origin + sign * values[1], u0 + values[2], origin + sign * values[3])

            # Stubs to the rail or into the channel
            for net, u, vs in pins:
                x = u0 + u
                if net == SUPPLY[kind]:
                    box(MET1, x - WIRE / 2, origin + sign * (min(vs) - 0.16), x + WIRE / 2, origin + sign * (rail + RAIL / 2))
                    continue
                far = origin + sign * (max(vs) + 0.16)
                if kind == "p":
                    box(MET1, x - WIRE / 2, far, x + WIRE / 2, track_y[net] - WIRE / 2)
                    square(VIA1, x, track_y[net], 0.15)
                else:
                    landing = channel_bottom + 0.2
                    box(MET1, x - WIRE / 2, far, x + WIRE / 2, landing + WIRE / 2)
                    square(VIA1, x, landing, 0.15)
                    box(MET2, x - 0.185, landing - WIRE / 2, x + 0.185, landing + WIRE / 2)
                    square(VIA2, x, landing, 0.2)
                    box(MET3, x - STUB3 / 2, landing - STUB3 / 2, x + STUB3 / 2, track_y[net] + STUB3 / 2)
                    square(VIA2, x, track_y[net], 0.2)

        # Rail with its taps
        r0, r1 = origin + sign * rail, origin + sign * (rail + RAIL)
        box(MET1, SPINE["vss"] - 0.2, r0, right, r1)
        t0, t1 = origin + sign * (rail + 0.095), origin + sign * (rail + 0.505)
        box(TAP, x0, t0, right - 0.5, t1)
        box(LI, x0, t0, right - 0.5, t1)
        box({"p": NSDM, "n": PSDM}[kind], x0 - 0.125, t0 - sign * 0.125, right - 0.375, t1 + sign * 0.125)
        x = x0 + 0.3
        while x < right - 0.8:
            square(LICON, x, (t0 + t1) / 2, CONTACT)
            square(MCON, x, (t0 + t1) / 2, CONTACT)
            x += 0.51
        if kind == "p":
            box(NWELL, x0 - 0.6, origin - 0.5, right + 0.1, origin + rail + RAIL + 0.4)

        # Vias onto the supply spine
        for i in range(3):
            square(VIA1, SPINE[SUPPLY[kind]] + 0.5 + i * 0.4, (r0 + r1) / 2, 0.15)

    # Backstop capacitor at the end of the n-row, bottom plate on VSS. The
    # top plate lands on its track through a met3 island well over 1.34 um
    # from the capm, which Magic requires of met3 outside the plate.
    if capacitor:
        _, top_net, _, w, l = capacitor
        cx = cap_x
        cy = channel_bottom - ROW_GAP - 1.2
        box(CAPM, cx, cy, cx + w, cy - l)
        box(MET3, cx - 0.3, cy + 0.3, cx + w + 0.3, y0 + 1.2 + RAIL / 2 - 0.3)
        for i in range(6):
            for j in range(6):
                square(VIA3, cx + 0.6 + i * 0.76, cy - 0.6 - j * 0.76, 0.2)
        box(MET4, cx, cy, cx + w, cy - l)
        box(MET4, cx + w / 2 - 0.4, cy, cx + w / 2 + 0.4, track_y[top_net] + 0.4)
        square(MET3, cx + w / 2, track_y[top_net], 0.6)
        square(VIA3, cx + w / 2, track_y[top_net], 0.2)
        square(VIA2, cx + w / 2, track_y[top_net], 0.2)
        rail_y = y0 + 1.2 + RAIL / 2
        for i in range(3):
            square(VIA2, cx + 0.8 + i * 0.6, rail_y, 0.2)
            square(VIA1, cx + 0.8 + i * 0.6, rail_y, 0.15)
        box(MET2, cx + 0.5, rail_y - 0.2, cx + 2.3, rail_y + 0.2)

    return {"nets": nets, "track_y": track_y, "track_x": track_x, "right": right,
            "top": base["p"][0] + height["p"] + 0.5 + RAIL + 0.4}


# ------------------------------------------------------------------------------
# Placement: driver at the bottom, set-reset gate, detector on top
# ------------------------------------------------------------------------------
blocks = []
y = 0.0
for devices, extra in ((DRIVER, {}), (PHASE, {"capacitor": BACKSTOP_CAP}), (ZCD, {"resistor_part": FEED})):
    blocks.append(block(devices, y, X0, **extra))
    y = blocks[-1]["top"] + 1.5
height = blocks[-1]["top"]

# Tracks and met3 spines of the nets that leave a block; signal ports run down
# to the bottom edge
for part in blocks:
    for net in part["nets"]:
        xs, y = part["track_x"][net], part["track_y"][net]
        start = min(xs) - 0.2
        if net in LEAVING:
            start = SPINE_X + 0.8 * LEAVING.index(net) - 0.2
            square(VIA2, start + 0.2, y, 0.2)
        box(MET2, start, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
for i, net in enumerate(LEAVING):
    x = SPINE_X + 0.8 * i
    ys = [part["track_y"][net] for part in blocks if net in part["track_y"]]
    bottom = 0.0 if net in PORTS else min(ys) - 0.25
    box(MET3, x - 0.2, bottom, x + 0.2, max(ys) + 0.25)
    if net in PORTS:
        label(MET3, net, x, 0.3)

# Supply spines on met2
for net, x in SPINE.items():
    box(MET2, x, 0.0, x + 1.8, height)
    label(MET2, net, x + 0.9, 0.3)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/kazbo_core.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("kazbo", unit=1e-6, precision=1e-9)
library.add(top)
library.write_gds(output)
(left, bottom), (right, top_edge) = top.bounding_box()
print(f"{output}: {right - left:.2f} x {top_edge - bottom:.2f} um")
