# -----------------------------------------------------------------------------
# sndr.py  --  SNDR of the transistor converter beside the model's
# -----------------------------------------------------------------------------
"""Collects the sndr8 runs of a coherent sine record and the model bench's
parameters at the same corners, and prints SNDR and ENOB of both.

    python3 -m colsar.sndr SNDR_FOLDER MODEL_FOLDER CORNER [CORNER ...]

SNDR_FOLDER is the output of `signoff sim ... sndr8 --at run=0,...,15` and
MODEL_FOLDER that of `signoff sim ... model` at the same corners. The
transistor record is noiseless, because devices are silent in a transient,
so the model converts the same inputs without noise, on its nominal
instance."""

import re
import sys
from pathlib import Path

import numpy as np

from colsar import measure, model

POINTS = 128
CYCLES = 37
AMPLITUDE_DBFS = -0.5
RUNS = 16
PER_RUN = 8
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.I | re.M)


class RecordError(Exception):
    """A run is missing, failed or disagrees with the record it belongs to."""


def read_run(log_path, run, inputs):
    """The eight codes of one run, checked against dvalid and the record's inputs."""
    if not log_path.exists():
        raise RecordError(f"{log_path} is missing")
    found = {key.lower(): value for key, value in FIGURE.findall(log_path.read_text())}
    codes = []
    for k in range(1, PER_RUN + 1):
        n = PER_RUN * run + k - 1
        try:
            vin, code, valid = (float(found[f"{name}_{k}"]) for name in ("vin", "code", "valid"))
        except (KeyError, ValueError):
            raise RecordError(f"{log_path}: conversion {k} has no vin, code and valid figures") from None
        if valid < 0.5:
            raise RecordError(f"{log_path}: conversion {k} came without dvalid")
        if abs(vin - inputs[n]) > 1e-6:
            raise RecordError(f"{log_path}: sample {n} was {vin:.6f} V, the record has {inputs[n]:.6f} V")
        if abs(code - round(code)) > 0.01:
            raise RecordError(f"{log_path}: conversion {k} reads {code}, not a code")
        codes.append(int(round(code)))
    return codes


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def main(argv):
    if len(argv) < 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    sndr_folder, model_folder, corners = Path(argv[1]), Path(argv[2]), argv[3:]
    inputs = measure.sine_input(POINTS, CYCLES, AMPLITUDE_DBFS, 1.0)
    rows = []
    try:
        for corner in corners:
            codes = []
            for run in range(RUNS):
                log = sndr_folder / "spec" / "sndr8" / f"{corner}_run_{run}.0" / "run.log"
                codes += read_run(log, run, inputs)
            params_path = model_folder / "spec" / "model" / corner / "model_params.json"
            if not params_path.exists():
                raise RecordError(f"{params_path} is missing")
            params = model.load(params_path)
            modelled = model.convert(inputs, params, model.nominal(params))
            transistor_db = measure.sndr_db(np.array(codes), CYCLES)
            model_db = measure.sndr_db(modelled, CYCLES)
            worst = int(np.max(np.abs(np.array(codes) - modelled)))
            rows.append((corner, transistor_db, model_db, worst))
    except (RecordError, measure.MeasureError) as error:
        print(f"error: sndr: {error}", file=sys.stderr)
        return 1

    print(f"{POINTS} points, {CYCLES} cycles, {AMPLITUDE_DBFS} dBFS, noise excluded")
    print("corner    transistors           model                 largest code difference")
    for corner, transistor_db, model_db, worst in rows:
        print(f"{corner:9} {transistor_db:6.2f} dB {enob(transistor_db):5.2f} b   "
              f"{model_db:6.2f} dB {enob(model_db):5.2f} b   {worst} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
