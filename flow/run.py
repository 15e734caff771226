#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run.py  --  sequencer through the stock ORFS flow on sky130hd
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = "sky130hd/colsar_seq/base"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(name):
    path = WORK / "logs" / STAGE / name
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def figure(table, key, kind=float):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"no figure {key} in the flow's metrics")
    return kind(value)


# ---------------------------------------------------------------- flow

flow_home = os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["TMPDIR"] = "/tmp"

shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)
log = WORK / "flow.log"

start = time.monotonic()
with log.open("w") as out:
    status = subprocess.run(
        ["make", "-f", f"{flow_home}/Makefile",
         f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}", "finish"],
        cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
seconds = time.monotonic() - start

if status != 0:
    print("".join(log.read_text().splitlines(True)[-40:]), file=sys.stderr)
    fail(f"the flow stopped with status {status}, see {log}")

# ---------------------------------------------------------------- strobe gates

# Each strobe must come from its kit gating cell, through buffers at most. The
# resizer may size the cells but must never turn them into logic.
def strobe_gates(name):
    netlist = WORK / "results" / STAGE / name
    if not netlist.is_file():
        fail(f"no netlist {netlist}")
    cells = {}
    for kind, instance, pins in re.findall(
            r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(([^;]*)\);", netlist.read_text()):
        cells[instance.lstrip("\\")] = (kind, dict(re.findall(r"\.(\w+)\(\\?([^\s)]+)\s*\)", pins)))
    buffers = {pins["A"]: pins["X"] for kind, pins in cells.values()
               if re.search(r"__(clk)?buf_\d+$", kind) and "A" in pins and "X" in pins}
    for number in (1, 2):
        kind, pins = cells.get(f"gate{number}.cell", ("", {}))
        net = pins.get("GCLK")
        while net in buffers:
            net = buffers[net]
        if not kind.startswith("sky130_fd_sc_hd__dlclkp_") or net != f"c{number}clk":
            fail(f"no kit gating cell gate{number}.cell drives c{number}clk in {name}")


strobe_gates("1_2_yosys.v")
strobe_gates("6_final.v")

# ---------------------------------------------------------------- figures

# Slacks are the worst over the slow and fast corners in the final report,
# with RCX parasitics and the SDC's derates. Violations add the detailed
# router's DRC count, the nets that check_antennas still flags after routing,
# and the final report's max slew, capacitance and fanout violations. Neither
# the kit's Liberty nor the SDC sets a fanout limit, so that term stays zero.
final = metrics("6_report.json")
route = metrics("5_2_route.json")

setup = figure(final, "finish__timing__setup__ws")
hold = figure(final, "finish__timing__hold__ws")
violations = sum(figure(table, key, int) for table, key in (
    (route, "detailedroute__route__drc_errors"),
    (route, "detailedroute__antenna__violating__nets"),
    (final, "finish__timing__drv__max_slew"),
    (final, "finish__timing__drv__max_cap"),
    (final, "finish__timing__drv__max_fanout"),
))

cells = (figure(final, "finish__design__instance__count__stdcell", int)
         - figure(final, "finish__design__instance__count__class:tap_cell", int))
utilisation = figure(final, "finish__design__instance__utilization")
print(f"flow: {seconds:.0f} s, {cells} cells besides taps, "
      f"{100 * utilisation:.0f} % of the core with taps, log in {log.relative_to(ROOT)}")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {violations}")
