# -----------------------------------------------------------------------------
# column.py  --  column floorplan and wiring estimate
# -----------------------------------------------------------------------------
"""Stacks the drawn blocks, the two switch-driver rows and the sequencer's
placed macro in one column strip, plans the runs between them, and writes
the capacitance of every run into spice/colsar_wires.sp. With --plot it
also draws doc/plots/column_floorplan.png.

    python3 layout/column.py [--plot]

The blocks' sizes and port places come from build/layout/*.gds (make
layout), the sequencer's from flow/config.mk, and the driver cells' widths
from the kit's LEF."""

import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("column.py: the klayout module cannot be imported")

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LEF = PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
ASSEMBLY = Path("spice/colsar_ana.sp")
WIRES = Path("spice/colsar_wires.sp")
PLOT = Path("doc/plots/column_floorplan.png")

# ---------------------------------------------------------------- floor plan

STRIP = 40.02       # column strip, as the sequencer's die
GAP   = 1.0         # between neighbours in the stack
ROW   = 2.72        # hd cell row
CORE  = 35.42       # placeable width of a row, as the sequencer's core
TAPS  = 0.46 * 4    # tap cells in a row

# Bottom up. Each driver row sits at the edge of the block whose switches it
# drives: comparator 1's strobe and output buffers above it, the stage-1
# drivers below CDAC1, the amplifier's and stage-2 drivers below the
# amplifier (whose transistors are at its lower end) and above CDAC2, and
# comparator 2's strobe and output buffers between it and the sequencer.
STACK = ["colsar_seq", "drivers3", "comp2", "cdac2", "drivers2", "resamp",
         "drivers1", "cdac1", "comp1", "drivers0"]
DRAWN = ["comp2", "cdac2", "resamp", "cdac1", "comp1"]

# Blocks placed mirrored: CDAC2 upside down, so that its top plate faces
# comparator 2 and its switches face their drivers, and comparator 2 left
# for right, so that its inp lies under CDAC2's top-plate port.
MIRROR = {"cdac2": "y", "comp2": "x"}
ROW_OF = {"comp1": "drivers0", "cdac1": "drivers1", "resamp": "drivers2", "cdac2": "drivers2",
          "comp2": "drivers3"}

# signal runs first in each subcircuit's ports
SIGNAL = ["vin", "top", "ref", "sum", "amp", "top2"]

# vref, vcm and ibias reach each block from buses across the columns, and vin
# enters at the top of the strip from the pixel column.
ACROSS = {"vref", "vcm", "ibias", "vdda", "vddd", "vss"}

# ---------------------------------------------------------------- wire capacitance

# Nominal per-area (aF/um2), per-edge (aF/um) and sidewall values of Magic's
# sky130A extraction rules, which the drawn blocks are extracted with. A
# sidewall value c with offset d gives c / (s + d) aF/um at a spacing s.
AREA     = {("m2", "m1"): 133.86, ("m3", "m2"): 86.19, ("m4", "m3"): 84.03, ("m5", "m4"): 68.33}
FRINGE   = {("m2", "m1"): 67.05, ("m3", "m2"): 69.85, ("m4", "m3"): 70.52, ("m5", "m4"): 82.82}
SIDEWALL = {"m2": (50.0, 0.3), "m3": (74.0, 0.4), "m4": (94.0, 0.57), "m5": (155.0, 0.5)}
WIDTH    = {"m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}

# Run styles: (layer, layer below, shielded). A shielded run has a vss line
# at minimum spacing on both sides and a vss plane below. Runs between a
# block and its own driver row are m2 over the row's m1, side by side; the
# strobe and output lines of a comparator cross its DAC's array in m5 over
# the array's dummy column.
STYLE = {"shielded": ("m3", "m2", True), "crossing": ("m4", "m3", True),
         "gate": ("m2", "m1", False), "over_array": ("m5", "m4", False)}


def per_um(style, open_sides):
    """Capacitance to vss of one um of a run, in aF."""
    layer, below, shielded = STYLE[style]
    width = WIDTH[layer]
    value = AREA[(layer, below)] * width
    if shielded:
        cap, offset = SIDEWALL[layer]
        return value + 2 * cap / (width + offset)
    return value + open_sides * FRINGE[(layer, below)]


def coupling_per_um(layer, spacing):
    cap, offset = SIDEWALL[layer]
    return cap / (spacing + offset)

# ---------------------------------------------------------------- inputs


def lef_widths(cells):
    """Widths of kit cells from the LEF."""
    text = LEF.read_text()
    widths = {}
    for cell in cells:
        found = re.search(rf"MACRO {cell}\n.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
        if not found:
            sys.exit(f"column.py: {cell} is not in {LEF}")
        widths[cell] = float(found.group(1))
    return widths


def sequencer_size():
    text = Path("flow/config.mk").read_text()
    found = re.search(r"^export DIE_AREA\s*=\s*0 0 ([\d.]+) ([\d.]+)", text, re.M)
    if not found:
        sys.exit("column.py: flow/config.mk has no DIE_AREA")
    return float(found.group(1)), float(found.group(2))


def block(name):
    """(width, height, {port: (x, y)}) of a drawn block, from its GDS labels."""
    path = Path(f"build/layout/{name}.gds")
    if not path.exists():
        sys.exit(f"column.py: {path} is missing; run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    box = cell.dbbox()
    ports = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports.setdefault(text.string, (text.x - box.left, text.y - box.bottom))
    return box.width(), box.height(), ports


def netlist_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def assembly():
    """Block instances [(cell, {port: net})] and drivers {output net: (instance,
    cell, input net)} of colsar_ana."""
    ports = {}
    for name in DRAWN:
        for line in netlist_lines(f"spice/{name}.sp"):
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == name:
                ports[name] = words[2:]
    blocks, drivers = [], {}
    for line in netlist_lines(ASSEMBLY):
        words = line.split()
        if words[0].lower().startswith("xd_"):
            drivers[words[6]] = (words[0], words[7].replace("sky130_fd_sc_hd__", ""), words[1])
        elif words[0].lower().startswith("x") and words[-1] in ports:
            blocks.append((words[-1], dict(zip(ports[words[-1]], words[1:-1]))))
    return blocks, drivers

# ---------------------------------------------------------------- placement


def place():
    """The stack as {name: (x, y, width, height)}, block ports, blocks,
    drivers and each row's cells."""
    blocks, drivers = assembly()
    reaches = {}
    for cell, connections in blocks:
        for port, net in connections.items():
            reaches.setdefault(net, []).append((cell, port))
    widths = lef_widths({f"sky130_fd_sc_hd__{cell}" for _, cell, _ in drivers.values()})
    row_cells = {name: [] for name in STACK if name.startswith("drivers")}
    for net, (instance, cell, source) in drivers.items():
        reached = reaches.get(net) or reaches.get(source)
        if not reached:
            sys.exit(f"column.py: driver {instance} touches no drawn block")
        row_cells[ROW_OF[reached[0][0]]].append((instance, net, source, widths[f"sky130_fd_sc_hd__{cell}"]))

    sizes, ports = {"colsar_seq": sequencer_size()}, {}
    for name in DRAWN:
        width, height, found = block(name)
        if width > STRIP:
            sys.exit(f"column.py: {name} is {width:.2f} um wide, more than the {STRIP} um strip")
        sizes[name], ports[name] = (width, height), found
    for name, cells in row_cells.items():
        used = sum(cell[3] for cell in cells) + TAPS
        sizes[name] = (CORE, ROW * (int(used // CORE) + 1))

    placed, y = {}, 0.0
    for name in STACK:
        width, height = sizes[name]
        placed[name] = ((STRIP - width) / 2, y, width, height)
        y += height + GAP
    return placed, ports, blocks, reaches, row_cells

# ---------------------------------------------------------------- runs


def where(placed, ports, cell, port):
    x, y, _, _ = placed[cell]
    if port not in ports[cell]:
        sys.exit(f"column.py: {cell} has no label {port} on a metal of its top cell")
    px, py = ports[cell][port]
    _, _, width, height = placed[cell]
    if MIRROR.get(cell) == "x":
        px = width - px
    if MIRROR.get(cell) == "y":
        py = height - py
    return x + px, y + py


def runs(placed, ports, reaches, row_cells):
    """Every run as {net: (style, length in um, stage, open sides)}, the
    couplings between neighbouring runs as [(net, net, aF)], and the signal
    runs' paths for the plot as [(net, [(x, y), ...])]."""
    found, coupled, drawn = {}, [], []
    row_nets = {net for cells in row_cells.values() for cell in cells for net in cell[1:3]}

    # Between blocks, and vin from the top of the strip. The part of a run
    # inside its own blocks, from the facing edge to the port, is m5 over
    # the block's m4; the part between the blocks is shielded, or crosses
    # the driver rows between them.
    for net, places in sorted(reaches.items()):
        if net in ACROSS or net in row_nets:
            continue
        ends = [(cell, where(placed, ports, cell, port)) for cell, port in places]
        if net == "vin":
            _, row_y, _, row_h = placed["drivers0"]
            ends.append(("drivers0", (ends[0][1][0], row_y + row_h)))
        if len(ends) != 2:
            continue
        (low_cell, (low_x, low_y)), (high_cell, (high_x, high_y)) = sorted(ends, key=lambda end: end[1][1])
        low_edge = placed[low_cell][1] + placed[low_cell][3]
        high_edge = placed[high_cell][1]
        inside = max(low_edge - low_y, 0) + max(high_y - high_edge, 0) + abs(high_x - low_x)
        between = [name for name, (_, y, _, h) in placed.items() if low_edge < y and y + h < high_edge]
        stage = 2 if STACK.index(low_cell) < STACK.index("resamp") else 1
        found[net] = ("crossing" if between else "shielded", high_edge - low_edge, stage, 0)
        found[net + " inside"] = ("over_array", inside, stage, 2)
        drawn.append((net, [(low_x, low_y), (low_x, (low_edge + high_edge) / 2),
                            (high_x, (low_edge + high_edge) / 2), (high_x, high_y)]))

    # from each driver row to the ports that its cells drive or read, and the
    # comparator outputs down to the sequencer
    for row, cells in row_cells.items():
        _, row_y, _, row_h = placed[row]
        stage = 1 if row in ("drivers0", "drivers1") else 2
        lines = []
        for instance, net, source, _ in cells:
            for run_net in (net, source):
                for cell, port in reaches.get(run_net, []):
                    px, py = where(placed, ports, cell, port)
                    edge = row_y + row_h if py > row_y else row_y
                    lines.append((px, run_net, abs(py - edge), py > row_y))
            if net not in reaches:
                top = placed["colsar_seq"][1] + placed["colsar_seq"][3]
                found[net] = ("over_array", row_y - top, stage, 2)
                drawn.append((net, [(STRIP - 1.0, row_y), (STRIP - 1.0, top)]))
        lines.sort()
        for n, (px, net, length, up) in enumerate(lines):
            neighbours = [other for other in ([lines[n - 1]] if n else []) + lines[n + 1:n + 2]
                          if other[3] == up]
            for other in neighbours:
                if other[0] > px:
                    spacing = max(other[0] - px - WIDTH["m2"], WIDTH["m2"])
                    coupled.append((net, other[1], coupling_per_um("m2", spacing) * min(length, other[2])))
            found[net] = ("gate", length, stage, 2 - len(neighbours))
    return found, coupled, drawn

# ---------------------------------------------------------------- outputs


def wires_netlist(placed, found, coupled):
    """spice/colsar_wires.sp: one subcircuit a stage, elements in aF rounded to 0.01 fF."""
    lines = ["* " + "-" * 77,
             "* colsar_wires.sp  --  wiring between the drawn blocks, estimated",
             "* " + "-" * 77,
             "* Generated by layout/column.py from the drawn blocks, the sequencer's",
             "* floorplan and the column stack; make wires writes it again. Do not edit.",
             "*",
             f"* Column {STRIP:.2f} um wide and {column_height(placed):.1f} um high. Lengths follow the",
             "* stack and the blocks' port labels, capacitances Magic's sky130A rules at",
             "* nominal cap. Driver outputs that only reach the sequencer's ideal bridges",
             "* in the benches, and the sequencer's own outputs, are left out."]
    for stage in (1, 2):
        nets = sorted({net.split()[0] for net, run in found.items() if run[2] == stage},
                      key=lambda net: (net not in SIGNAL, SIGNAL.index(net) if net in SIGNAL else 0, net))
        ports = " ".join(nets + ["vss"])
        lines += ["", f"* instance: xwires{stage} {ports} colsar_wires{stage}",
                  f".subckt colsar_wires{stage} {ports}", ""]
        for net in nets:
            parts = [found[key] for key in (net, net + " inside") if key in found]
            cap = sum(per_um(style, sides) * length for style, length, _, sides in parts) / 1000
            words = ", ".join(f"{style} {length:.1f} um" for style, length, _, _ in parts)
            lines.append(f"cw_{net:9} {net:9} vss {cap:7.2f}f  $ {words}")
        for first, second, value in coupled:
            if first in nets and second in nets and value >= 10:
                lines.append(f"cx_{first}_{second} {first} {second} {value / 1000:.2f}f  $ neighbours")
        lines += ["", f".ends colsar_wires{stage}"]
    return "\n".join(lines) + "\n"


def column_height(placed):
    return max(y + h for _, y, _, h in placed.values())


def bus_lines(row_cells, reaches):
    """{row: number of sequencer lines that reach it}, outputs to the sequencer included."""
    return {row: len({end for _, net, source, _ in cells for end in (source, net) if end not in reaches})
            for row, cells in row_cells.items()}


def plot(placed, drawn, buses):
    """The stack drawn lying down, the sequencer at the left, with the signal
    runs and the sequencer's lines to each driver row."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    fills = {"colsar_seq": "#d9d9d9", "comp1": "#9ecae1", "comp2": "#9ecae1", "cdac1": "#fdd0a2",
             "cdac2": "#fdd0a2", "resamp": "#c7e9c0"}
    lines = {"vin": "#6a3d9a", "top": "#e31a1c", "ref": "#fb6a4a", "sum": "#238b45", "amp": "#2171b5",
             "top2": "#e31a1c", "c1": "#525252", "c2": "#525252"}
    figure, axes = plt.subplots(figsize=(11, 3.4))
    for name, (x, y, width, height) in placed.items():
        axes.add_patch(Rectangle((y, x), height, width, facecolor=fills.get(name, "#f2f2f2"),
                                 edgecolor="black", linewidth=0.6))
        if not name.startswith("drivers"):
            axes.text(y + height / 2, x + width - 3, "sequencer" if name == "colsar_seq" else name,
                      ha="center", va="top", fontsize=8)
    for net, points in drawn:
        xs, ys = zip(*points)
        axes.plot(ys, xs, color=lines.get(net, "black"), linewidth=1.4)
        axes.text(sum(ys) / len(ys), max(xs) + 0.8, net, fontsize=7, ha="center", color=lines.get(net, "black"))

    # the sequencer's lines to each driver row, one band a row along the lower edge
    top = placed["colsar_seq"][1] + placed["colsar_seq"][3]
    for n, (row, count) in enumerate(sorted(buses.items())):
        if count:
            x = 1.0 + 2.2 * n
            axes.plot([top, placed[row][1]], [x, x], color="#ff7f00", linewidth=2.0, alpha=0.8)
            axes.text(placed[row][1] + 1.5, x, f"{count} lines to {row}", fontsize=6, va="center",
                      color="#d95f02", ha="right" if n % 2 else "left")
    axes.set_ylim(-1, STRIP + 1)
    axes.set_xlim(-5, column_height(placed) + 5)
    axes.set_aspect(3.0)
    axes.set_xlabel("um along the column (the strip's width drawn three times its scale)")
    axes.set_ylabel("um")
    axes.set_title(f"colsar column strip, {STRIP:.0f} x {column_height(placed):.0f} um, placed and not routed",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=120)


def main(argv):
    placed, ports, blocks, reaches, row_cells = place()
    found, coupled, drawn = runs(placed, ports, reaches, row_cells)
    buses = bus_lines(row_cells, reaches)
    WIRES.write_text(wires_netlist(placed, found, coupled))
    height = column_height(placed)
    print(f"column: {STRIP:.2f} x {height:.1f} um, {STRIP * height:.0f} um2, wiring in {WIRES}")
    for name in STACK:
        x, y, width, h = placed[name]
        print(f"  {name:10} y {y:7.2f} to {y + h:7.2f} um, {width:.2f} um wide")
    for row, count in sorted(buses.items()):
        print(f"  {count} sequencer lines to {row}")
    if "--plot" in argv[1:]:
        plot(placed, drawn, buses)
        print(f"  floorplan in {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
