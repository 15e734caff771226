# -----------------------------------------------------------------------------
# cdac1.py  --  CDAC1 and reference array layout, SKY130
# -----------------------------------------------------------------------------

import sys

from draw import (SD, check_spacing, db, draw_track, implant, island, labels, path, rail, rect, shapes, square,
                  tap_pickups, track, tracks, trunk, via2, via3, write)

OUT = "build/layout/cdac1.gds"

# ---------------------------------------------------------------- placement

# Sampling array, inner rows top first, left column then right column. The
# lower half is the upper half turned by 180 degrees about the array centre,
# so every binary group is common-centroid. a1/a2 and b1/b2 are the two
# units of each half-unit, the first on the top plates; d is a dummy.
UPPER  = [("4", "3"), ("3", "4"), ("4", "2"), ("4", "4"), ("2", "4"), ("4", "3"), ("3", "4")]
MIDDLE = [("a1", "1"), ("a2", "0"), ("d", "b1"), ("1", "b2")]
INNER  = UPPER + MIDDLE + [(right, left) for left, right in reversed(UPPER)]
SAMPLING  = INNER
REFERENCE = INNER

# The reference array C_h is the mirror image of the sampling array about
# the cell axis, group for group.
MIRRORED = {"top": "ref", "ma": "hma", "mb": "hmb"}
MIRRORED |= {f"b{g}": f"hb{g}" for g in "43210ab"}

# ---------------------------------------------------------------- rules

CELL_W = 39.2
AXIS   = CELL_W / 2
UNIT   = 5.28       # bottom plate width, capm 5 x 5 inside
INSET  = 0.14
CAP_TRIM = 0.12     # each unit's capm 4.88 um wide, as in spice/cdac1.sp
FOOT   = 0.55       # bottom plate margin under the capm, for the feeder via
PLATE  = 5.0 + INSET + FOOT
GAP    = 1.2        # bottom-plate gap (capm.2b)
PITCH  = PLATE + GAP
SPINE  = 1.0        # top-plate m4 over every unit
SIDE   = 2.28       # side dummy column, capm 2 um wide
ROWS   = len(INNER) + 2
COLUMN = {"L": AXIS - 0.6 - 2 * UNIT - GAP, "R": AXIS - 0.6 - UNIT}
SHIELD_X = COLUMN["L"] - GAP
BUS_X   = {net: 2.75 + 0.45 * n for n, net in enumerate(["b4", "b3", "b2", "b1", "b0", "ba", "bb"])}
LINE_X  = AXIS - 1.0    # top line down to the top switch; ref mirrored
JOIN_X  = 4.0           # top line joining the bars

# ---------------------------------------------------------------- floor plan, bottom up

Y_A_VSS   = 0.5
Y_A_GATE  = 1.15
Y_A_N     = 2.2
Y_A_SUM   = 5.85
Y_A_TOP   = 6.45
Y_A_P     = 7.6
Y_A_GATEB = 11.85
Y_A_VDD   = 12.45
Y_B_VSS   = 13.55
Y_B_GATE  = 14.15       # seven dn tracks up from here
Y_B_N     = 18.85
Y_B_DRAIN = 20.25
Y_C_VSS   = 20.85
Y_C_N     = 21.6
Y_C_VIN   = 26.85
Y_C_SMP   = 27.45
Y_D_P     = 28.6
Y_D_GATE  = 34.85
Y_D_DRAIN = 35.45
Y_D_WELL  = 36.05
Y_E_VREF  = 38.45
Y_E_DRAIN = 39.05
Y_E_P     = 39.6
Y_E_GATE  = 44.85       # seven dpb tracks up from here
Y_FAN     = 49.05       # seven fan-out tracks up from here
ARRAY_Y   = 54.2
SHIELD_Y  = 7.2
WELLS     = {"vdd": (7.05, 12.9), "well": (28.0, 36.5), "vref": (37.8, 44.5)}

GROUPS = ["4", "3", "2", "1", "0", "a", "b"]
FAN    = {f"b{g}": Y_FAN + 0.6 * n for n, g in enumerate(GROUPS)}

# switch sizes of spice/cdac1.sp: (PMOS fingers, finger width), input gate
# width, NMOS width and length
PMOS_REF = {"4": (4, 4), "3": (2, 4), "2": (1, 4), "1": (1, 2), "0": (1, 1), "a": (1, 0.5), "b": (1, 0.5)}
GATE_W   = {"4": 4, "3": 2, "2": 1, "1": 0.5, "0": 0.42, "a": 0.42, "b": 0.42}
NMOS_REF = {"4": (0.75, 0.15), "3": (0.42, 0.15), "2": (0.42, 0.45), "1": (0.42, 0.95), "0": (0.42, 2),
            "a": (0.42, 0.15), "b": (0.42, 0.15)}
L_IN_P   = 0.35
SHIFT    = L_IN_P - 0.15      # NMOS offset in a slice, so that the vin straps of both input gates line up


def width(fingers, length):
    return fingers * (SD + length) + SD


def mirror_x(x):
    return 2 * AXIS - x

# ---------------------------------------------------------------- MIM array, one half


def plate_bottom(r):
    return ARRAY_Y + (ROWS - 1 - r) * PITCH


def kind(r, side, table):
    if r in (0, ROWS - 1):
        return "d"
    return table[r - 1][side == "R"]


def plates(unit):
    """(top-plate net, bottom-plate net) of one unit of the sampling half."""
    if unit == "d":
        return "vss", "vss"
    if unit in ("a1", "b1"):
        return "top", "m" + unit[0]
    if unit in ("a2", "b2"):
        return "m" + unit[0], "b" + unit[0]
    return "top", "b" + unit


def spine(unit):
    """Net of the m4 spine over a unit; a dummy inside the array carries the
    top spine past it."""
    return "top" if unit == "d" else plates(unit)[0]


def feeder(x, y, side, net, bus):
    """Bottom-plate via2 in the plate margin and m2 to the channel, under the
    margin from the left column and under the gap from the right one."""
    pad_x, pad_y = x + 0.45, y + 0.2
    square("via2", pad_x, pad_y, 0.2, net)
    rect("m2", pad_x - 0.185, pad_y - 0.16, pad_x + 0.185, pad_y + 0.16, net)
    feed_y = pad_y if side == "L" else y - GAP / 2
    if side == "R":
        rect("m2", pad_x - 0.16, feed_y - 0.16, pad_x + 0.16, pad_y, net)
    rect("m2", bus - 0.2, feed_y - 0.16, pad_x + 0.16, feed_y + 0.16, net)
    return feed_y


def draw_half(table):
    """One half of the array from a placement table, drawn in the place and
    with the nets of the sampling half."""
    top_of_array = plate_bottom(0) + PLATE
    start = len(shapes)

    # Magic wants 1.34 um from a capm to any m3 that is not its own plate,
    # so the gaps stay empty. The channel shield over the buses is the side
    # dummy column's plate, widened to that distance from the array.
    rect("m3", 0.3, ARRAY_Y, SHIELD_X, top_of_array, "vss")

    for r in range(ROWS):
        y = plate_bottom(r)
        cap_y1, cap_y2 = y + FOOT, y + PLATE - INSET

        # side dummy, tied through the shield
        rect("capm", 0.3 + INSET, cap_y1, 0.3 + SIDE - INSET, cap_y2)
        cy = (cap_y1 + cap_y2) / 2
        square("via3", 0.3 + SIDE / 2, cy, 0.2, "vss")
        path("m4", [(0.3 + SIDE / 2, cy), (2.9, cy)], 0.5, "vss")
        via3(2.9, cy, "vss")

        for side, x in COLUMN.items():
            unit = kind(r, side, table)
            upper, lower = plates(unit)
            cx = x + UNIT / 2
            rect("m3", x, y, x + UNIT, y + PLATE, lower)
            trim = 0.0 if unit == "d" else CAP_TRIM
            rect("capm", x + INSET, cap_y1, x + UNIT - INSET - trim, cap_y2)

            # dummy: top plate to its own bottom plate, which joins the next
            # dummy or, inside the array, a feeder up to the shield
            if unit == "d":
                square("via3", x + INSET + 0.4, cap_y1 + 0.4, 0.2, "vss")
                path("m4", [(x + INSET + 0.4, cap_y1 + 0.4), (x + INSET + 0.4, y + 0.2)], 0.5, "vss")
                via3(x + INSET + 0.4, y + 0.2, "vss")
                if r in (0, ROWS - 1):
                    rect("m3", x - GAP, y, x, y + PLATE, "vss")
                    if side == "R":
                        rect("m3", x + UNIT, y, AXIS, y + PLATE, "vss")
                    continue
                via2(SHIELD_X - 0.4, feeder(x + 0.75, y, side, "vss", SHIELD_X - 0.4), "vss")
            else:
                for dx in (-0.3, 0.3):
                    for dy in (-0.3, 0.3):
                        square("via3", cx + dx, cy + dy, 0.2, upper)

            # spine over the capm, linked to the unit above or to the top bar
            net = spine(unit)
            first = cap_y1 + (0.2 if unit in ("a1", "b1") else 0.0)
            rect("m4", cx - SPINE / 2, first, cx + SPINE / 2, cap_y2, net)
            above = kind(r - 1, side, table)
            if net == "top" and r == 1:
                rect("m4", cx - SPINE / 2, cap_y2, cx + SPINE / 2, plate_bottom(0) + PLATE / 2, net)
            elif net == "top" and spine(above) == "top":
                rect("m4", cx - SPINE / 2, cap_y2, cx + SPINE / 2,
                     plate_bottom(r - 1) + FOOT + (0.2 if above in ("a1", "b1") else 0.0), net)
            if net == "top" and r == ROWS - 2:
                rect("m4", cx - SPINE / 2, plate_bottom(ROWS - 1) + PLATE / 2, cx + SPINE / 2, cap_y1, net)

            # series half-unit: the second unit's top plate reaches up to the
            # first unit's bottom plate
            if unit in ("a2", "b2"):
                rect("m4", cx - SPINE / 2, cap_y2, cx + SPINE / 2, plate_bottom(r - 1) + 0.4, upper)
                via3(cx, plate_bottom(r - 1) + 0.2, upper)
            if unit in ("d", "a1", "b1"):
                continue
            square("via1", BUS_X[lower], feeder(x, y, side, lower, BUS_X[lower]), 0.15, lower)

    # top bar over the top dummy row, bottom bar over the bottom one, and the
    # top line down the axis to the top switch
    bar_top = plate_bottom(0) + PLATE / 2
    bar_bottom = plate_bottom(ROWS - 1) + PLATE / 2
    left_cx, right_cx = COLUMN["L"] + UNIT / 2, COLUMN["R"] + UNIT / 2
    rect("m4", JOIN_X - 0.3, bar_top - 0.5, right_cx + SPINE / 2, bar_top + 0.5, "top")
    rect("m4", JOIN_X - 0.3, bar_bottom - 0.5, LINE_X + 0.3, bar_bottom + 0.5, "top")
    rect("m4", LINE_X - 0.3, Y_A_TOP, LINE_X + 0.3, bar_bottom, "top")

    # The half-units break both column spines, so the two bars are joined
    # over the channel shield, where no bottom plate lies below.
    rect("m4", JOIN_X - 0.3, bar_bottom, JOIN_X + 0.3, bar_top, "top")
    labels.append(("m4", "top", (left_cx + right_cx) / 2, bar_top))

    # channel buses, down to the fan-out
    feeds = {}
    for layer, box, net in shapes[start:]:
        if layer == "via1":
            feeds.setdefault(net, []).append(box.center().y)
    for net, x in BUS_X.items():
        rect("m1", x - 0.13, FAN[net] - 0.16, x + 0.13, max(feeds[net]) + 0.16, net)
        square("via1", x, FAN[net], 0.15, net)

# ---------------------------------------------------------------- MIM array

draw_half(SAMPLING)

# the reference half, drawn the same way and mirrored about the axis
start, first_label = len(shapes), len(labels)
draw_half(REFERENCE)
shapes[start:] = [(layer, db.DBox(mirror_x(box.right), box.bottom, mirror_x(box.left), box.top),
                   MIRRORED.get(net, net)) for layer, box, net in shapes[start:]]
labels[first_label:] = [(layer, MIRRORED.get(text, text), mirror_x(x), y)
                        for layer, text, x, y in labels[first_label:]]

# shield under the top and ref lines, down to the top switches; it stops
# short of the bottom plates, since a bottom plate keeps other m3 1.2 um away
rect("m3", AXIS - 1.6, SHIELD_Y, AXIS + 1.6, ARRAY_Y - GAP, "vss")

# the array's dummies and channel shields reach vss through an m2 step up
# from the shield to the bottom dummy row
via2(AXIS, ARRAY_Y - GAP - 0.3, "vss")
via2(AXIS, ARRAY_Y + 0.3, "vss")
rect("m2", AXIS - 0.185, ARRAY_Y - GAP - 0.3, AXIS + 0.185, ARRAY_Y + 0.3, "vss")

# ---------------------------------------------------------------- slices

# One slice a group, left to right, holds its reference PMOS, input gate
# PMOS and NMOS and its reference NMOS, with the group's bottom-plate trunk
# down its middle. C_h's series devices stand in the mirrored slices.
slice_x, x = {}, 0.6
for g in GROUPS:
    fingers, _ = PMOS_REF[g]
    span = max(width(fingers, 0.15), width(1, L_IN_P), SHIFT + width(1, NMOS_REF[g][1]))
    slice_x[g] = (x, x + span)
    x += span + 0.9
if x - 0.9 > AXIS - 1.6:
    sys.exit(f"cdac1.py: the slices reach {x - 0.9:.2f} um, into the shield under the top line")

for n, g in enumerate(GROUPS):
    track(f"e.dpb{g}", Y_E_GATE + 0.6 * n, f"dpb{g}")
    track(f"b.dn{g}", Y_B_GATE + 0.6 * n, f"dn{g}")
    for row, y in (("e", Y_E_DRAIN), ("d", Y_D_DRAIN), ("b", Y_B_DRAIN)):
        track(f"{row}.b{g}", y, f"b{g}")
        track(f"{row}.hb{g}", y, f"hb{g}")
for name, y, net in (("a.tsw", Y_A_GATE, "tsw"), ("a.hsw", Y_A_GATE, "hsw"), ("a.sum", Y_A_SUM, "sum"),
                     ("a.top", Y_A_TOP, "top"), ("a.ref", Y_A_TOP, "ref"), ("a.well", Y_A_TOP, "well"),
                     ("a.tsw_b", Y_A_GATEB, "tsw_b"), ("a.hsw_b", Y_A_GATEB, "hsw_b"),
                     ("a.smp", Y_A_GATEB, "smp"), ("b.vdd", Y_B_GATE, "vdd"), ("c.well", Y_B_DRAIN, "well"),
                     ("c.vin", Y_C_VIN, "vin"), ("c.smp", Y_C_SMP, "smp"), ("d.smp_b", Y_D_GATE, "smp_b"),
                     ("d.vss", Y_D_GATE, "vss"), ("d.well", Y_D_DRAIN, "well"), ("e.vss", Y_E_GATE, "vss")):
    track(name, y, net)

rails = [rail("a.vss", Y_A_VSS, "vss", "psdm", 0.6, CELL_W - 0.6),
         rail("a.vdd", Y_A_VDD, "vdd", "nsdm", 0.6, CELL_W - 0.6),
         rail("b.vss", Y_B_VSS, "vss", "psdm", 0.6, CELL_W - 0.6),
         rail("c.vss", Y_C_VSS, "vss", "psdm", 0.6, CELL_W - 0.6),
         rail("d.tap", Y_D_WELL, "well", "nsdm", 0.6, CELL_W - 0.6),
         rail("e.vref", Y_E_VREF, "vref", "nsdm", 0.6, CELL_W - 0.6)]

rows = {"e": [], "d": [], "c": [], "b": [], "lvt": []}
for g in GROUPS:
    x1, x2 = slice_x[g]
    b = f"b{g}"
    fingers, finger_w = PMOS_REF[g]
    nets = ["vref", b] * fingers + ["vref"]
    rows["e"].append(island(x1, Y_E_P, finger_w, 0.15, nets, [f"dpb{g}"] * fingers, {f"dpb{g}": "top"},
                            {"vref": "e.vref", b: f"e.{b}", f"dpb{g}": f"e.dpb{g}"}, [(f"dpb{g}", ("gate", 0))]))
    ip = island(x1, Y_D_P, GATE_W[g], L_IN_P, [b, "vin"], ["smp_b"], {"smp_b": "top"},
                {"vin": "c.vin", b: f"d.{b}", "smp_b": "d.smp_b"}, [("smp_b", ("sd", 1))])
    rows["d"].append(ip)
    rows["lvt"].append(ip)
    rows["c"].append(island(x1 + SHIFT, Y_C_N, GATE_W[g], 0.15, [b, "vin"], ["smp"], {"smp": "top"},
                            {"vin": "c.vin", b: f"b.{b}", "smp": "c.smp"}, [("smp", ("sd", 0))]))
    nmos_w, nmos_l = NMOS_REF[g]
    rows["b"].append(island(x1 + SHIFT, Y_B_N, nmos_w, nmos_l, [b, "vss"], [f"dn{g}"], {f"dn{g}": "bot"},
                            {"vss": "c.vss", b: f"b.{b}", f"dn{g}": f"b.dn{g}"}, [(f"dn{g}", ("gate", 0))]))

    # C_h series device in the mirrored slice, as its group's switch
    hb = f"hb{g}"
    if g in ("4", "a"):
        rows["e"].append(island(mirror_x(x1) - width(fingers, 0.15), Y_E_P, finger_w, 0.15,
                                ["vref", hb] * fingers + ["vref"], ["vss"] * fingers, {"vss": "top"},
                                {"vref": "e.vref", hb: f"e.{hb}", "vss": "e.vss"}, [("vss", ("gate", 0))]))
    else:
        rows["b"].append(island(mirror_x(x1) - width(1, nmos_l), Y_B_N, nmos_w, nmos_l, ["vss", hb], ["vdd"],
                                {"vdd": "bot"}, {"vss": "c.vss", hb: f"b.{hb}", "vdd": "b.vdd"},
                                [("vdd", ("gate", 0))]))

# ---------------------------------------------------------------- well devices, right half

well_n = island(36.8, Y_C_N, 0.42, 0.15, ["well", "vin"], ["smp"], {"smp": "top"},
                {"vin": "c.vin", "well": "c.well", "smp": "c.smp"}, [("smp", ("sd", 0))])
well_p = island(22.4, Y_D_P, 0.42, 0.15, ["well", "vin"], ["smp_b"], {"smp_b": "top"},
                {"vin": "c.vin", "well": "d.well", "smp_b": "d.smp_b"}, [("smp_b", ("sd", 1))])
well_c = island(28.0, Y_D_P, 5.0, 5.0, ["well", "well"], ["vss"], {"vss": "top"},
                {"well": "d.well", "vss": "d.vss"}, [("vss", "right")])
rows["c"].append(well_n)
rows["d"] += [well_p, well_c]

# ---------------------------------------------------------------- top and C_h switches, well pull-up

switch_x = AXIS - 2.0 - width(2, 0.15)
row_a_n = [island(switch_x, Y_A_N, 3, 0.15, ["sum", "top", "sum"], ["tsw", "tsw"], {"tsw": "bot"},
                  {"sum": "a.sum", "top": "a.top", "tsw": "a.tsw"}, [("tsw", ("gate", 0))]),
           island(mirror_x(switch_x) - width(2, 0.15), Y_A_N, 3, 0.15, ["sum", "ref", "sum"], ["hsw", "hsw"],
                  {"hsw": "bot"}, {"sum": "a.sum", "ref": "a.ref", "hsw": "a.hsw"}, [("hsw", ("gate", 1))])]
row_a_p = [island(switch_x, Y_A_P, 3, 0.15, ["sum", "top", "sum"], ["tsw_b", "tsw_b"], {"tsw_b": "top"},
                  {"sum": "a.sum", "top": "a.top", "tsw_b": "a.tsw_b"}, [("tsw_b", ("gate", 0))]),
           island(mirror_x(switch_x) - width(2, 0.15), Y_A_P, 3, 0.15, ["sum", "ref", "sum"], ["hsw_b", "hsw_b"],
                  {"hsw_b": "top"}, {"sum": "a.sum", "ref": "a.ref", "hsw_b": "a.hsw_b"},
                  [("hsw_b", ("gate", 1))]),
           island(29.0, Y_A_P, 2, 0.5, ["well", "vdd", "well"], ["smp", "smp"], {"smp": "top"},
                  {"well": "a.well", "vdd": "a.vdd", "smp": "a.smp"}, [("smp", ("sd", 0))])]

# top and ref lines land on the switch tracks
for x, net in ((LINE_X, "top"), (mirror_x(LINE_X), "ref")):
    via3(x, Y_A_TOP, net)
    via2(x, Y_A_TOP, net)
    square("m3", x, Y_A_TOP, 0.5, net)
    tracks[f"a.{net}"][2].append(x)

# ---------------------------------------------------------------- implants and wells

for layer, row in (("psdm", rows["e"]), ("psdm", rows["d"]), ("nsdm", rows["c"]), ("nsdm", rows["b"]),
                   ("nsdm", row_a_n), ("psdm", row_a_p)):
    for info in row:
        implant(layer, [info], 0.125)
for info in rows["lvt"] + row_a_n:
    implant("lvtn", [info], 0.18)
for net, (y1, y2) in WELLS.items():
    rect("nwell", 0.3, y1, CELL_W - 0.3, y2)

# ---------------------------------------------------------------- trunks and fan-out

for g in GROUPS:
    x1, x2 = slice_x[g]
    x = (x1 + x2) / 2
    b, hb = f"b{g}", f"hb{g}"

    # fan-out from the channel bus to the slice trunk, both halves
    for bus, net, trunk_x, names in ((BUS_X[b], b, x, [f"e.{b}", f"d.{b}", f"b.{b}"]),
                                     (mirror_x(BUS_X[b]), hb, mirror_x(x),
                                      [f"e.{hb}"] if g in ("4", "a") else [f"b.{hb}"])):
        y = FAN[b]
        rect("m2", min(bus, trunk_x) - 0.2, y - 0.16, max(bus, trunk_x) + 0.2, y + 0.16, net)
        low = min(tracks[name][0] for name in names)
        trunk(trunk_x, low - 0.25, y + 0.25, net, names)
        via2(trunk_x, y, net)

trunk(38.4, Y_A_VDD - 0.25, Y_B_GATE + 0.25, "vdd", ["a.vdd", "b.vdd"])
trunk(38.4, Y_C_VSS - 0.25, Y_E_GATE + 0.25, "vss", ["c.vss", "d.vss", "e.vss"])
trunk(36.2, Y_A_TOP - 0.25, Y_D_WELL + 0.25, "well", ["a.well", "c.well", "d.well", "d.tap"])
trunk(33.5, Y_A_GATEB - 0.25, Y_C_SMP + 0.25, "smp", ["a.smp", "c.smp"])
trunk(0.9, Y_A_VSS - 0.25, Y_C_VSS + 0.25, "vss", ["a.vss", "b.vss", "c.vss"])
via2(AXIS, Y_B_VSS, "vss")
via2(AXIS, Y_C_VSS, "vss")

# ---------------------------------------------------------------- tracks, taps and ports

# gate lines, vin, smp and smp_b run out to the left edge for their labels
left_ports = ["a.tsw", "a.tsw_b", "c.vin", "c.smp", "d.smp_b"] + [f"e.dpb{g}" for g in GROUPS] + [
    f"b.dn{g}" for g in GROUPS]
for name in left_ports:
    tracks[name][2].append(0.55)
for name, (y, net, xs) in tracks.items():
    if xs:
        draw_track(name)
for name, y, net, x1, x2 in rails:
    tap_pickups(y, net, x1, x2)

for name in left_ports:
    y, net, xs = tracks[name]
    labels.append(("m2", net, 0.5, y))
for name in ("a.hsw", "a.hsw_b"):
    y, net, xs = tracks[name]
    labels.append(("m2", net, max(xs), y))
labels += [("m2", "sum", AXIS, Y_A_SUM), ("m2", "vss", 1.0, Y_A_VSS), ("m2", "vdd", 1.0, Y_A_VDD),
           ("m2", "vref", 1.0, Y_E_VREF)]

# ---------------------------------------------------------------- checks and output

check_spacing("cdac1.py")
write("cdac1", OUT)
