# -----------------------------------------------------------------------------
# measure.py  --  SNDR, DNL and code agreement of a converter record
# -----------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked for."""


# ---------------------------------------------------------------- coherent sine

def sine_input(points, cycles, amplitude_dbfs, full_scale, phase=0.3):
    """A coherently sampled sine centred in the input range."""
    if np.gcd(points, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {points} points is not coherent")
    amplitude = 0.5 * full_scale * 10 ** (amplitude_dbfs / 20)
    n = np.arange(points)
    return 0.5 * full_scale + amplitude * np.sin(2 * np.pi * cycles * n / points + phase)


def spectrum(codes):
    """Power in each bin 0..N/2 of a record, rectangular window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise MeasureError("a spectrum needs a one-dimensional record of 16 points or more")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, cycles):
    """Signal over noise and distortion of a coherent record, DC excluded."""
    power = spectrum(codes)
    if not 0 < cycles < power.size - 1:
        raise MeasureError(f"signal bin {cycles} lies outside the spectrum")
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record has no signal or no noise to compare")
    return 10 * np.log10(signal / rest)


# ---------------------------------------------------------------- code density

def ramp_input(samples, full_scale, codes, overrange=2.0):
    """A uniform ramp that passes each end of the range by overrange LSB."""
    lsb = full_scale / codes
    return np.linspace(-overrange * lsb, full_scale + overrange * lsb, samples)


def dnl_inl(codes, levels):
    """(DNL, INL) of codes 1..levels-2 from a uniform ramp's code density."""
    codes = np.asarray(codes)
    if codes.size < 2 ** 18:
        raise MeasureError(f"a code-density test needs 2^18 samples, not {codes.size}")
    if codes.min() < 0 or codes.max() >= levels:
        raise MeasureError(f"codes outside 0..{levels - 1}")
    counts = np.bincount(codes, minlength=levels)
    inner = counts[1:-1].astype(float)
    dnl = inner / inner.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


# ---------------------------------------------------------------- agreement

def worst_difference(first, second):
    """(largest |first - second|, its index) of two equal-length code lists."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise MeasureError(f"code lists of {first.size} and {second.size} cannot be compared")
    difference = np.abs(first - second)
    index = int(np.argmax(difference))
    return float(difference[index]), index
