# -----------------------------------------------------------------------------
# plots.py  --  datasheet figures from bench logs and waveforms
# -----------------------------------------------------------------------------
"""Writes the datasheet's PNG figures. The PNG files in doc/plots are made by
this script and committed with it.

    python3 doc/plots/plots.py linearity build/signoff/colsar
    python3 doc/plots/plots.py frame build/plots/frame_tt.raw
    python3 doc/plots/plots.py model build/signoff/colsar
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from colsar.linearity import CODES, FULL_SCALE_V, read_log, residuals  # noqa: E402

HERE = Path(__file__).parent
TCLK = 62.5e-9
T0 = 36.5 * TCLK


def read_raw(path):
    """{name: array} of a binary ngspice raw file with one real plot."""
    data = Path(path).read_bytes()
    split = data.index(b"Binary:\n")
    lines = data[:split].decode().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + n].split()[1].lower() for n in range(count)]
    values = np.frombuffer(data[split + 8:], dtype=np.float64, count=count * points).reshape(points, count)
    return {name: values[:, n] for n, name in enumerate(names)}


def linearity(folder):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    for corner, marker in (("tt", "o"), ("ss_cold", "s"), ("ff_hot", "^")):
        log = Path(folder) / "spec" / "conv8" / corner / "run.log"
        rows = read_log(log.read_text(errors="replace"))
        inputs = [vin / FULL_SCALE_V * CODES for vin, _, _, _ in rows.values()]
        left, _, _ = residuals(inputs, [code for _, code, _, _ in rows.values()])
        worst = max(abs(r) for r in left)
        axis.plot(inputs, left, marker=marker, label=f"{corner} (worst {worst:.2f} LSB)")
    axis.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1.5, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input (LSB of 0.977 mV)")
    axis.set_ylabel("code error after fit (LSB)")
    axis.set_title("conv8, every block extracted, 500 kS/s", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "conv8_error.png")


def frame(raw):
    wave = read_raw(raw)
    time = (wave["time"] - T0) / TCLK
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), dpi=110, sharex=True)
    axes[0].plot(time, wave["v(xadc.top)"], label="CDAC1 top")
    axes[0].plot(time, wave["v(xadc.ref)"], label="C_h (ref)")
    axes[0].plot(time, wave["v(vin)"], label="vin pin")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(-0.05, 1.3)
    axes[1].plot(time, wave["v(xadc.amp)"], label="amplifier out")
    axes[1].plot(time, wave["v(xadc.top2)"], label="CDAC2 top")
    axes[1].set_ylabel("V")
    axes[1].set_ylim(0.3, 1.1)
    axes[2].plot(time, wave["v(smp1)"] / 1.8 + 3.3, label="smp1")
    axes[2].plot(time, wave["v(tsw1)"] / 1.8 + 2.2, label="tsw1")
    axes[2].plot(time, wave["v(rst_amp)"] / 1.8 + 1.1, label="rst_amp")
    axes[2].plot(time, wave["v(tsw2)"] / 1.8, label="tsw2")
    axes[2].set_yticks([])
    axes[2].set_xlabel("clock k from the start of frame 0")
    for axis in axes:
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
        axis.set_xlim(-2, 72)
    axes[0].set_title("two frames at tt, every block extracted (vin 31.2 LSB, then 718.2 LSB)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "frame_tt.png")


def model_records(folder):
    """(corner, SNDR, spectrum, DNL, INL, header) of the corner with the lowest model SNDR."""
    found = []
    for records in sorted(Path(folder).glob("spec/model/*/model_records.txt")):
        lines = records.read_text().splitlines()
        header = lines[0]
        sndr = float(header.split("SNDR ")[1].split(" dB")[0])
        bins = np.array([float(line.split()[2]) for line in lines if line.startswith("bin ")])
        rows = np.array([[float(v) for v in line.split()[1:]] for line in lines if line.startswith("code ")])
        found.append((records.parent.name, sndr, bins, rows, header))
    if not found:
        raise SystemExit(f"error: no model_records.txt under {folder}/spec/model")
    return min(found, key=lambda row: row[1])


def model(folder):
    corner, sndr, bins, rows, header = model_records(folder)
    seed = header.split("worst seed ")[1].split(",")[0]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    frequency = np.arange(bins.size) / (2 * (bins.size - 1)) * 500
    axis.plot(frequency[1:], bins[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz at 500 kS/s)")
    axis.set_ylabel("dB relative to the signal")
    axis.set_ylim(-140, 5)
    axis.set_title(f"model spectrum, {corner}, seed {seed}: SNDR {sndr:.1f} dB (4096 points, -0.5 dBFS)",
                   fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "model_spectrum.png")

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=110, sharex=True)
    axes[0].plot(rows[:, 0], rows[:, 1], linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(rows[:, 0], rows[:, 2], linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"model DNL and INL, {corner}, seed {seed}, 2^20-sample ramp", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "model_dnl_inl.png")


if __name__ == "__main__":
    {"linearity": linearity, "frame": frame, "model": model}[sys.argv[1]](sys.argv[2])
