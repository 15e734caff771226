# -----------------------------------------------------------------------------
# comp1.py  --  comparator 1 layout, SKY130
# -----------------------------------------------------------------------------

import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("comp1.py: the klayout module cannot be imported; run this script with $PYTHON_EXE")

OUT = "build/layout/comp1.gds"

# ---------------------------------------------------------------- placement

# The latch, the precharge devices, the isolation inverters and the NAND
# latch are drawn for the p side, left of the axis, and mirrored onto the n
# side. Nets that cross the axis swap tracks there, so that each of them
# lies half on one track and half on the other.

# input pair, 24/0.75 in 3 um fingers, two-finger units around their drain,
# tail between units: A xinp (inp, dp), B xinn (inn, dn). The order reads
# the same mirrored with A and B exchanged, so each device is common-centroid
# and the drains of each side are mirror images.
PAIR = "AA BB BB AA BB AA AA BB"
PAIR_W = {"A": 3.0, "B": 3.0}

MIRRORED = {"inp": "inn", "dp": "dn", "lp": "ln", "bp": "bn", "sp": "sn", "outp": "outn", "np": "nn"}
MIRRORED |= {value: key for key, value in MIRRORED.items()}

# ---------------------------------------------------------------- layers and rules

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20)}
LABELS = {"m2": (69, 5), "m3": (70, 5)}
SPACE = {"poly": 0.21, "li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3}

SD     = 0.34       # source or drain width, one licon column
BAR    = 0.35       # gate bar distance from diffusion, and its height
TRACK  = 0.32       # m2 track width
TRUNK  = 0.4        # m3 trunk width
CROSS  = 0.6        # half span of a track crossing at the axis
AXIS   = 19.0
L_PAIR = 0.75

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


def draw_track(name):
    y, net, xs = tracks[name]
    rect("m2", min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2, net)


def contacts(x, y1, y2, net, name):
    """licon, li and mcon column on one source or drain, strapped to a track."""
    l1, l2 = cuts("licon", x, y1 + 0.06, y2 - 0.06, 0.17, 0.34, net)
    li1, li2 = l1 - 0.08, l2 + 0.08
    if li2 - li1 < 0.36:
        li1, li2 = (li1 + li2) / 2 - 0.18, (li1 + li2) / 2 + 0.18
    rect("li", x - 0.085, li1, x + 0.085, li2, net)
    if name is None:
        return li1, li2
    m1, m2 = cuts("mcon", x, li1, li2, 0.17, 0.36, net)
    rect("m1", x - 0.13, m1 - 0.06, x + 0.13, m2 + 0.06, net)
    strap(x, m2 if tracks[name][0] > y2 else m1, name)
    return li1, li2


def poly_contact(x, y, net, name, up):
    """One licon on poly, with its li pad and mcon, strapped to a track."""
    square("licon", x, y, 0.17, net)
    square("npc", x, y, 0.37)
    rect("li", x - 0.165, y - 0.115, x + 0.165, y + 0.115, net)
    square("mcon", x, y, 0.17, net)
    strap(x, y - 0.145 if up else y + 0.145, name)

# ---------------------------------------------------------------- transistors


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
        li1, li2 = contacts(sx, y, top, net, to.get(net))
        if tie:
            bar_y = info["bars"][gates[0]][2]
            rect("li", sx - 0.085, min(li1, bar_y), sx + 0.085, max(li2, bar_y), net)
    return info


def dummy(x, y, w, length, net, rail_name):
    return island(x, y, w, length, [net, net], [net], {}, {net: rail_name}, tie="bot")


def implant(layer, infos, grow):
    rect(layer, min(i["x"] for i in infos) - grow, min(i["y"] for i in infos) - grow,
         max(i["end"] for i in infos) + grow, max(i["top"] for i in infos) + grow)


def rail(name, y, net, implant_layer, x1, x2):
    """Tap strip under an m2 rail."""
    tracks.setdefault(name, [y, net, []])[2].extend([x1, x2])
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

# ---------------------------------------------------------------- crossings at the axis


def crossing(name, y1, y2, low, high):
    """Tracks that swap at the axis: low is on y1 left and y2 right, high the reverse."""
    track(f"{name}.l1", y1, low)
    track(f"{name}.l2", y2, high)
    track(f"{name}.r1", y1, high)
    track(f"{name}.r2", y2, low)


def draw_crossing(name):
    """low jogs up in m2 on the axis, high bridges over it in m3."""
    y1, low, left_low = tracks[f"{name}.l1"]
    y2, high, left_high = tracks[f"{name}.l2"]
    right_high, right_low = tracks[f"{name}.r1"][2], tracks[f"{name}.r2"][2]
    if max(left_high) > AXIS - CROSS or min(right_high) < AXIS + CROSS:
        sys.exit(f"comp1.py: a strap to {high} lies in the crossing of {name}")
    rect("m2", min(left_low) - 0.25, y1 - TRACK / 2, AXIS + TRACK / 2, y1 + TRACK / 2, low)
    rect("m2", AXIS - TRACK / 2, y1 - TRACK / 2, AXIS + TRACK / 2, y2 + TRACK / 2, low)
    rect("m2", AXIS - TRACK / 2, y2 - TRACK / 2, max(right_low) + 0.25, y2 + TRACK / 2, low)
    rect("m2", min(left_high) - 0.25, y2 - TRACK / 2, AXIS - CROSS, y2 + TRACK / 2, high)
    rect("m2", AXIS + CROSS, y1 - TRACK / 2, max(right_high) + 0.25, y1 + TRACK / 2, high)
    via2(AXIS - CROSS, y2, high)
    via2(AXIS + CROSS, y1, high)
    path("m3", [(AXIS - CROSS, y2), (AXIS + CROSS, y2), (AXIS + CROSS, y1)], 0.37, high)

# ---------------------------------------------------------------- floor plan, bottom up

Y_VSS      = 0.5
Y_CLK      = 1.15
Y_TAIL_DEV = 1.6
Y_TAIL     = 3.9
Y_HOLD     = 2.0        # tail hold PMOS, right of the tail
Y_HOLD_VDD = 3.3        # its vdd track
T_IN       = (4.5, 5.1)
Y_PAIR     = 6.25
T_DRAIN    = (9.95, 10.55)
Y_SIDE_VSS = 9.9
Y_N        = 11.2
T_LATCH    = (14.5, 15.1)
T_SIDE     = {"bp": 15.1, "sp": 15.7, "outp": 16.3, "outn": 16.9}
Y_DP       = 15.7
Y_P        = 16.95
Y_SIDE_P   = 17.75
Y_CLK_TOP  = 19.3
Y_VDD      = 20.0
T_OUT      = (20.6, 21.2)
Y_WELL     = (16.0, 20.55)
EDGE       = 0.6

track("vss", Y_VSS, "vss")
track("clk", Y_CLK, "clk")
track("tail", Y_TAIL, "tail")
track("clk.top", Y_CLK_TOP, "clk")
track("vdd", Y_VDD, "vdd")
crossing("in", *T_IN, "inp", "inn")
crossing("d", *T_DRAIN, "dn", "dp")
crossing("l", *T_LATCH, "lp", "ln")
crossing("o", *T_OUT, "outp", "outn")
shared = list(tracks)

# ---------------------------------------------------------------- p side

half = len(shapes)
for net, y in T_SIDE.items():
    track(f"s.{net}", y, net)
track("p.dp", Y_DP, "dp")
side_rail = rail("s.vss", Y_SIDE_VSS, "vss", "psdm", EDGE, 7.6)

# pair dummy, tied to vss
pair_left = AXIS - 8 * (SD + L_PAIR) - SD / 2
pair_dummy = dummy(pair_left - 0.3 - 2 * SD - L_PAIR, Y_PAIR, PAIR_W["A"], L_PAIR, "vss", "vss")

# latch, precharge
latch = [island(AXIS - 2.54, Y_N, 2, 0.3, ["dp", "lp", "dp"], ["ln", "ln"], {"ln": "top"},
                {"dp": "d.l2", "lp": "l.l1", "ln": "l.l2"}, [("ln", "left")]),
         island(AXIS - 2.54, Y_P, 2, 0.3, ["vdd", "lp", "vdd"], ["ln", "ln"], {"ln": "bot"},
                {"vdd": "vdd", "lp": "l.l1", "ln": "l.l2"}, [("ln", "left")]),
         island(AXIS - 5.3, Y_P, 1, 0.25, ["dp", "vdd", "lp"], ["clk", "clk"], {"clk": "top"},
                {"vdd": "vdd", "lp": "l.l1", "dp": "p.dp", "clk": "clk.top"}, [("clk", "right")])]

# isolation inverters, NAND latch
side_n = [island(4.6, Y_N, 0.42, 0.15, ["sp", "vss", "bp"], ["bp", "lp"], {"bp": "bot", "lp": "top"},
                 {"sp": "s.sp", "vss": "s.vss", "bp": "s.bp", "lp": "l.l1"},
                 [("bp", ("sd", 2)), ("lp", "right")]),
          island(1.6, Y_N, 1, 0.15, ["outp", "np", "vss"], ["sp", "outn"], {"sp": "top", "outn": "bot"},
                 {"outp": "s.outp", "vss": "s.vss", "sp": "s.sp", "outn": "s.outn"},
                 [("sp", "left"), ("outn", ("sd", 1))])]
side_p = [island(5.58, Y_SIDE_P, 0.84, 0.25, ["bp", "vdd", "sp"], ["lp", "bp"], {"lp": "bot", "bp": "top"},
                 {"bp": "s.bp", "vdd": "vdd", "sp": "s.sp", "lp": "l.l1"},
                 [("lp", "right"), ("bp", ("sd", 0))]),
          island(1.6, Y_SIDE_P, 1, 0.25, ["outp", "vdd", "outp"], ["sp", "outn"], {"sp": "bot", "outn": "top"},
                 {"outp": "s.outp", "vdd": "vdd", "sp": "s.sp", "outn": "s.outn"},
                 [("sp", "left"), ("outn", "right")])]

# trunks
trunk(AXIS - 6.0, T_DRAIN[1] - 0.25, Y_DP + 0.25, "dp", ["d.l2", "p.dp"])
trunk(AXIS - 11.0, Y_CLK - 0.25, Y_CLK_TOP + 0.25, "clk", ["clk", "clk.top"])
trunk(0.8, Y_VSS - 0.2, Y_SIDE_VSS + 0.25, "vss", ["vss", "s.vss"])
trunk(0.9, T_SIDE["outp"] - 0.25, T_OUT[0] + 0.25, "outp", ["s.outp", "o.l1"])
trunk(4.0, T_SIDE["outn"] - 0.25, T_OUT[1] + 0.25, "outn", ["s.outn", "o.l2"])
labels.append(("m3", "outp", 0.9, Y_SIDE_P))

# local tracks, implants
for name in ("s.bp", "s.sp", "s.outp", "s.outn", "p.dp", "s.vss"):
    draw_track(name)
tap_pickups(*side_rail[1:])
for layer, islands in (("nsdm", [latch[0]]), ("psdm", latch[1:]), ("nsdm", side_n), ("psdm", side_p)):
    for info in islands:
        implant(layer, [info], 0.125)

# ---------------------------------------------------------------- n side, mirrored

for layer, box, net in shapes[half:]:
    shapes.append((layer, db.DBox(2 * AXIS - box.right, box.bottom, 2 * AXIS - box.left, box.top),
                   MIRRORED.get(net, net)))
for layer, text, x, y in list(labels):
    labels.append((layer, MIRRORED.get(text, text), 2 * AXIS - x, y))

# straps drawn on the p side reach the n side's part of their track
for name in shared:
    if ".r" not in name:
        tracks[name.replace(".l", ".r")][2] += [2 * AXIS - x for x in tracks[name][2]]

# ---------------------------------------------------------------- input pair

units = PAIR.split()
fingers = "".join(units)
if fingers[::-1].translate(str.maketrans("AB", "BA")) != fingers:
    sys.exit(f"comp1.py: {PAIR} does not read the same mirrored with A and B exchanged")
pitch = SD + L_PAIR
sd_x = [AXIS + (n - len(fingers) / 2) * pitch for n in range(len(fingers) + 1)]
width = [PAIR_W[finger] for finger in fingers]
gate_net = {"A": "inp", "B": "inn"}
drain_net = {"A": "dp", "B": "dn"}


def side_track(prefix, net, x):
    side = "l" if x < AXIS else "r"
    return next(f"{prefix}.{side}{n}" for n in (1, 2) if tracks[f"{prefix}.{side}{n}"][1] == net)


def reach(own, neighbour):
    """Diffusion past a unit's outer gate. Beside a narrower unit it stops
    0.25 um out (poly.7), so that the step clears the narrower unit's gate."""
    return 0.25 if neighbour is not None and neighbour < own else SD


bar_y = Y_PAIR - 1.5 * BAR
for k, unit in enumerate(units):
    first, last = 2 * k, 2 * k + 1
    own = PAIR_W[unit[0]]
    left = sd_x[first] + SD / 2 - reach(own, width[first - 1] if k else None)
    right = sd_x[last + 1] - SD / 2 + reach(own, width[last + 1] if last + 1 < len(fingers) else None)
    rect("diff", left, Y_PAIR, right, Y_PAIR + PAIR_W[unit[0]])
    for n in (first, last):
        rect("poly", sd_x[n] + SD / 2, Y_PAIR - 2 * BAR, sd_x[n] + SD / 2 + L_PAIR,
             Y_PAIR + PAIR_W[unit[0]] + 0.13, gate_net[unit[0]])
    rect("poly", sd_x[first] + SD / 2, Y_PAIR - 2 * BAR, sd_x[last] + SD / 2 + L_PAIR, Y_PAIR - BAR,
         gate_net[unit[0]])
    x = sd_x[first + 1]
    poly_contact(x, bar_y, gate_net[unit[0]], side_track("in", gate_net[unit[0]], x), up=False)
    contacts(x, Y_PAIR, Y_PAIR + PAIR_W[unit[0]], drain_net[unit[0]], side_track("d", drain_net[unit[0]], x))

# shared sources take contacts up to the narrower unit
for n in range(0, len(fingers) + 1, 2):
    height = min(width[max(n - 1, 0)], width[min(n, len(fingers) - 1)])
    contacts(sd_x[n], Y_PAIR, Y_PAIR + height, "tail", "tail")
labels += [("m2", "inp", AXIS - 7.6, T_IN[0]), ("m2", "inn", AXIS + 7.6, T_IN[0])]

# ---------------------------------------------------------------- tail, across the axis

y_gate = Y_TAIL_DEV + SD
rect("diff", AXIS - 0.25, Y_TAIL_DEV, AXIS + 0.25, y_gate + 1.0 + SD)
rect("poly", AXIS - 1.05, y_gate, AXIS + 1.05, y_gate + 1.0, "clk")
for x in (AXIS - 0.8, AXIS + 0.8):
    poly_contact(x, y_gate + 0.5, "clk", "clk", up=False)
for y, name in ((Y_TAIL_DEV + SD / 2, "vss"), (y_gate + 1.0 + SD / 2, "tail")):
    square("licon", AXIS, y, 0.17, name)
    rect("li", AXIS - 0.165, y - 0.115, AXIS + 0.165, y + 0.115, name)
    square("mcon", AXIS, y, 0.17, name)
    strap(AXIS, y + (0.145 if name == "vss" else -0.145), name)
rect("nsdm", AXIS - 0.375, Y_TAIL_DEV - 0.125, AXIS + 0.375, y_gate + 1.0 + SD + 0.125)
rect("nsdm", pair_dummy["x"] - 0.125, Y_PAIR - 0.125, 2 * AXIS - pair_dummy["x"] + 0.125,
     Y_PAIR + max(PAIR_W.values()) + 0.125)

# ---------------------------------------------------------------- tail hold, beside the tail

# xrtl holds the tail at vdd between strobes. It sits right of the tail in a
# well of its own, with an n-tap beside its source; tail and clk are common to
# both sides, so it leaves the pair's mirror symmetry as it was. vdd reaches
# it from the top rail through an m3 trunk past the n side's devices.
hold_x, hold_y, hold_w = AXIS + 1.5, Y_HOLD, 0.42
track("vdd.low", Y_HOLD_VDD, "vdd")
hold = island(hold_x, hold_y, hold_w, 0.25, ["tail", "vdd"], ["clk"], {"clk": "bot"},
              {"tail": "tail", "vdd": "vdd.low", "clk": "clk"}, [("clk", ("gate", 0))])
tap_x = hold["end"] + 0.3
rect("tap", tap_x, hold_y, tap_x + 0.42, hold_y + hold_w)
square("licon", tap_x + 0.21, hold_y + hold_w / 2, 0.17, "vdd")
rect("li", tap_x + 0.045, hold_y + hold_w / 2 - 0.115, tap_x + 0.375, hold_y + hold_w / 2 + 0.115, "vdd")
rect("li", hold["sd"][1] - 0.085, hold_y + hold_w / 2 - 0.085, tap_x + 0.295,
     hold_y + hold_w / 2 + 0.085, "vdd")
implant("psdm", [hold], 0.125)
rect("nsdm", hold["end"] + 0.125, hold_y - 0.125, tap_x + 0.545, hold_y + hold_w + 0.125)
rect("nwell", hold_x - 0.18, hold_y - 0.21, tap_x + 0.6, hold_y + hold_w + 0.21)
trunk(AXIS + 12.5, Y_HOLD_VDD - 0.25, Y_VDD + 0.25, "vdd", ["vdd.low", "vdd"])
draw_track("vdd.low")

# ---------------------------------------------------------------- tracks, rails and ports

cell_w = 2 * AXIS
rails = [rail("vss", Y_VSS, "vss", "psdm", EDGE, cell_w - EDGE),
         rail("vdd", Y_VDD, "vdd", "nsdm", EDGE, cell_w - EDGE)]
rect("nwell", EDGE - 0.3, Y_WELL[0], cell_w - EDGE + 0.3, Y_WELL[1])
for name in ("vss", "clk", "tail", "clk.top", "vdd"):
    draw_track(name)
for name in ("in", "d", "l", "o"):
    draw_crossing(name)
for name, y, net, x1, x2 in rails:
    tap_pickups(y, net, x1, x2)
labels += [("m2", "clk", AXIS, Y_CLK), ("m2", "vdd", 2.0, Y_VDD), ("m2", "vss", 2.0, Y_VSS)]

# ---------------------------------------------------------------- checks and output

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
    sys.exit("comp1.py: nets too close: " + "; ".join(close[:5]))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comp1")
for layer, box in {(layer, box) for layer, box, _ in shapes}:
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
for layer, text, x, y in labels:
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"comp1: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")
