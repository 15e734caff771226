# -----------------------------------------------------------------------------
# blocks.py  --  block simulations that parameterise the model
# -----------------------------------------------------------------------------
"""Runs the project's block decks through ngspice at the corner that signoff
set, on the netlists that it wrote ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and
reads their figures. The decks' own includes of the leaf blocks are dropped,
since the netlist holds those blocks (resamp as extracted)."""

import math
import os
import re
import subprocess
from pathlib import Path

LEAF_CELLS = {"cdac1", "comp1", "resamp", "cdac2", "comp2"}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.I | re.M)
MIM = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.I)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BlockError(Exception):
    """A block simulation did not run, or its log lacks a figure."""


# ---------------------------------------------------------------- decks

def inline(path, root, seen=None):
    """The lines of a deck with its relative includes inlined, leaf-cell
    includes dropped and $ROOT set to the project's root."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).strip("'\"")
            if Path(target).stem in LEAF_CELLS:
                continue
            full = Path(target) if Path(target).is_absolute() else Path(path).parent / target
            full = full.resolve()
            if full in seen:
                continue
            seen.add(full)
            if full.suffix == ".sp" and root in full.parents:
                lines += inline(full, root, seen)
                continue
            lines.append(f".include {full}")
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return lines


def mismatch_header(text, seed):
    """A corner header with the kit's mismatch switched on and drawn from seed."""
    if text.count(".param MC_MM_SWITCH=0") != 1 or len(re.findall(r"^\.option seed=\d+", text, re.M)) != 1:
        raise BlockError("the corner header has no single mismatch switch and seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)


def compose(deck, title, env, header=None):
    """A runnable deck: title, corner header, block netlist, kit cells, body."""
    root = Path.cwd().resolve()
    cells = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    seen = {cells.resolve()}
    body = inline(root / deck, root, seen)[1:]
    head = [f"colsar model block run: {title}",
            f".include {header or env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {cells}"]
    return "\n".join(head + body) + "\n"


def run_deck(deck, name, folder, env, minutes=20, seed=None):
    """Runs one deck in folder/name and returns its log. With seed, the run
    is one mismatch sample."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    header = None
    if seed is not None:
        header = work / "header.spice"
        header.write_text(mismatch_header(Path(env["SIGNOFF_HEADER"]).read_text(), seed))
    (work / "run.sp").write_text(compose(deck, name, env, header))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}, see {work / 'run.log'}")
    for bad in ("Error", "failed", "no offset printed", "singular matrix"):
        found = re.search(rf"^.*{bad}.*$", log, re.M)
        if found:
            raise BlockError(f"{name}: the log reports '{found.group(0).strip()}'")
    return log


def figures(log, names, source):
    """{name: value} for each of names, from the 'name = value' lines of log."""
    found = {}
    for key, word in FIGURE.findall(log):
        found[key.lower()] = word
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"{source}: the log has no line '{name} = ...'")
        try:
            value = float(found[name])
        except ValueError:
            raise BlockError(f"{source}: {name} reads {found[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} reads {found[name]!r}, not a finite number")
        values[name] = value
    return values


# ---------------------------------------------------------------- netlist

def subcircuit(netlist, cell):
    """The lines inside one subcircuit of a netlist, split into words."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield line, words


def sizes(line):
    """{name: value} of the numeric instance parameters of a line."""
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", line)}


def mim_groups(netlist, cell):
    """{(top, bottom): [(w, l), ...]} of the MIM units inside one subcircuit."""
    groups = {}
    for line, _ in subcircuit(netlist, cell):
        match = MIM.match(line)
        if match:
            size = sizes(match.group(3))
            groups.setdefault((match.group(1), match.group(2)), []).append((size["w"], size["l"]))
    if not groups:
        raise BlockError(f"{netlist}: no MIM units found in subcircuit {cell}")
    return groups


def input_pair(netlist, cell, gate):
    """(total W*L in um2, model) of the NMOS fingers on one gate net of a subcircuit."""
    area, model = 0.0, None
    for line, words in subcircuit(netlist, cell):
        if len(words) > 5 and "nfet" in words[5] and words[2] == gate:
            size = sizes(line)
            area += size["w"] * size["l"]
            model = words[5]
    if model is None:
        raise BlockError(f"{netlist}: {cell} has no NMOS gate on {gate}")
    return area, model


def kit_parameter(name, pdk_root):
    """One value of the kit's global model parameters."""
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([\d.eE+-]+)", path.read_text())
    if not match:
        raise BlockError(f"{path}: no parameter {name}")
    return float(match.group(1))
