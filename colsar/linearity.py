# -----------------------------------------------------------------------------
# linearity.py  --  code error after offset and gain removal
# -----------------------------------------------------------------------------
"""Reads the input voltages and codes that a converter bench printed, removes
the best-fit offset and gain, and prints the largest remaining code error.

    python3 -m colsar.linearity BENCH [LOG]

LOG defaults to $SIGNOFF_DIR/run.log. Only the wake benches may lose a code
(they count them in lost_codes); on every other bench a code without its
dvalid strobe is a failed conversion, and the script exits with an error.

Some benches flag frames: redund prints forced_N = 1 on the frames whose
stage-1 decisions it forced, and the wake benches print wake_N = 1 on each
first frame after a reset or a release and wake_N = 0 on each settled frame.
Flagged frames take no part in the fit and are judged against the line of
the others. err_lsb is the worst frame of all, and FLAG_err_lsb the worst
flagged frame.
"""

import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE_V = 1.0
CODES = 1024
LINE = re.compile(r"^\s*(vin|code|valid|forced|wake)_(\d+)\s*=\s*(\S+)", re.M)
LOSSY = {"wake", "wake_short"}

# Flag of each bench that judges some frames against the line of the others
FLAGS = {"redund": "forced", "wake": "wake", "wake_short": "wake"}

# redund prints forced_N on its forced frames alone, so a missing forced_N
# reads as 0. The wake decks print their flag on every frame, and must.
FLAGGED_EVERY_FRAME = {"wake", "wake_short"}


class BenchError(Exception):
    """The log does not hold a complete, readable set of conversions."""


def read_log(text, flag=None, every_frame=False):
    """{index: (vin, code, valid, flagged)} from the 'name_N = value' lines of a
    bench log. flagged is true where flag_N = 1. Any other flag, a flag that
    is neither 0 nor 1, and with every_frame a frame without flag_N, fail."""
    found = {}
    for kind, index, word in LINE.findall(text):
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{kind}_{index} reads {word!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{kind}_{index} reads {word!r}, not a finite number")
        if kind in ("forced", "wake"):
            if kind != flag:
                raise BenchError(f"{kind}_{index} is not a flag of this bench")
            if value not in (0.0, 1.0):
                raise BenchError(f"{kind}_{index} reads {word!r}, not 0 or 1")
        found.setdefault(int(index), {})[kind] = value
    if not found:
        raise BenchError("the log holds no vin_N, code_N and valid_N lines")

    indices = sorted(found)
    if indices != list(range(len(indices))):
        raise BenchError(f"conversions {indices} are not numbered 0 to {len(indices) - 1}")
    needed = {"vin", "code", "valid"} | ({flag} if every_frame else set())
    for index in indices:
        missing = needed - found[index].keys()
        if missing:
            raise BenchError(f"conversion {index} has no {', '.join(sorted(missing))}")
    return {index: (row["vin"], row["code"], row["valid"], row.get(flag, 0.0) == 1.0)
            for index, row in found.items()}


def without_dvalid(rows):
    """Indices of the conversions of read_log whose code came without dvalid."""
    return [index for index, (_, _, valid, _) in rows.items() if valid <= 0.5]


def fit_line(inputs, codes):
    """Least-squares offset and gain of codes against ideal codes."""
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if count < 3 or spread == 0:
        raise BenchError("a fit needs at least three conversions at different inputs")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    return mean_y - gain * mean_x, gain


def residuals(inputs, codes, fitted=None):
    """(code - best-fit line at each input, offset, gain). With fitted, a list of
    flags, the line is fitted to the flagged conversions only."""
    fitted = fitted or [True] * len(inputs)
    chosen = [(x, y) for x, y, use in zip(inputs, codes, fitted) if use]
    offset, gain = fit_line([x for x, _ in chosen], [y for _, y in chosen])
    return [y - (offset + gain * x) for x, y in zip(inputs, codes)], offset, gain


def code_error(inputs, codes):
    """(largest |residual|, offset, gain) after the best-fit line is removed."""
    left, offset, gain = residuals(inputs, codes)
    return max(abs(r) for r in left), offset, gain


def evaluate(bench, text):
    """The figures of one bench run, as {name: value}."""
    flag = FLAGS.get(bench)
    rows = read_log(text, flag, bench in FLAGGED_EVERY_FRAME)
    if flag and not any(flagged for _, _, _, flagged in rows.values()):
        raise BenchError(f"no conversion has {flag}_N = 1")

    kept = [(vin / FULL_SCALE_V * CODES, code, flagged)
            for vin, code, valid, flagged in rows.values() if valid > 0.5]
    lost = len(rows) - len(kept)
    if lost and bench not in LOSSY:
        raise BenchError(f"conversions {without_dvalid(rows)} came without dvalid")

    left, offset, gain = residuals([x for x, _, _ in kept], [code for _, code, _ in kept],
                                   [not flagged for _, _, flagged in kept])
    figures = {"err_lsb": max(abs(r) for r in left), "offset_lsb": offset, "gain": gain,
               "lost_codes": lost}

    if flag:
        judged = [abs(r) for r, (_, _, flagged) in zip(left, kept) if flagged]
        if not judged:
            raise BenchError(f"every conversion with {flag}_N = 1 came without dvalid")
        figures[f"{flag}_err_lsb"] = max(judged)
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m colsar.linearity BENCH [LOG]", file=sys.stderr)
        return 2
    if len(argv) == 3:
        log = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("error: give LOG, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = evaluate(argv[1], log.read_text(errors="replace"))
    except (OSError, BenchError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
