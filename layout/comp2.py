# -----------------------------------------------------------------------------
# comp2.py  --  comparator 2 and hold array layout, SKY130
# -----------------------------------------------------------------------------

import sys

from draw import (BAR, SD, TRACK, check_spacing, contacts, cuts, db, draw_track, dummy, implant, island, labels, path,
                  poly_contact, rail, rect, shapes, square, strap, tap_pickups, track, tracks, trunk, via2, via3,
                  write)

OUT = "build/layout/comp2.gds"

# ---------------------------------------------------------------- placement

# The comparator is drawn as comparator 1: the latch, the precharge devices,
# the isolation inverters and the NAND latch for the p side, left of the
# axis, then mirrored onto the n side. Nets that cross the axis swap tracks
# there, so that each of them lies half on one track and half on the other.
# The held reference (ref) takes the place of inn on the n side.

# input pair, 12/0.75 in 1.5 um fingers, two-finger units around their drain,
# tail between units: A xinp (inp, dp), B xinn (ref, dn). The order reads
# the same mirrored with A and B exchanged, so each device is common-centroid
# and the drains of each side are mirror images.
PAIR = "AA BB BB AA BB AA AA BB"
PAIR_W = {"A": 1.5, "B": 1.5}

MIRRORED = {"inp": "ref", "dp": "dn", "lp": "ln", "bp": "bn", "sp": "sn", "outp": "outn", "np": "nn"}
MIRRORED |= {value: key for key, value in MIRRORED.items()}

# hold array, top row first: U unit (ref over vss), d dummy (vss over vss)
HOLD = ["d" * 18] + ["d" + "U" * 16 + "d"] * 8 + ["d" * 18]

# ---------------------------------------------------------------- rules

CROSS  = 0.6        # half span of a track crossing at the axis
AXIS   = 19.0
L_PAIR = 0.75
CAP_W  = 1.14       # capm of one unit, CDAC2's 1.2 less its share of the wiring
CAP_L  = 1.13
PITCH  = 2.04       # capm.2a spacing between units on one bottom plate
MARGIN = 0.4        # bottom plate past the outer capm, room for a dummy's via3
M4_W   = 0.34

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
        sys.exit(f"comp2.py: a strap to {high} lies in the crossing of {name}")
    rect("m2", min(left_low) - 0.25, y1 - TRACK / 2, AXIS + TRACK / 2, y1 + TRACK / 2, low)
    rect("m2", AXIS - TRACK / 2, y1 - TRACK / 2, AXIS + TRACK / 2, y2 + TRACK / 2, low)
    rect("m2", AXIS - TRACK / 2, y2 - TRACK / 2, max(right_low) + 0.25, y2 + TRACK / 2, low)
    rect("m2", min(left_high) - 0.25, y2 - TRACK / 2, AXIS - CROSS, y2 + TRACK / 2, high)
    rect("m2", AXIS + CROSS, y1 - TRACK / 2, max(right_high) + 0.25, y1 + TRACK / 2, high)
    via2(AXIS - CROSS, y2, high)
    via2(AXIS + CROSS, y1, high)
    path("m3", [(AXIS - CROSS, y2), (AXIS + CROSS, y2), (AXIS + CROSS, y1)], 0.37, high)

# ---------------------------------------------------------------- floor plan, bottom up

# Comparator rows; the hold array lies below y = 0 until the whole cell is
# moved up by its height.
Y_VSS      = 0.5
Y_CLK      = 1.15
Y_TAIL_DEV = 1.6
Y_HOLD     = 2.0        # hold switch, right of the tail
Y_INN      = 3.3
Y_TAIL     = 3.9
T_IN       = (4.5, 5.1)
Y_PAIR     = 6.25
T_DRAIN    = (8.45, 9.05)
Y_SIDE_VSS = 8.4
Y_N        = 9.7
T_LATCH    = (13.0, 13.6)
T_SIDE     = {"bp": 13.6, "sp": 14.2, "outp": 14.8, "outn": 15.4}
Y_DP       = 14.2
Y_P        = 15.45
Y_SIDE_P   = 16.25
Y_CLK_TOP  = 17.8
Y_VDD      = 18.5
T_OUT      = (19.1, 19.7)
Y_WELL     = (14.5, 19.05)
EDGE       = 0.6
ARRAY_TOP  = -0.6       # bottom plate's upper edge, 1.5 um below the clk trunks
HOLD_X     = 22.5
PORT_LEFT  = 1.6
PORT_RIGHT = 37.0
SPINE_GAP  = 9          # hold array column left of the ref spine

track("vss", Y_VSS, "vss")
track("clk", Y_CLK, "clk")
track("tail", Y_TAIL, "tail")
track("clk.top", Y_CLK_TOP, "clk")
track("vdd", Y_VDD, "vdd")
crossing("in", *T_IN, "inp", "ref")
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
trunk(0.8, ARRAY_TOP - 0.1, Y_SIDE_VSS + 0.25, "vss", ["vss", "s.vss"])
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
    sys.exit(f"comp2.py: {PAIR} does not read the same mirrored with A and B exchanged")
pitch = SD + L_PAIR
sd_x = [AXIS + (n - len(fingers) / 2) * pitch for n in range(len(fingers) + 1)]
gate_net = {"A": "inp", "B": "ref"}
drain_net = {"A": "dp", "B": "dn"}


def side_track(prefix, net, x):
    side = "l" if x < AXIS else "r"
    return next(f"{prefix}.{side}{n}" for n in (1, 2) if tracks[f"{prefix}.{side}{n}"][1] == net)


bar_y = Y_PAIR - 1.5 * BAR
for k, unit in enumerate(units):
    first, last = 2 * k, 2 * k + 1
    height = PAIR_W[unit[0]]
    rect("diff", sd_x[first] - SD / 2, Y_PAIR, sd_x[last + 1] + SD / 2, Y_PAIR + height)
    for n in (first, last):
        rect("poly", sd_x[n] + SD / 2, Y_PAIR - 2 * BAR, sd_x[n] + SD / 2 + L_PAIR, Y_PAIR + height + 0.13,
             gate_net[unit[0]])
    rect("poly", sd_x[first] + SD / 2, Y_PAIR - 2 * BAR, sd_x[last] + SD / 2 + L_PAIR, Y_PAIR - BAR,
         gate_net[unit[0]])
    x = sd_x[first + 1]
    poly_contact(x, bar_y, gate_net[unit[0]], side_track("in", gate_net[unit[0]], x), up=False)
    contacts(x, Y_PAIR, Y_PAIR + height, drain_net[unit[0]], side_track("d", drain_net[unit[0]], x))
for n in range(0, len(fingers) + 1, 2):
    contacts(sd_x[n], Y_PAIR, Y_PAIR + PAIR_W["A"], "tail", "tail")

# ---------------------------------------------------------------- tail, across the axis

y_gate = Y_TAIL_DEV + SD
rect("diff", AXIS - 0.5, Y_TAIL_DEV, AXIS + 0.5, y_gate + 1.0 + SD)
rect("poly", AXIS - 1.3, y_gate, AXIS + 1.3, y_gate + 1.0, "clk")
for x in (AXIS - 1.05, AXIS + 1.05):
    poly_contact(x, y_gate + 0.5, "clk", "clk", up=False)
for y, name in ((Y_TAIL_DEV + SD / 2, "vss"), (y_gate + 1.0 + SD / 2, "tail")):
    cuts("licon", y, AXIS - 0.3, AXIS + 0.3, 0.17, 0.34, name, vertical=False)
    rect("li", AXIS - 0.34, y - 0.115, AXIS + 0.34, y + 0.115, name)
    square("mcon", AXIS, y, 0.17, name)
    strap(AXIS, y + (0.145 if name == "vss" else -0.145), name)
rect("nsdm", AXIS - 0.625, Y_TAIL_DEV - 0.125, AXIS + 0.625, y_gate + 1.0 + SD + 0.125)
rect("nsdm", pair_dummy["x"] - 0.125, Y_PAIR - 0.125, 2 * AXIS - pair_dummy["x"] + 0.125,
     Y_PAIR + max(PAIR_W.values()) + 0.125)

# ---------------------------------------------------------------- hold switch

# xhs sits right of the tail in a well of its own, tied to inn by an n-tap
# beside its inn side. It and the hold array reach ref inside the n side's
# clk trunk. Crossing that trunk on the input track gave ref 0.11 fF more
# from clk than inp; inp still crosses the p side's trunk to its pin, which
# balances the switch's own 0.12 fF from clk on ref.
track("inn", Y_INN, "inn")
hold = island(HOLD_X, Y_HOLD, 1, 0.35, ["ref", "inn"], ["clk"], {"clk": "bot"},
              {"ref": "in.r1", "inn": "inn", "clk": "clk"}, [("clk", ("gate", 0))])
tap_x = hold["end"] + 0.3
rect("tap", tap_x, Y_HOLD, tap_x + 0.42, Y_HOLD + 1)
cuts("licon", tap_x + 0.21, Y_HOLD + 0.06, Y_HOLD + 0.94, 0.17, 0.34, "inn")
rect("li", tap_x + 0.045, Y_HOLD + 0.04, tap_x + 0.375, Y_HOLD + 0.96, "inn")
rect("li", hold["sd"][1] - 0.085, Y_HOLD + 0.415, tap_x + 0.295, Y_HOLD + 0.585, "inn")
implant("psdm", [hold], 0.125)
implant("lvtn", [hold], 0.18)
rect("nsdm", hold["end"] + 0.125, Y_HOLD - 0.125, tap_x + 0.545, Y_HOLD + 1.125)
rect("nwell", HOLD_X - 0.18, Y_HOLD - 0.21, tap_x + 0.6, Y_HOLD + 1.21)
tracks["inn"][2].append(PORT_RIGHT)
draw_track("inn")

# ---------------------------------------------------------------- hold array

# 128 units, each CDAC2's capm less its share of the wiring, on one vss
# bottom plate in a ring of dummies. Magic counts every m4 edge over the
# plate, over a capm too, so ref takes as little m4 as the vias allow.
# Active rows face each other in pairs across a channel. Each unit has one
# via3 at the middle of its channel edge and a short strap to an m4 line
# along the channel, so every unit is wired alike. One m4 spine in a column
# gap joins the lines and rises past the rails to ref. Every dummy's top
# plate goes outward by m4 to a via3 on the bottom plate.
rows, columns = len(HOLD), len(HOLD[0])
plate_w = (columns - 1) * PITCH + CAP_W + 2 * MARGIN
plate_h = (rows - 1) * PITCH + CAP_L + 2 * MARGIN
plate_x = AXIS - plate_w / 2
plate_y = ARRAY_TOP - plate_h
rect("m3", plate_x, plate_y, plate_x + plate_w, ARRAY_TOP, "vss")


def unit_box(r, c):
    x = plate_x + MARGIN + c * PITCH
    y = ARRAY_TOP - MARGIN - CAP_L - r * PITCH
    return x, y, x + CAP_W, y + CAP_L


channels = []
for r, line in enumerate(HOLD):
    for c, kind in enumerate(line):
        x1, y1, x2, y2 = unit_box(r, c)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        rect("capm", x1, y1, x2, y2)
        if kind == "U":
            down = r % 2 == 1
            via_y = y1 + 0.24 if down else y2 - 0.24
            line_y = y1 - (PITCH - CAP_L) / 2 if down else y2 + (PITCH - CAP_L) / 2
            square("via3", cx, via_y, 0.2, "ref")
            path("m4", [(cx, via_y), (cx, line_y)], M4_W, "ref")
            if down and c == 1:
                channels.append(line_y)
            continue
        square("via3", cx, cy, 0.2, "vss")
        if r in (0, rows - 1):
            end = (cx, y2 + 0.24) if r == 0 else (cx, y1 - 0.24)
        else:
            end = (x1 - 0.24, cy) if c == 0 else (x2 + 0.24, cy)
        square("via3", *end, 0.2, "vss")
        path("m4", [(cx, cy), end], 0.4, "vss")

first_x = (unit_box(1, 1)[0] + unit_box(1, 1)[2]) / 2
last_x = (unit_box(1, columns - 2)[0] + unit_box(1, columns - 2)[2]) / 2
spine_x = unit_box(0, SPINE_GAP)[2] + (PITCH - CAP_W) / 2
for y in channels:
    path("m4", [(first_x, y), (last_x, y)], M4_W, "ref")
path("m4", [(spine_x, min(channels)), (spine_x, T_IN[0])], M4_W, "ref")
via3(spine_x, T_IN[0], "ref")
via2(spine_x, T_IN[0], "ref")
square("m3", spine_x, T_IN[0], 0.5, "ref")
tracks["in.r1"][2].append(spine_x)

# ---------------------------------------------------------------- tracks, rails and ports

cell_w = 2 * AXIS
rails = [rail("vss", Y_VSS, "vss", "psdm", EDGE, cell_w - EDGE),
         rail("vdd", Y_VDD, "vdd", "nsdm", EDGE, cell_w - EDGE)]
rect("nwell", EDGE - 0.3, Y_WELL[0], cell_w - EDGE + 0.3, Y_WELL[1])
tracks["in.l1"][2].append(PORT_LEFT)
for name in ("vss", "clk", "tail", "clk.top", "vdd"):
    draw_track(name)
for name in ("in", "d", "l", "o"):
    draw_crossing(name)
for name, y, net, x1, x2 in rails:
    tap_pickups(y, net, x1, x2)
labels += [("m2", "inp", PORT_LEFT, T_IN[0]), ("m2", "inn", PORT_RIGHT, Y_INN), ("m2", "clk", AXIS, Y_CLK),
           ("m2", "vdd", 2.0, Y_VDD), ("m2", "vss", 2.0, Y_VSS)]

# ---------------------------------------------------------------- checks and output

check_spacing("comp2.py")
shapes[:] = [(layer, box.moved(0, -plate_y), net) for layer, box, net in shapes]
labels[:] = [(layer, text, x, y - plate_y) for layer, text, x, y in labels]
write("comp2", OUT)
