# -----------------------------------------------------------------------------
# draw.py  --  drawing helpers shared by the layout scripts
# -----------------------------------------------------------------------------

import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("draw.py: the klayout module cannot be imported; run the layout scripts with $PYTHON_EXE")

# ---------------------------------------------------------------- layers and rules

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
          "m5": (72, 20), "capm": (89, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "lvtn": (125, 44), "hvtp": (78, 44)}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
SPACE = {"poly": 0.21, "li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

SD    = 0.34        # source or drain width, one licon column
BAR   = 0.35        # gate bar distance from diffusion, and its height
TRACK = 0.32        # m2 track width
TRUNK = 0.4         # m3 trunk width

shapes = []         # (layer, box, net)
labels = []         # (layer, text, x, y)
tracks = {}         # name: [y, net, x list]

# ---------------------------------------------------------------- shapes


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

# ---------------------------------------------------------------- tracks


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

# ---------------------------------------------------------------- transistors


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

# ---------------------------------------------------------------- taps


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

# ---------------------------------------------------------------- checks and output


def check_spacing(script):
    """Different nets must keep their layer's spacing; this finds a slip in a
    script's tables before DRC or LVS would."""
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
        sys.exit(f"{script}: nets too close: " + "; ".join(close[:5]))


def write(cell, out):
    """The shapes and labels as one flat cell in a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in {(layer, box) for layer, box, _ in shapes}:
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, written to {out}")
