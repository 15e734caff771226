# -----------------------------------------------------------------------------
# comp1.py  --  comparator 1 layout, SKY130
# -----------------------------------------------------------------------------

import sys

from draw import (BAR, SD, TRACK, check_spacing, contacts, db, draw_track, dummy, implant, island, labels, path,
                  poly_contact, rail, rect, shapes, square, strap, tap_pickups, track, tracks, trunk, via2, write)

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

# ---------------------------------------------------------------- rules

CROSS  = 0.6        # half span of a track crossing at the axis
AXIS   = 19.0
L_PAIR = 0.75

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

check_spacing("comp1.py")
write("comp1", OUT)
