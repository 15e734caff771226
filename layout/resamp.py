# -----------------------------------------------------------------------------
# resamp.py  --  residue amplifier core layout, SKY130
# -----------------------------------------------------------------------------

import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("resamp.py: the klayout module cannot be imported; run this script with $PYTHON_EXE")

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
NBIAS = "PTTTTDDTTT"

# PMOS sources, 4/2, gate pbias, source vdd: M xsrcm, O xsrco, P xbp_dio
SOURCES = "PMMOOOOMM"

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

# ---------------------------------------------------------------- layers and rules

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
          "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}
LABELS = {"m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
SPACE = {"poly": 0.21, "li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

SD     = 0.34       # source or drain width, one licon column
BAR    = 0.35       # gate bar distance from diffusion, and its height
TRACK  = 0.32       # m2 track width
TRUNK  = 0.4        # m3 trunk width
CELL_W = 38.88
UNIT   = 5.28       # MIM bottom plate, capm 5 x 5 inside
GAP    = 1.2        # bottom-plate gap (capm.2b)
CF_TRIM = 0.03      # each C_f top plate 4.97 um wide, as in spice/resamp.sp

shapes = []         # (layer, box, net)
labels = []         # (layer, text, x, y)
tracks = {}         # name: [y, net, x list]

# ---------------------------------------------------------------- drawing


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    shapes.append((layer, db.DBox(x1, y1, x2, y2), net))


def square(layer, x, y, size, net=None):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def path(layer, points, width, net):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
             max(xa, xb) + width / 2, max(ya, yb) + width / 2, net)


def cuts(layer, fixed, start, stop, size, pitch, net=None, vertical=True):
    """A row of cuts centred in start..stop; returns the span they cover."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - ((count - 1) * pitch + size) / 2
    for n in range(count):
        low = first + n * pitch
        if vertical:
            rect(layer, fixed - size / 2, low, fixed + size / 2, low + size, net)
        else:
            rect(layer, low, fixed - size / 2, low + size, fixed + size / 2, net)
    return first, first + (count - 1) * pitch + size


def via2(x, y, net):
    square("via2", x, y, 0.2, net)
    square("m2", x, y, 0.37, net)
    square("m3", x, y, 0.37, net)


def via3(x, y, net):
    square("via3", x, y, 0.2, net)
    square("m3", x, y, 0.38, net)
    square("m4", x, y, 0.34, net)


def track(name, y, net):
    tracks[name] = [y, net, []]


def strap(x, y, name):
    """m1 from y to a track, with its via1."""
    track_y, net, xs = tracks[name]
    rect("m1", x - 0.13, y, x + 0.13, track_y + (0.16 if track_y > y else -0.16), net)
    square("via1", x, track_y, 0.15, net)
    xs.append(x)


def trunk(x, y1, y2, net, names):
    rect("m3", x - TRUNK / 2, y1, x + TRUNK / 2, y2, net)
    for name in names:
        via2(x, tracks[name][0], net)
        tracks[name][2].append(x)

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


def island(x, y, w, lengths, nets, gates, bars, to, picks=(), tie=None):
    """One diffusion with its gates, contacts, gate bars and m1 straps.

    bars: gate net to "top" or "bot". to: net to track, or None for no strap.
    picks: (gate net, place), place "left", "right", ("sd", n) or ("gate", n).
    tie: side of a dummy's gate bar, joined by li to its own diffusion.
    """
    lengths = lengths if isinstance(lengths, list) else [lengths] * len(gates)
    sd_x, gate_x = [x], []
    for length in lengths:
        gate_x.append(sd_x[-1] + SD)
        sd_x.append(gate_x[-1] + length)
    end, top = sd_x[-1] + SD, y + w
    rect("diff", x, y, end, top)
    info = {"x": x, "end": end, "y": y, "top": top, "sd": [s + SD / 2 for s in sd_x], "bars": {}}
    bars = {gates[0]: tie} if tie else bars

    # gate bars
    for net, side in bars.items():
        chosen = [n for n, gate in enumerate(gates) if gate == net]
        x1, x2 = gate_x[chosen[0]] - 0.1, gate_x[chosen[-1]] + lengths[chosen[-1]] + 0.1
        if x2 - x1 < 0.4:
            x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
        y1, y2 = (top + BAR, top + 2 * BAR) if side == "top" else (y - 2 * BAR, y - BAR)
        bar_y = (y1 + y2) / 2
        rect("poly", x1, y1, x2, y2, net)
        lx1, lx2 = cuts("licon", bar_y, x1 + 0.05, x2 - 0.05, 0.17, 0.34, net, vertical=False)
        rect("npc", lx1 - 0.1, bar_y - 0.185, lx2 + 0.1, bar_y + 0.185)
        li1, li2 = lx1 - 0.08, lx2 + 0.08
        places = []
        for pick_net, place in picks:
            if pick_net == net:
                px = {"left": x - 0.45, "right": end + 0.45}.get(place)
                if px is None:
                    px = info["sd"][place[1]] if place[0] == "sd" else gate_x[place[1]] + lengths[place[1]] / 2
                places.append(px)
                li1, li2 = min(li1, px - 0.085), max(li2, px + 0.085)
        if tie:
            li1, li2 = min(li1, info["sd"][0] - 0.085), max(li2, info["sd"][-1] + 0.085)
        rect("li", li1, bar_y - 0.115, li2, bar_y + 0.115, net)
        for px in places:
            square("mcon", px, bar_y, 0.17, net)
            strap(px, bar_y - 0.145 if tracks[to[net]][0] > bar_y else bar_y + 0.145, to[net])
        info["bars"][net] = (x1, x2, bar_y, li1, li2)

    # gates
    for gx, length, net in zip(gate_x, lengths, gates):
        side = bars.get(net)
        rect("poly", gx, y - (2 * BAR if side == "bot" else 0.13), gx + length,
             top + (2 * BAR if side == "top" else 0.13), net)

    # sources and drains
    for sx, net in zip(info["sd"], nets):
        l1, l2 = cuts("licon", sx, y + 0.06, top - 0.06, 0.17, 0.34, net)
        li1, li2 = l1 - 0.08, l2 + 0.08
        if li2 - li1 < 0.36:
            li1, li2 = (li1 + li2) / 2 - 0.18, (li1 + li2) / 2 + 0.18
        rect("li", sx - 0.085, li1, sx + 0.085, li2, net)
        if tie:
            bar_y = info["bars"][gates[0]][2]
            rect("li", sx - 0.085, min(li1, bar_y), sx + 0.085, max(li2, bar_y), net)
        if to.get(net) is None:
            continue
        m1, m2 = cuts("mcon", sx, li1, li2, 0.17, 0.36, net)
        rect("m1", sx - 0.13, m1 - 0.06, sx + 0.13, m2 + 0.06, net)
        strap(sx, m2 if tracks[to[net]][0] > top else m1, to[net])
    return info


def dummy(x, y, w, length, net, rail_name):
    return island(x, y, w, length, [net, net], [net], {}, {net: rail_name}, tie="bot")


def implant(layer, infos, grow):
    rect(layer, min(i["x"] for i in infos) - grow, min(i["y"] for i in infos) - grow,
         max(i["end"] for i in infos) + grow, max(i["top"] for i in infos) + grow)


def rail(name, y, net, implant_layer, x1=0.6, x2=CELL_W - 0.6):
    """Tap strip under an m2 rail."""
    track(name, y, net)
    tracks[name][2] += [x1, x2]
    rect("tap", x1, y - 0.205, x2, y + 0.205)
    rect(implant_layer, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    cuts("licon", y, x1 + 0.12, x2 - 0.12, 0.17, 0.34, net, vertical=False)
    rect("li", x1 + 0.04, y - 0.125, x2 - 0.04, y + 0.125, net)
    return name, y, net, x1, x2


def tap_pickups(y, net, x1, x2):
    """mcon, m1 and via1 from a tap strip to its rail, wherever the straps leave room."""
    taken = db.Region([box.to_itype(0.001) for layer, box, _ in shapes if layer == "m1"])
    last, px = -10.0, x1 + 0.4
    while px < x2 - 0.4:
        room = db.Region(db.DBox(px - 0.3, y - 0.37, px + 0.3, y + 0.37).to_itype(0.001))
        if px - last > 2.0 and taken.interacting(room).is_empty():
            square("mcon", px, y, 0.17, net)
            rect("m1", px - 0.16, y - 0.2, px + 0.16, y + 0.2, net)
            square("via1", px, y, 0.15, net)
            last = px
        px += 0.1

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
T2        = {"nmid": 26.35, "pmid": 26.95, "pcasc": 27.55, "pbias": 28.15, "out": 28.75, "mirror": 29.35}
Y_S       = 30.55
T1        = {"fold_o": 35.75, "fold_m": 36.35, "tail": 36.95, "out": 37.55, "rst_b": 38.15, "rst": 38.75,
             "vcm": 39.35}
Y_VSS_TOP = 39.95
Y_P       = 41.2
W_PAIR    = 5.625
ARRAY_X   = 0.6
ARRAY_Y   = 49.2

for zone, table in (("t4", T4), ("t3", T3), ("t2", T2), ("t1", T1)):
    for net, y in table.items():
        track(f"{zone}.{net}", y, net)
rails = [rail("bot.vss", Y_BOT, "vss", "psdm"), rail("t4.vss", Y_VSS_MID, "vss", "psdm"),
         rail("t2.vdd", Y_VDD, "vdd", "nsdm"), rail("t1.vss", Y_VSS_TOP, "vss", "psdm")]


def to(zone, *nets, **more):
    return {net: f"{zone}.{net}" for net in nets} | more

# ---------------------------------------------------------------- transistor rows

# bias mirror, tail, pin switch
nbias_nets = shared_nets(NBIAS, {"T": "tail", "D": "nbias", "P": "pbias"}, "vss")
n2 = [island(0.9, Y_N2, 3, 4, ["vss", "pcasc"], ["nbias"], {"nbias": "top"},
             to("t4", "pcasc", "nbias", vss="bot.vss"), [("nbias", ("sd", 0))]),
      dummy(6.0, Y_N2, 4, 2, "vss", "bot.vss"),
      island(9.1, Y_N2, 4, 2, nbias_nets, ["nbias"] * len(NBIAS), {"nbias": "top"},
             to("t4", "tail", "nbias", "pbias", vss="bot.vss"), [("nbias", ("sd", 1)), ("nbias", ("sd", 7))]),
      dummy(33.6, Y_N2, 4, 2, "vss", "bot.vss"),
      island(36.84, Y_N2, 3, 0.15, ["nbias", "ibias", "nbias"], ["pd_b", "pd_b"], {"pd_b": "top"},
             to("t4", "nbias", "ibias", "pd_b"), [("pd_b", "right")])]

# NMOS cascodes, wide-swing mirror, clamps, ncasc diode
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
             [("pd", ("sd", 0)), ("ncasc", ("gate", 1))])]

# PMOS bias branches and clamps
b = [island(5.0, Y_B, 2.5, 4, ["vdd", "nmid"], ["pbias"], {"pbias": "bot"},
            to("t3", "pbias", nmid="t2.nmid", vdd="t2.vdd"), [("pbias", ("gate", 0))]),
     island(11.0, Y_B, 2.5, 0.5, ["pmid", "pbias"], ["pcasc"], {"pcasc": "bot"},
            to("t3", "pbias", "pcasc", pmid="t2.pmid"), [("pcasc", ("gate", 0))]),
     island(15.7, Y_B, 2.5, 0.5, ["nmid", "ncasc"], ["pcasc"], {"pcasc": "bot"},
            to("t3", "ncasc", "pcasc", nmid="t2.nmid"), [("pcasc", ("gate", 0))]),
     island(19.0, Y_B, 1, 4, ["vdd", "pcasc"], ["pcasc"], {"pcasc": "bot"},
            to("t3", "pcasc", vdd="t2.vdd"), [("pcasc", ("gate", 0))]),
     island(24.6, Y_B, 0.42, 0.15, ["pbias", "vdd", "pcasc"], ["pd_b", "pd_b"], {"pd_b": "bot"},
            to("t3", "pbias", "pcasc", "pd_b", vdd="t2.vdd"), [("pd_b", "right")])]

# PMOS sources and cascodes
source_nets = shared_nets(SOURCES, {"M": "fold_m", "O": "fold_o", "P": "pmid"}, "vdd")
s = [island(0.9, Y_S, 4, 0.5, ["fold_m", "mirror", "fold_m"], ["pcasc"] * 2, {"pcasc": "bot"},
            to("t2", "mirror", "pcasc", fold_m="t1.fold_m"), [("pcasc", ("sd", 0))]),
     dummy(3.3, Y_S, 4, 2, "vdd", "t2.vdd"),
     island(6.4, Y_S, 4, 2, source_nets, ["pbias"] * len(SOURCES), {"pbias": "bot"},
            to("t2", "pmid", "pbias", vdd="t2.vdd", fold_m="t1.fold_m", fold_o="t1.fold_o"),
            [("pbias", ("sd", 2))]),
     dummy(30.56, Y_S, 4, 2, "vdd", "t2.vdd"),
     island(33.66, Y_S, 4, 0.5, ["fold_o", "out", "fold_o"], ["pcasc"] * 2, {"pcasc": "bot"},
            to("t2", "out", "pcasc", fold_o="t1.fold_o"), [("pcasc", ("sd", 2))])]

# input pair, reset switch and its half-size dummy
pair_units = PAIR.split()
pair_fingers = "".join(pair_units)
pair_nets = ["tail"]
for unit in pair_units:
    pair_nets += [{"A": "fold_m", "B": "fold_o"}[unit[0]], "tail"]
pair_gates = [{"A": "vcm", "B": "sum"}[finger] for finger in pair_fingers]
p_top = Y_P + W_PAIR
p = [dummy(1.0, Y_P, W_PAIR, 0.5, "vss", "t1.vss"),
     island(2.6, Y_P, W_PAIR, 0.5, pair_nets, pair_gates, {"vcm": "bot", "sum": "top"},
            to("t1", "tail", "fold_m", "fold_o", "vcm"), [("vcm", "right")]),
     dummy(17.3, Y_P, W_PAIR, 0.5, "vss", "t1.vss"),
     island(19.1, p_top - 0.84, 0.84, 0.15, ["sum", "sum"], ["rst_b"], {"rst_b": "bot"},
            to("t1", "rst_b", sum=None), [("rst_b", ("gate", 0))]),
     island(20.3, p_top - 1.68, 1.68, 0.15, ["sum", "out"], ["rst"], {"rst": "bot"},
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

# Different nets must keep their layer's spacing; this finds a slip in the
# tables above before DRC or LVS would.
by_net = {}
for layer, box, net in shapes:
    if layer in SPACE and net:
        by_net.setdefault((layer, net), db.Region()).insert(box.to_itype(0.001))
close = []
for (layer, net), region in by_net.items():
    for (other_layer, other), other_region in by_net.items():
        if layer == other_layer and net < other:
            found = region.separation_check(other_region, round(SPACE[layer] * 1000)).polygons()
            found += region & other_region
            close += [f"{layer} {net}/{other} at ({box.left / 1000:g}, {box.bottom / 1000:g})"
                      for box in (polygon.bbox() for polygon in found.each())]
if close:
    sys.exit("resamp.py: nets too close: " + "; ".join(close[:5]))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("resamp")
for layer, box, _ in shapes:
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
for layer, text, x, y in labels:
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"resamp: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")
