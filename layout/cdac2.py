# -----------------------------------------------------------------------------
# cdac2.py  --  stage-2 capacitor DAC layout, SKY130
# -----------------------------------------------------------------------------

import sys

from draw import (SD, check_spacing, contacts, draw_track, implant, island, labels, path, rail, rect, square,
                  tap_pickups, track, tracks, trunk, via2, write)

OUT = "build/layout/cdac2.gds"

# ---------------------------------------------------------------- array plan

# Bottom plates of different nets must keep 1.2 um of metal 3 apart
# (capm.2b), so the array is drawn in columns. Units of one column share
# their plate at the 0.84 um capm spacing and columns stand 1.2 um apart.
# Rows are listed bottom up: B a row of the big strips, M a mid row, S the
# single units, each a plate of its own. Every column carries one net in its
# big rows, one in its mid rows and one in its single row. x marks a spare
# unit, tied to vss like the ring.
ROWS = "BBBBMSMBBBB"
BIG    = "f5ff5ff5ff5f"
MID    = "434434434434"
SINGLE = "xx2120d212xx"

# ---------------------------------------------------------------- rules

CAP     = 1.2       # capm side of a unit
ENC     = 0.14      # metal 3 round a capm (capm.3)
PITCH_X = 2.68      # column pitch, 1.2 um plate gap
PITCH_Y = 2.04      # row pitch in a strip, 0.84 um capm gap
EXT     = 0.45      # plate beyond a single unit's capm, for its via2
RING_EXT = 0.45     # ring plate beyond its capm, for the dummies' via3
FAR     = 1.34      # capm to unrelated metal 3 (Magic's capm.11)
CELL_W  = 40.0
MID_X   = 20.0
NETS    = {"f": "bf", "5": "b5", "4": "b4", "3": "b3", "2": "b2", "1": "b1", "0": "b0", "d": "bd", "x": "vss"}

# ---------------------------------------------------------------- switch floor plan, bottom up

Y_RAIL  = 0.5
Y_SMP   = 1.15
Y_N     = 2.15
M       = {"nb": 4.75, "nvin": 5.35, "well": 5.95, "lvin": 6.55, "lb": 7.15}
Y_L     = 7.75
G2      = {"smp_b": 11.05, "gate": 11.65}
Y_R     = 12.65
Y_VREF  = 15.25
C       = {"bf": 15.85, "b5": 16.45, "b4": 17.05, "b3": 17.65, "b2": 18.25, "b1": 18.85, "b0": 19.45,
           "bd": 20.05}
Y_EXIT  = 20.65
Y_ARRAY = 22.25     # ring's bottom capm edge
GAP     = 0.6       # between islands

if Y_EXIT + 0.185 > Y_ARRAY - FAR:
    sys.exit("cdac2.py: the exit trunks come too close to the ring")

# ---------------------------------------------------------------- array geometry

column_x = {c: MID_X + (c - 5.5) * PITCH_X for c in range(-1, 13)}
row_y = []
y = PITCH_X
for n, kind in enumerate(ROWS):
    if n:
        before = ROWS[n - 1]
        if before == "B" and kind == "B":
            y += PITCH_Y
        else:
            # a single unit's plate reaches EXT past its capm toward the row
            # that stands in its via2's direction
            low_ext = kind == "M" and n < ROWS.index("S")
            high_ext = before == "S" or (before == "M" and n > ROWS.index("S"))
            y += CAP + (FAR + EXT if low_ext or high_ext else 2 * ENC + 1.2)
    row_y.append(y)
ring_top = row_y[-1] + CAP + 2 * ENC + 1.2
row_y = [Y_ARRAY + r for r in row_y]
ring_rows = [Y_ARRAY, Y_ARRAY + ring_top]
big_rows = [n for n, k in enumerate(ROWS) if k == "B"]
lower, upper = [n for n, k in enumerate(ROWS) if k == "M"]
single_row = ROWS.index("S")


def capm(x, y):
    rect("capm", x - CAP / 2, y, x + CAP / 2, y + CAP)


def plate(x1, y1, x2, y2, net):
    rect("m3", x1, y1, x2, y2, net)


def via3_at(x, y, net):
    square("via3", x, y, 0.2, net)


# ---------------------------------------------------------------- active units

half = CAP / 2 + ENC
for c in range(12):
    x = column_x[c]
    for n in big_rows:
        capm(x, row_y[n])
    for block in (big_rows[:4], big_rows[4:]):
        plate(x - half, row_y[block[0]] - ENC, x + half, row_y[block[-1]] + CAP + ENC, NETS[BIG[c]])
    for n in (lower, upper):
        capm(x, row_y[n])
        low = row_y[n] - (EXT if n == lower else ENC)
        high = row_y[n] + CAP + (ENC if n == lower else EXT)
        plate(x - half, low, x + half, high, NETS[MID[c]])
    capm(x, row_y[single_row])
    plate(x - half, row_y[single_row] - ENC, x + half, row_y[single_row] + CAP + EXT, NETS[SINGLE[c]])

# ---------------------------------------------------------------- ring

ring_x1 = column_x[-1] - CAP / 2 - RING_EXT
ring_x2 = column_x[12] + CAP / 2 + RING_EXT
ring_y1 = ring_rows[0] - RING_EXT
ring_y2 = ring_rows[1] + CAP + RING_EXT
# Each dummy's top plate takes a via3 at its centre and an m4 strap outward
# to a via3 on the ring's own plate.
for c in (-1, 12):
    x = column_x[c]
    plate(ring_x1 if c < 0 else x - half, ring_y1, x + half if c < 0 else ring_x2, ring_y2, "vss")
    edge = x + (-1 if c < 0 else 1) * (CAP / 2 + 0.24)
    for y in row_y:
        capm(x, y)
        via3_at(x, y + CAP / 2, "vss")
        via3_at(edge, y + CAP / 2, "vss")
        rect("m4", min(x, edge) - 0.17, y + CAP / 2 - 0.17, max(x, edge) + 0.17, y + CAP / 2 + 0.17, "vss")
for n, y in enumerate(ring_rows):
    plate(ring_x1, y - ENC - (RING_EXT - ENC if n == 0 else 0), ring_x2,
          y + CAP + ENC + (RING_EXT - ENC if n == 1 else 0), "vss")
    for c in range(-1, 13):
        x = column_x[c]
        capm(x, y)
        edge = y - 0.24 if n == 0 else y + CAP + 0.24
        via3_at(x, y + CAP / 2, "vss")
        via3_at(x, edge, "vss")
        rect("m4", x - 0.17, min(y + CAP / 2, edge) - 0.17, x + 0.17, max(y + CAP / 2, edge) + 0.17, "vss")

# spares: plates bridged to the ring, top plates by via3 to their own plate
ys = row_y[single_row]
for c1, c2 in ((-1, 1), (10, 12)):
    plate(column_x[c1], ys - ENC, column_x[c2], ys + CAP + EXT, "vss")
for c, unit in enumerate(SINGLE):
    if unit == "x":
        x = column_x[c]
        via3_at(x, ys + CAP - 0.24, "vss")
        via3_at(x, ys + CAP + 0.24, "vss")
        rect("m4", x - 0.17, ys + CAP - 0.41, x + 0.17, ys + CAP + 0.41, "vss")

# ---------------------------------------------------------------- top plate

# One m4 line along the lower part of every active row, a via3 on every
# active unit, and a spine in every gap between columns. Magic adds the
# spines' fringe to the plates beside them, so a spine in each gap gives
# every column the same share. The right spine carries the top plate up to
# the top switch.
spines = [column_x[c] + PITCH_X / 2 for c in range(-1, 12)]
spine_l, spine_r = spines[0], spines[-1]
line_low, line_high = 0.12, 0.48
for n, y in enumerate(row_y):
    rect("m4", spine_l - 0.3, y + line_low, spine_r + 0.3, y + line_high, "top")
    for c in range(12):
        if ROWS[n] == "S" and SINGLE[c] == "x":
            continue
        via3_at(column_x[c], y + (line_low + line_high) / 2, "top")
for x in spines:
    rect("m4", x - 0.3, row_y[0] + line_low, x + 0.3, row_y[-1] + line_high, "top")

# ---------------------------------------------------------------- bottom-plate lines under the array

# Each column has three m2 lines under its own plates: big strips at -0.5,
# mid units at 0, the single unit at +0.5. Below the ring they fan out to
# 0.7 um and rise to m3 trunks that drop onto the collecting tracks.
y_fan = ring_y1 - 0.5
trunks = []         # (x, net)
for c in range(12):
    x = column_x[c]
    vias = {"big": [(x - 0.5, row_y[big_rows[0]] + CAP + 0.42), (x - 0.5, row_y[big_rows[4]] + CAP + 0.42)],
            "mid": [(x, row_y[lower] - 0.26), (x, row_y[upper] + CAP + 0.26)],
            "single": [(x + 0.5, row_y[single_row] + CAP + 0.26)]}
    nets = {"big": NETS[BIG[c]], "mid": NETS[MID[c]], "single": NETS[SINGLE[c]]}
    offsets = {"big": -0.7, "mid": 0.0, "single": 0.7}
    for kind, points in vias.items():
        net = nets[kind]
        if net == "vss":
            continue
        for vx, vy in points:
            via2(vx, vy, net)
        lx = points[0][0]
        top_y = max(vy for _, vy in points)
        rect("m2", lx - 0.1, y_fan - 0.1, lx + 0.1, top_y, net)
        fx = x + offsets[kind]
        rect("m2", min(lx, fx) - 0.1, y_fan - 0.1, max(lx, fx) + 0.1, y_fan + 0.1, net)
        rect("m2", fx - 0.1, Y_EXIT, fx + 0.1, y_fan + 0.1, net)
        trunks.append((fx, net))
for net, y in C.items():
    track(f"c.{net}", y, net)


def thin_via2(x, y, net):
    square("via2", x, y, 0.2, net)
    square("m2", x, y, 0.37, net)
    square("m3", x, y, 0.33, net)


def thin_trunk(x, y1, y2, net, names):
    """An m3 trunk 0.33 um wide, which leaves room for one more between two columns."""
    rect("m3", x - 0.165, y1, x + 0.165, y2, net)
    for name in names:
        thin_via2(x, tracks[name][0], net)
        tracks[name][2].append(x)


for fx, net in trunks:
    thin_trunk(fx, C[net] - 0.2, Y_EXIT + 0.165, net, [f"c.{net}"])
    thin_via2(fx, Y_EXIT, net)

# ---------------------------------------------------------------- switches

# One slice a net, left to right: the input NMOS in the bottom row and the
# input PMOS in the switched well above, with the drains of both rows on the
# slice's own track pieces and a trunk up to the collecting tracks. w holds
# the well devices and a well tap, u the pull-up to vdd in a well of its
# own. The reference switches share the row under the collecting tracks.
SLICES = "f543210dwu"
UNITS = {"f": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "d": 1}
GATE_DN = {"5": "dn5", "4": "dn4", "3": "dn3", "2": "dn2", "1": "dn1", "0": "dn0", "d": "fixn"}
GATE_DP = {"f": "fixpb", "5": "dpb5", "4": "dpb4", "3": "dpb3", "2": "dpb2", "1": "dpb1", "0": "dpb0"}


def fingers(units):
    """Finger count and width of a switch of 0.25 um a unit, 2 um fingers."""
    width = max(0.42, units * 0.25)
    count = max(1, round(width / 2.0)) if width >= 2.0 else 1
    return count, width / count


def alternating(count, source, drain):
    return [source if n % 2 == 0 else drain for n in range(count + 1)]


def ntap(x, y, height, net, name):
    rect("tap", x, y, x + 0.42, y + height)
    rect("nsdm", x - 0.125, y - 0.125, x + 0.545, y + height + 0.125)
    contacts(x + 0.21, y, y + height, net, name)


rails = [rail("vss", Y_RAIL, "vss", "psdm", 0.6, CELL_W - 0.6)]
track("g1.smp", Y_SMP, "smp")
track("n.vin2", M["nvin"], "vin2")
track("m.well", M["well"], "well")
track("l.vin2", M["lvin"], "vin2")
track("g2.smp_b", G2["smp_b"], "smp_b")
track("t.vref", Y_VREF, "vref")

nmos, lvt, plain_p = [], [], []
slice_span = {}
x = 1.0


# well tap at the left end of the input PMOS row; the other sits in slice w
ntap(x, Y_L, 1.0, "well", "m.well")
x += 1.0
for key in SLICES:
    start = x
    if key in UNITS:
        net = NETS[key]
        count, w = fingers(UNITS[key])
        track(f"n.{key}", M["nb"], net)
        track(f"l.{key}", M["lb"], net)
        nmos.append(island(x, Y_N, w, 0.15, alternating(count, "vin2", net), ["smp"] * count, {"smp": "bot"},
                           {"vin2": "n.vin2", net: f"n.{key}", "smp": "g1.smp"}, [("smp", ("gate", 0))]))
        lvt.append(island(x, Y_L, w, 0.35, alternating(count, "vin2", net),
                          ["smp_b"] * count, {"smp_b": "top"}, {"vin2": "l.vin2", net: f"l.{key}", "smp_b": "g2.smp_b"},
                          [("smp_b", ("gate", 0))]))
        x = max(nmos[-1]["end"] + 0.9, lvt[-1]["end"] + 0.9, start + PITCH_X)
    elif key == "w":
        x += 0.4
        nmos.append(island(x, Y_N, 0.42, 0.15, ["vin2", "well"], ["smp"], {"smp": "bot"},
                           {"vin2": "n.vin2", "well": "m.well", "smp": "g1.smp"}, [("smp", ("gate", 0))]))
        well_p = island(x, Y_L, 0.42, 0.15, ["vin2", "well"], ["smp_b"], {"smp_b": "top"},
                        {"vin2": "l.vin2", "well": "m.well", "smp_b": "g2.smp_b"}, [("smp_b", ("gate", 0))])
        plain_p.append(well_p)
        tap_x = well_p["end"] + 0.5
        ntap(tap_x, Y_L, 1.0, "well", "m.well")
        well_end = tap_x + 0.42
        x = well_end + 1.9
    else:
        track("u.vdd", M["lvin"], "vdd")
        track("g2.smp", G2["gate"], "smp")
        pull_up = island(x, Y_L, 2.0, 0.5, ["vdd", "well"], ["smp"], {"smp": "top"},
                         {"vdd": "u.vdd", "well": "m.well", "smp": "g2.smp"}, [("smp", ("gate", 0))])
        tap_x = pull_up["end"] + 0.4
        ntap(tap_x, Y_L, 2.0, "vdd", "u.vdd")
        implant("psdm", [pull_up], 0.125)
        rect("nwell", x - 0.18, Y_L - 0.18, tap_x + 0.6, Y_L + 2.18)
        x = tap_x + 0.42
    slice_span[key] = (start, x)
if x > CELL_W - 0.9:
    sys.exit("cdac2.py: the switch slices do not fit the column")

implant("nsdm", nmos, 0.125)
implant("psdm", lvt + plain_p, 0.125)
implant("lvtn", lvt, 0.18)
rect("nwell", 1.0 - 0.18, Y_L - 0.18, well_end + 0.18, Y_L + 2.18)

# reference PMOS, in a well on vref with a tap at each end
ref = []
x = 1.0
ntap(x, Y_R, 2.0, "vref", "t.vref")
x += 0.42 + 0.6
for key in GATE_DP:
    net = NETS[key]
    count, w = fingers(UNITS[key])
    track(f"g2.{key}", G2["gate"], GATE_DP[key])
    ref.append(island(x, Y_R, w, 0.15, alternating(count, "vref", net), [GATE_DP[key]] * count,
                      {GATE_DP[key]: "bot"}, {"vref": "t.vref", net: f"c.{net}", GATE_DP[key]: f"g2.{key}"},
                      [(GATE_DP[key], ("gate", 0))]))
    x = ref[-1]["end"] + GAP
implant("psdm", ref, 0.125)
ref_tap = ref[-1]["end"] + 0.5
ntap(ref_tap, Y_R, 2.0, "vref", "t.vref")
rect("nwell", 1.0 - 0.18, Y_R - 0.18, ref_tap + 0.6, Y_R + 2.18)

# reference NMOS beside them, on a vss piece at the vref track's height,
# with a substrate tap at the right end
track("r.vss", Y_VREF, "vss")
x = ref_tap + 1.6
ref_n = []
for key, gate in GATE_DN.items():
    net = NETS[key]
    track(f"g2.{key}n", G2["gate"], gate)
    ref_n.append(island(x, Y_R, 0.42, 0.15, ["vss", net], [gate], {gate: "bot"},
                        {"vss": "r.vss", net: f"c.{net}", gate: f"g2.{key}n"}, [(gate, "left")]))
    x = ref_n[-1]["end"] + 0.8
implant("nsdm", ref_n, 0.125)
rect("tap", x, Y_R, x + 0.42, Y_R + 1.0)
rect("psdm", x - 0.125, Y_R - 0.125, x + 0.545, Y_R + 1.125)
contacts(x + 0.21, Y_R, Y_R + 1.0, "vss", "r.vss")
ref_n_end = x + 0.42

# ---------------------------------------------------------------- trunks in the switch area

taken = [fx for fx, _ in trunks]


def free_x(x1, x2):
    """A trunk place in x1..x2 clear of every trunk drawn so far."""
    between = [column_x[c] + PITCH_X / 2 for c in range(-1, 12)]
    grid = [x1 + 0.05 * n for n in range(int((x2 - x1) / 0.05) + 1)]
    for x in [x for x in between if x1 <= x <= x2] + grid:
        if all(abs(x - other) >= 0.639 for other in taken):
            taken.append(x)
            return x
    sys.exit(f"cdac2.py: no room for a trunk between {x1:.2f} and {x2:.2f}")


vss_x = 1.2
taken.append(vss_x)
for key in UNITS:
    start, end = slice_span[key]
    net = NETS[key]
    tx = free_x(start, end - 0.6)
    thin_trunk(tx, M["nb"] - 0.2, C[net] + 0.2, net, [f"n.{key}", f"l.{key}", f"c.{net}"])
start, end = slice_span["f"]
vin_x = free_x(start, end - 0.6)
thin_trunk(vin_x, M["nvin"] - 0.2, M["lvin"] + 0.2, "vin2", ["n.vin2", "l.vin2"])
start, end = slice_span["u"]
smp_x = free_x(start + 0.2, end)
trunk(smp_x, Y_SMP - 0.2, G2["gate"] + 0.2, "smp", ["g1.smp", "g2.smp"])
ref_vss_x = free_x(ref_n[0]["x"], ref_n_end)
trunk(ref_vss_x, Y_RAIL - 0.2, Y_VREF + 0.2, "vss", ["vss", "r.vss"])

# vss from the rail to the ring, in m3 and then m2 under the ring corner
thin_trunk(vss_x, Y_RAIL - 0.2, Y_EXIT + 0.165, "vss", ["vss"])
thin_via2(vss_x, Y_EXIT, "vss")
path("m2", [(vss_x, Y_EXIT), (1.75, Y_EXIT), (1.75, Y_ARRAY - 0.26)], 0.2, "vss")
via2(1.75, Y_ARRAY - 0.26, "vss")

# vdd to the top switch: m3 at the right edge, then m2 under the ring column
vdd_x, vdd_under = CELL_W - 0.7, column_x[12] + 0.45
trunk(vdd_x, M["lvin"] - 0.2, Y_EXIT + 0.185, "vdd", ["u.vdd"])
tracks["u.vdd"][2].append(vdd_x)
via2(vdd_x, Y_EXIT, "vdd")

# ---------------------------------------------------------------- top switch

y_t = ring_y2
T = {"g": y_t + 0.6, "dev": y_t + 1.6, "top": y_t + 3.2, "vcm": y_t + 3.8, "rail": y_t + 4.45}
track("t.tsw", T["g"], "tsw")
track("t.tsw_b", T["g"], "tsw_b")
track("t.top", T["top"], "top")
track("t.vcm", T["vcm"], "vcm")
tn = island(29.0, T["dev"], 1.0, 0.15, ["vcm", "top"], ["tsw"], {"tsw": "bot"},
            {"vcm": "t.vcm", "top": "t.top", "tsw": "t.tsw"}, [("tsw", "left")])
tp = island(32.6, T["dev"], 1.0, 0.15, ["vcm", "top"], ["tsw_b"], {"tsw_b": "bot"},
            {"vcm": "t.vcm", "top": "t.top", "tsw_b": "t.tsw_b"}, [("tsw_b", "left")])
implant("nsdm", [tn], 0.125)
implant("lvtn", [tn], 0.18)
implant("psdm", [tp], 0.125)
rails.append(rail("t.vss", T["rail"], "vss", "psdm", 27.0, 30.2))
rails.append(rail("t.vdd", T["rail"], "vdd", "nsdm", 32.0, 34.2))
rect("nwell", 31.7, T["dev"] - 0.3, 34.5, T["rail"] + 0.5)

# top plate from the spine to the switch drains
tracks["t.top"][2].append(spine_r)
rect("m4", spine_r - 0.3, row_y[-1], spine_r + 0.3, T["top"] + 0.3, "top")
via2(spine_r, T["top"], "top")
square("via3", spine_r, T["top"], 0.2, "top")
square("m3", spine_r, T["top"], 0.5, "top")

# vss of the top switch down to the ring, vdd up beside it
vss_top_x = 27.4
rect("m2", vss_top_x - 0.16, ring_y2 - RING_EXT + 0.19, vss_top_x + 0.16, T["rail"], "vss")
via2(vss_top_x, ring_rows[1] + CAP + 0.26, "vss")
path("m2", [(vdd_x, Y_EXIT), (vdd_x, Y_EXIT + 0.4), (vdd_under, Y_EXIT + 0.4), (vdd_under, T["rail"])], 0.37, "vdd")
path("m2", [(34.0, T["rail"]), (vdd_under, T["rail"])], 0.32, "vdd")

# ---------------------------------------------------------------- tracks, taps and ports

for name, (y, net, xs) in tracks.items():
    if xs:
        draw_track(name)
for name, y, net, x1, x2 in rails:
    tap_pickups(y, net, x1, x2)

for name, text in (("g1.smp", "smp"), ("g2.smp_b", "smp_b"), ("n.vin2", "vin2"), ("t.vref", "vref"),
                   ("t.tsw", "tsw"), ("t.tsw_b", "tsw_b"), ("t.vcm", "vcm"), ("u.vdd", "vdd")):
    y, net, xs = tracks[name]
    labels.append(("m2", text, min(xs), y))
for key, gate in GATE_DN.items():
    labels.append(("m2", gate, tracks[f"g2.{key}n"][2][0], G2["gate"]))
for key, gate in GATE_DP.items():
    labels.append(("m2", gate, tracks[f"g2.{key}"][2][0], G2["gate"]))
labels += [("m2", "vss", 1.0, Y_RAIL), ("m4", "top", spine_r, T["top"])]

check_spacing("cdac2.py")
write("cdac2", OUT)
