# -----------------------------------------------------------------------------
# levels.py  --  gap between the two stage-2 paths at a stage-1 level
# -----------------------------------------------------------------------------
"""Reads the conversions of a levels bench, in which each input was converted
once with the lower stage-1 code and once with the upper one, and prints the
gap between the two paths in LSB.

    python3 -m colsar.levels BENCH [LOG]

Each path steps from one code to the next somewhere in the swept LSB. The gap
is the input at which the upper path first reaches its new code minus the
input at which the lower path reaches its own, with each input taken relative
to the code that it reaches, so that the paths may step to different codes.
A lower path that reads high gives a positive gap. The input resolution is
the bench's step, 1/8 LSB.
"""

import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE_V = 1.0
CODES = 1024
LINE = re.compile(r"^\s*(vin|code|valid|path)_(\d+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    """The log does not hold a complete, readable sweep of both paths."""


def read_log(text):
    """[(vin in LSB, code, upper path)] of the frames after the settling frame 0."""
    found = {}
    for kind, index, word in LINE.findall(text):
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{kind}_{index} reads {word!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{kind}_{index} reads {word!r}, not a finite number")
        found.setdefault(int(index), {})[kind] = value
    indices = sorted(found)
    if len(indices) < 3 or indices != list(range(len(indices))):
        raise BenchError(f"conversions {indices} are not numbered 0 to N with N of 2 or more")
    frames = []
    for index in indices:
        row = found[index]
        missing = {"vin", "code", "valid", "path"} - row.keys()
        if missing:
            raise BenchError(f"conversion {index} has no {', '.join(sorted(missing))}")
        if row["valid"] <= 0.5:
            raise BenchError(f"conversion {index} came without dvalid")
        if index > 0:
            frames.append((row["vin"] / FULL_SCALE_V * CODES, round(row["code"]), row["path"] > 0.5))
    return frames


def step(frames, upper):
    """(input in LSB, code) at which one path first reaches a code above its lowest."""
    path = sorted((x, code) for x, code, is_upper in frames if is_upper == upper)
    name = "upper" if upper else "lower"
    if len(path) < 2:
        raise BenchError(f"the {name} path has {len(path)} conversions")
    inputs = [x for x, _ in path]
    if len(set(inputs)) != len(inputs):
        raise BenchError(f"the {name} path converts an input twice")
    for (_, before), (x, code) in zip(path, path[1:]):
        if code < before:
            raise BenchError(f"the {name} path falls from {before} to {code} at {x:.3f} LSB")
    first = path[0][1]
    for x, code in path:
        if code > first:
            return x, code
    raise BenchError(f"the {name} path stays at code {first} over the sweep")


def gap(frames):
    """Gap between the paths in LSB, positive where the lower path reads high."""
    lower_x, lower_code = step(frames, upper=False)
    upper_x, upper_code = step(frames, upper=True)
    return (upper_x - upper_code) - (lower_x - lower_code)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m colsar.levels BENCH [LOG]", file=sys.stderr)
        return 2
    if len(argv) == 3:
        log = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("error: give LOG, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        frames = read_log(log.read_text(errors="replace"))
        figure = gap(frames)
    except (OSError, BenchError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for x, code, upper in frames:
        print(f"{'upper' if upper else 'lower'} path: {x:.3f} LSB -> {code}")
    print(f"gap_lsb = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
