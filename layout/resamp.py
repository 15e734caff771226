# -----------------------------------------------------------------------------
# resamp.py  --  residue amplifier core layout, SKY130
# -----------------------------------------------------------------------------

import os
import sys

import draw
from draw import (SD, TRACK, check_spacing, cuts, dummy, implant, island, labels, path, rect,
                  square, tap_pickups, track, tracks, trunk, via2, via3, write)

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
if not os.path.isdir(PDK):
    sys.exit(f"resamp.py: {PDK} is missing; set PDK_ROOT to the folder that holds sky130A")

OUT = "build/layout/resamp.gds"

# ---------------------------------------------------------------- placement

# Finger order, left to right, one letter a finger. Every row has a dummy
# finger on its own diffusion at each end, tied to its supply.

# input pair, 5.625/0.5 LVT, two-finger units around their drain, tail between
# units: A xinp (vcm, fold_m), B xinn (sum, fold_o)
PAIR = "AA BB BB AA AA BB BB AA"

# bias mirror, 4/2, gate nbias, source vss: T xtail, D xdio, P xbp_src
NBIAS = "PTTTTDDTTTTTT"

# PMOS sources, 4/2, gate pbias, source vdd: M xsrcm, O xsrco, P xbp_dio.
# The row is full, so the PMOS cascodes sit in the bias row as four 2/0.5
# fingers each.
SOURCES = "PMMOOOOMMMMOO"

# wide-swing mirror, 2/1, gate mirror, source vss: A xsnkm, B xsnko
MIRROR = "ABBA"

# MIM array, top row first: L load (vss over out), F C_f (sum over out), s
# dummy under a summing-node pad, d dummy (vss over vss)
LOADS = ["LLLLLL"] * 4
CAPS = LOADS + ["dddddd",
                "dsssdd",
                "dFFFFd",
                "ddsssd",
                "dddddd"]
R0 = len(LOADS)     # first row of the C_f block

# ---------------------------------------------------------------- rules

CELL_W = 38.88
UNIT   = 5.28       # MIM bottom plate, capm 5 x 5 inside
GAP    = 1.2        # bottom-plate gap (capm.2b)
CF_TRIM = 0.03      # each C_f top plate 4.97 um wide, as in spice/resamp.sp

# ---------------------------------------------------------------- transistors


def shared_nets(fingers, drain, source):
    """Sources and drains of single fingers whose neighbours share a drain."""
    nets = []
    for n in range(len(fingers) + 1):
        if n % 2:
            nets.append(source)
            continue
        left, right = fingers[n - 1:n] or fingers[n], fingers[n:n + 1] or fingers[n - 1]
        if left != right:
            sys.exit(f"resamp.py: fingers {n - 1} and {n} of {fingers} share a drain but not a device")
        nets.append(drain[left])
    return nets


def rail(name, y, net, implant_layer, x1=0.6, x2=CELL_W - 0.6):
    return draw.rail(name, y, net, implant_layer, x1, x2)


# ---------------------------------------------------------------- floor plan, bottom up

Y_BOT     = 0.5
Y_N2      = 1.8
T4        = {"pd_b": 7.0, "ibias": 7.6, "pcasc": 8.2, "pbias": 8.8, "tail": 9.4, "nbias": 10.0, "pd": 10.6}
Y_VSS_MID = 11.2
Y_N1      = 12.45
T3        = {"sink_o": 16.65, "sink_m": 17.25, "out": 17.85, "mirror": 18.45, "ncasc": 19.05,
             "pd_b": 19.65, "pcasc": 20.25, "pbias": 20.85}
Y_B       = 22.05
Y_VDD     = 25.75
T2        = {"nmid": 26.35, "pmid": 26.95, "pcasc": 27.55, "pbias": 28.15, "out": 28.75, "mirror": 29.35,
             "fold_o": 29.95, "fold_m": 30.55}
Y_S       = 31.75
T1        = {"fold_o": 36.95, "fold_m": 37.55, "tail": 38.15, "out": 38.75, "rst_b": 39.35, "rst": 39.95,
             "vcm": 40.55}
Y_VSS_TOP = 41.15
Y_P       = 42.4
W_PAIR    = 5.625
ARRAY_X   = 0.6
ARRAY_Y   = 50.4

for zone, table in (("t4", T4), ("t3", T3), ("t2", T2), ("t1", T1)):
    for net, y in table.items():
        track(f"{zone}.{net}", y, net)
rails = [rail("bot.vss", Y_BOT, "vss", "psdm"), rail("t4.vss", Y_VSS_MID, "vss", "psdm"),
         rail("t2.vdd", Y_VDD, "vdd", "nsdm"), rail("t1.vss", Y_VSS_TOP, "vss", "psdm")]


def to(zone, *nets, **more):
    return {net: f"{zone}.{net}" for net in nets} | more

# ---------------------------------------------------------------- transistor rows

# bias mirror and tail
nbias_nets = shared_nets(NBIAS, {"T": "tail", "D": "nbias", "P": "pbias"}, "vss")
n2 = [dummy(0.9, Y_N2, 4, 2, "vss", "bot.vss"),
      island(4.0, Y_N2, 4, 2, nbias_nets, ["nbias"] * len(NBIAS), {"nbias": "top"},
             to("t4", "tail", "nbias", "pbias", vss="bot.vss"), [("nbias", ("sd", 1)), ("nbias", ("sd", 7))]),
      dummy(35.18, Y_N2, 4, 2, "vss", "bot.vss")]

# NMOS cascodes, wide-swing mirror, clamps, ncasc diode, pcasc source, pin switch
mirror_nets = shared_nets(MIRROR, {"A": "sink_m", "B": "sink_o"}, "vss")
n1 = [island(1.2, Y_N1, 3, 1, ["sink_m", "mirror"] * 2 + ["sink_m"], ["ncasc"] * 4, {"ncasc": "top"},
             to("t3", "sink_m", "mirror", "ncasc"), [("ncasc", ("gate", 0))]),
      dummy(7.3, Y_N1, 2, 1, "vss", "t4.vss"),
      island(9.4, Y_N1, 2, 1, mirror_nets, ["mirror"] * len(MIRROR), {"mirror": "top"},
             to("t3", "sink_m", "sink_o", "mirror", vss="t4.vss"), [("mirror", ("gate", 0))]),
      dummy(15.5, Y_N1, 2, 1, "vss", "t4.vss"),
      island(17.6, Y_N1, 3, 1, ["sink_o", "out"] * 2 + ["sink_o"], ["ncasc"] * 4, {"ncasc": "top"},
             to("t3", "sink_o", "out", "ncasc"), [("ncasc", ("gate", 0))]),
      island(24.0, Y_N1, 0.42, 0.15, ["nbias", "vss", "mirror"], ["pd", "pd"], {"pd": "bot"},
             to("t4", "nbias", "pd", "vss", mirror="t3.mirror"), [("pd", ("sd", 2))]),
      island(26.5, Y_N1, 0.42, [0.15, 2], ["ncasc", "vss", "ncasc"], ["pd", "ncasc"],
             {"pd": "bot", "ncasc": "top"}, to("t4", "pd", "vss", ncasc="t3.ncasc"),
             [("pd", ("sd", 0)), ("ncasc", ("gate", 1))]),
      island(30.1, Y_N1, 3, 4, ["vss", "pcasc"], ["nbias"], {"nbias": "bot"},
             to("t4", "pcasc", "nbias", "vss"), [("nbias", ("gate", 0))]),
      island(35.2, Y_N1, 3, 0.15, ["nbias", "ibias", "nbias"], ["pd_b", "pd_b"], {"pd_b": "bot"},
             to("t4", "nbias", "ibias", "pd_b"), [("pd_b", "right")])]

# PMOS bias branches, clamps and cascodes. Straps from this row up to t2 run
# beside the source row's straps down to the vdd rail, so every island keeps
# its upward contacts clear of the source row's vdd contacts.
b = [island(5.0, Y_B, 2.5, 4, ["vdd", "nmid"], ["pbias"], {"pbias": "bot"},
            to("t3", "pbias", nmid="t2.nmid", vdd="t2.vdd"), [("pbias", ("gate", 0))]),
     island(11.6, Y_B, 2.5, 0.5, ["pmid", "pbias"], ["pcasc"], {"pcasc": "bot"},
            to("t3", "pbias", "pcasc", pmid="t2.pmid"), [("pcasc", ("gate", 0))]),
     island(16.3, Y_B, 2.5, 0.5, ["nmid", "ncasc"], ["pcasc"], {"pcasc": "bot"},
            to("t3", "ncasc", "pcasc", nmid="t2.nmid"), [("pcasc", ("gate", 0))]),
     island(19.0, Y_B, 1, 4, ["vdd", "pcasc"], ["pcasc"], {"pcasc": "bot"},
            to("t3", "pcasc", vdd="t2.vdd"), [("pcasc", ("gate", 0))]),
     island(24.37, Y_B, 0.42, 0.15, ["pbias", "vdd", "pcasc"], ["pd_b", "pd_b"], {"pd_b": "bot"},
            to("t3", "pbias", "pcasc", "pd_b", vdd="t2.vdd"), [("pd_b", "right")]),
     island(30.0, Y_B, 2, 0.5, ["out", "fold_o"] * 2 + ["out"], ["pcasc"] * 4, {"pcasc": "bot"},
            to("t3", "out", "pcasc", fold_o="t2.fold_o"), [("pcasc", ("gate", 0))]),
     island(34.1, Y_B, 2, 0.5, ["mirror", "fold_m"] * 2 + ["mirror"], ["pcasc"] * 4, {"pcasc": "bot"},
            to("t3", "mirror", "pcasc", fold_m="t2.fold_m"), [("pcasc", ("gate", 3))])]

# PMOS sources
source_nets = shared_nets(SOURCES, {"M": "fold_m", "O": "fold_o", "P": "pmid"}, "vdd")
s = [dummy(0.85, Y_S, 4, 2, "vdd", "t2.vdd"),
     island(3.8, Y_S, 4, 2, source_nets, ["pbias"] * len(SOURCES), {"pbias": "bot"},
            to("t2", "pmid", "pbias", vdd="t2.vdd", fold_m="t1.fold_m", fold_o="t1.fold_o"),
            [("pbias", ("sd", 2))]),
     dummy(35.4, Y_S, 4, 2, "vdd", "t2.vdd")]

# input pair, reset switch and its half-size dummy
pair_units = PAIR.split()
pair_fingers = "".join(pair_units)
pair_nets = ["tail"]
for unit in pair_units:
    pair_nets += [{"A": "fold_m", "B": "fold_o"}[unit[0]], "tail"]
pair_gates = [{"A": "vcm", "B": "sum"}[finger] for finger in pair_fingers]
p_top = Y_P + W_PAIR
p = [dummy(1.4, Y_P, W_PAIR, 0.5, "vss", "t1.vss"),
     island(3.0, Y_P, W_PAIR, 0.5, pair_nets, pair_gates, {"vcm": "bot", "sum": "top"},
            to("t1", "tail", "fold_m", "fold_o", "vcm"), [("vcm", "right")]),
     dummy(17.7, Y_P, W_PAIR, 0.5, "vss", "t1.vss"),
     island(19.5, p_top - 0.84, 0.84, 0.15, ["sum", "sum"], ["rst_b"], {"rst_b": "bot"},
            to("t1", "rst_b", sum=None), [("rst_b", ("gate", 0))]),
     island(20.7, p_top - 1.68, 1.68, 0.15, ["sum", "out"], ["rst"], {"rst": "bot"},
            to("t1", "out", "rst", sum=None), [("rst", ("sd", 0))])]

# summing node over the pair: its gate bar, the switch drains, one m1 strap
_, _, sum_y, sum_start, _ = p[1]["bars"]["sum"]
sum_end = p[4]["sd"][0] + 0.085
rect("li", sum_start, sum_y - 0.115, sum_end, sum_y + 0.115, "sum")
rect("m1", sum_start, sum_y - 0.13, sum_end, sum_y + 0.13, "sum")
cuts("mcon", sum_y, sum_start + 0.1, sum_end - 0.1, 0.17, 0.8, "sum", vertical=False)
for info, regions in ((p[3], [0, 1]), (p[4], [0])):
    for n in regions:
        rect("li", info["sd"][n] - 0.085, info["top"] - 0.1, info["sd"][n] + 0.085, sum_y, "sum")

# implants and well
for layer, row in (("nsdm", n2), ("nsdm", n1), ("psdm", b), ("psdm", s), ("nsdm", p)):
    implant(layer, row, 0.125)
implant("lvtn", p, 0.18)
rect("nwell", 0.3, Y_B - 0.3, CELL_W - 0.3, Y_S + 4.3)

# ---------------------------------------------------------------- MIM array

column_x = [ARRAY_X + c * (UNIT + GAP) for c in range(6)]
row_y = [ARRAY_Y + (len(CAPS) - 1 - r) * (UNIT + GAP) for r in range(len(CAPS))]
kind = {(r, c): CAPS[r][c] for r in range(len(CAPS)) for c in range(6)}
bottom_net = {"L": "out", "F": "out", "s": "vss", "d": "vss"}
sum_gap = (R0 + 4, 2)           # bottom row, right of column 2: summing-node exit, no bridge
out_gap = (R0 + 2, 3)           # C_f row, right of column 3: out exit
load_gap = (R0 - 1, 3)          # lowest load row, right of column 3: out to the loads


def centre(r, c):
    return column_x[c] + UNIT / 2, row_y[r] + UNIT / 2


for (r, c), unit in kind.items():
    x, y = column_x[c], row_y[r]
    rect("m3", x, y, x + UNIT, y + UNIT, bottom_net[unit])
    trim = CF_TRIM if unit == "F" else 0.0
    rect("capm", x + 0.14, y + 0.14, x + UNIT - 0.14 - trim, y + UNIT - 0.14)

# bottom-plate bridges between like plates
bridges = set()
for (r, c), unit in kind.items():
    for dr, dc in ((0, 1), (1, 0)):
        other = kind.get((r + dr, c + dc))
        if other and bottom_net[other] == bottom_net[unit] and (dr, (r, c)) != (0, sum_gap):
            bridges.add((r, c, dr))
            x, y = column_x[c], row_y[r]
            if dc:
                rect("m3", x + UNIT, y, x + UNIT + GAP, y + UNIT, bottom_net[unit])
            else:
                rect("m3", x, y - GAP, x + UNIT, y, bottom_net[unit])

# Magic takes m4 over a capm for m4 over the bottom plate, and adds fringe up
# to 8 um away, so summing-node m4 near a C_f plate adds to C_f in the
# extracted netlist. Each C_f unit has one via3 at its edge and a strap to a
# pad over a dummy, the pads sit at the dummies' outer edge, and the summing
# node runs along those edges and down the left dummy column. Where it
# crosses the out m2, a bottom-plate bridge lies between them.
link_top = row_y[R0 + 1] + UNIT + GAP / 2
link_bottom = row_y[R0 + 3] + 0.8
link_x = column_x[0] + 1.6
for (r, c), unit in kind.items():
    cx = centre(r, c)[0]
    if unit == "s":
        pad_y = row_y[r] + (UNIT - 0.8 if r < R0 + 2 else 0.8)
        square("m4", cx, pad_y, 1.0, "sum")
        path("m4", [(cx, pad_y), (cx, link_top if r < R0 + 2 else pad_y)], 0.5, "sum")
    elif unit == "F":
        up = c <= 2
        via_y = row_y[r] + (UNIT - 0.38 if up else 0.38)
        square("via3", cx, via_y, 0.2, "sum")
        path("m4", [(cx, via_y), (cx, row_y[r - 1] + UNIT - 0.8 if up else row_y[r + 1] + 0.8)], 0.34, "sum")
path("m4", [(centre(R0 + 1, 3)[0], link_top), (link_x, link_top), (link_x, link_bottom),
            (centre(R0 + 3, 4)[0], link_bottom)], 0.5, "sum")

# dummy top plates, by a corner via3 to the nearest bridge, away from the summing node
for (r, c), unit in kind.items():
    if unit not in "ds":
        continue
    x, y = column_x[c], row_y[r]
    low = y + (UNIT - 0.54 if r == R0 + 3 else 0.54)
    if (r, c, 0) in bridges:
        corner, via = (x + UNIT - 0.54, low), (x + UNIT + GAP / 2, low)
    elif (r, c - 1, 0) in bridges:
        corner, via = (x + 0.54, low), (x - GAP / 2, low)
    elif (r, c, 1) in bridges:
        corner, via = (x + 0.54, y + 0.54), (x + 0.54, y - GAP / 2)
    else:
        corner, via = (x + 0.54, y + UNIT - 0.54), (x + 0.54, y + UNIT + GAP / 2)
    square("via3", *corner, 0.2, "vss")
    path("m4", [corner, via], 0.5, "vss")
    via3(*via, "vss")

# out: via2 on a C_f bridge, m2 down the column gap under bridges of vss
r, c = out_gap
out_x, out_y = column_x[c] + UNIT + GAP / 2, row_y[r] + UNIT / 2
out_foot = ARRAY_Y - 1.6
via2(out_x, out_y, "out")
rect("m2", out_x - 0.2, out_foot - 0.2, out_x + 0.2, out_y + 0.2, "out")

# loads: out m2 up the same column gap, under bridges of the dummy rows, to a
# via2 on a load bridge. The top plates take a via3 cluster each, m4 along
# every load row and an m4 spine down to a dummy bridge, all vss.
load_x, load_y = column_x[load_gap[1]] + UNIT + GAP / 2, centre(*load_gap)[1]
via2(load_x, load_y, "out")
rect("m2", out_x - 0.2, out_y - 0.2, out_x + 0.2, load_y + 0.2, "out")
for (r, c), unit in kind.items():
    if unit == "L":
        cx, cy = centre(r, c)
        for dx in (-0.3, 0.3):
            for dy in (-0.3, 0.3):
                square("via3", cx + dx, cy + dy, 0.2, "vss")
        square("m4", cx, cy, 1.0, "vss")
for r in range(R0):
    path("m4", [centre(r, 0), centre(r, 5)], 0.5, "vss")
spine_x = column_x[1] + UNIT + GAP / 2
path("m4", [(spine_x, centre(0, 0)[1]), (spine_x, centre(R0, 0)[1])], 0.5, "vss")
via3(spine_x, centre(R0, 0)[1], "vss")

# summing node down to a stack over the right pair dummy
sum_x = column_x[sum_gap[1]] + UNIT + GAP / 2
stack_x = p[2]["x"] + SD + 0.25
path("m4", [(sum_x, link_bottom), (sum_x, ARRAY_Y - 0.9), (stack_x, ARRAY_Y - 0.9), (stack_x, sum_y)], 0.6, "sum")
via3(stack_x, sum_y, "sum")
via2(stack_x, sum_y, "sum")
square("via1", stack_x, sum_y, 0.15, "sum")
square("m1", stack_x, sum_y, 0.32, "sum")
square("m2", stack_x, sum_y, 0.5, "sum")
square("m3", stack_x, sum_y, 0.5, "sum")

# ---------------------------------------------------------------- trunks and ports

array_foot = ARRAY_Y + 0.5
trunk(0.8, 0.3, array_foot, "vss", ["bot.vss", "t4.vss", "t1.vss"])
trunk(CELL_W - 0.8, 0.3, array_foot, "vss", ["bot.vss", "t4.vss", "t1.vss"])
trunk(out_x, T3["out"] - 0.25, out_foot + 0.25, "out", ["t3.out", "t2.out", "t1.out"])
via2(out_x, out_foot, "out")
trunk(10.5, T4["tail"] - 0.25, T1["tail"] + 0.25, "tail", ["t4.tail", "t1.tail"])
trunk(14.0, T4["pbias"] - 0.25, T2["pbias"] + 0.25, "pbias", ["t4.pbias", "t3.pbias", "t2.pbias"])
trunk(2.4, T4["pcasc"] - 0.25, T2["pcasc"] + 0.25, "pcasc", ["t4.pcasc", "t3.pcasc", "t2.pcasc"])
trunk(1.6, T3["mirror"] - 0.25, T2["mirror"] + 0.25, "mirror", ["t3.mirror", "t2.mirror"])
trunk(36.9, T4["pd_b"] - 0.25, T3["pd_b"] + 0.25, "pd_b", ["t4.pd_b", "t3.pd_b"])
trunk(37.2, T2["fold_m"] - 0.25, T1["fold_m"] + 0.25, "fold_m", ["t2.fold_m", "t1.fold_m"])
trunk(33.6, T2["fold_o"] - 0.25, T1["fold_o"] + 0.25, "fold_o", ["t2.fold_o", "t1.fold_o"])

labels += [("m4", "sum", sum_x, ARRAY_Y - 0.9), ("m3", "out", out_x, T2["out"] + 1.0),
           ("m3", "pd_b", 36.9, T3["pd_b"] - 1.0), ("m2", "vdd", 2.0, Y_VDD), ("m2", "vss", 2.0, Y_BOT)]
for name in ("t4.pd", "t4.ibias", "t1.vcm", "t1.rst", "t1.rst_b"):
    y, net, xs = tracks[name]
    labels.append(("m2", net, max(xs), y))

# ---------------------------------------------------------------- tracks, taps and output

for name, (y, net, xs) in tracks.items():
    if xs:
        x1, x2 = min(xs) - 0.25, max(xs) + 0.25
        rect("m2", x1, y - TRACK / 2, max(x2, x1 + 1.0), y + TRACK / 2, net)
for name, y, net, x1, x2 in rails:
    tap_pickups(y, net, x1, x2)

check_spacing("resamp.py")
write("resamp", OUT)
