#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_logic.py  --  runs the sequencer bench and the reset test
# -----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "colsar_seq.sv"

# bench top, its summary figure
BENCHES = (
    ("colsar_seq_tb", "failures"),
    ("colsar_reset_tb", "unknown_outputs"),
)


class RunError(Exception):
    pass


def summary(text, name):
    """The one value printed as 'name = N'. A missing, repeated or garbled line is an error."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise RunError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise RunError(f"{len(lines)} '{name} = N' lines")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise RunError(f"unreadable summary line: {lines[0]}")
    return int(found.group(1))


def run(command, log):
    """Runs a tool, keeps its output in log and returns it. A non-zero exit is an error."""
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise RunError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {log})\n{tail}")
    return result.stdout


def simulate(sources, top, figure, out):
    """Compiles and runs one bench with Icarus and returns its summary figure."""
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], out / f"{top}_compile.log")
    text = run(["vvp", "-n", str(image)], out / f"{top}.log")
    return summary(text, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the sequencer bench and the reset test in Icarus.")
    # Under signoff each run has its own folder, so a fault run in a copy never
    # shares build/logic with the main run.
    default_out = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    parser.add_argument("--out", type=Path, default=default_out, help="folder for the images and logs")
    parser.add_argument("--check", action="store_true", help="exit 1 unless every figure is zero")
    args = parser.parse_args(argv)

    figures = {}
    try:
        for top, figure in BENCHES:
            print(f"iverilog -g2012 and vvp: tb/{top}.sv with rtl/colsar_seq.sv", file=sys.stderr)
            figures[figure] = simulate([ROOT / "tb" / f"{top}.sv", RTL], top, figure, args.out)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if args.check and any(figures.values()):
        print(f"error: see the logs in {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
