# -----------------------------------------------------------------------------
# model.py  --  behavioural model of the two-stage converter
# -----------------------------------------------------------------------------
"""Sample-by-sample model of colsar. The equations follow the converter as
built (stage 1 against C_h, residue on C_f, stage 2 against its own window) and
cite the reference analysis (Zeevi et al., "A 12-Bit High-Speed Column-Parallel
Two-Stage Pipelined SAR Analog-to-Digital Converter for CMOS Image Sensors")
by section and equation where a term comes from there. Voltages are in
volts, capacitances in farads, and codes are integers."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
GROUPS1 = ("4", "3", "2", "1", "0", "a", "b")
BITS1 = 5
BITS2 = 6
CODES = 1024


# ---------------------------------------------------------------- parameters

@dataclass
class Parameters:
    """Everything the model needs at one corner, nominal (no mismatch)."""

    vref: float                       # reference at the arrays
    temp_c: float                     # corner temperature

    # stage 1: share of each group in the top-plate capacitance
    weight1: dict                     # group -> C_group / C_top
    c_top: float                      # whole top-plate capacitance
    units1: dict                      # group -> (parallel units, series units)
    sigma_unit1: float                # relative sigma of one CDAC1 unit

    # comparator 1, at the top plates
    offset1: float                    # systematic, from the decision run
    sigma_offset1: float              # random, from the kit's pair coefficient
    noise1: float                     # rms, estimate from .noise

    # residue amplifier, through the three points of the step run: two gains
    # meet at the middle point, so the two ends of the output range may differ
    gain_low: float                   # output volts per top-plate volt below the middle
    gain_high: float                  # and above it
    residue_mid: float                # residue of the middle point, top-plate volts
    out_mid: float                    # output there
    units_f: int                      # C_f units
    sigma_unit_f: float
    sigma_offset_amp: float           # random OTA offset, at the output
    noise_amp: float                  # rms at the output, estimate from .noise

    # stage 2: share of each group in the top-plate capacitance, as switched
    weight2: dict                     # group -> C_group / C_top2 ("f" fixed, "5".."0", "d" dummy)
    units2: dict                      # group -> units
    sigma_unit2: float
    offset2: float                    # trip point minus ideal level at trial 000001, at the output
    offset2_slope: float              # change of that offset per trial code, through trial 111111
    sigma_offset2: float
    noise2: float


@dataclass
class Instance:
    """One mismatch draw of the converter."""

    weight1: dict
    c_top: float
    gain_low: float
    gain_high: float
    out_mid: float
    level2: np.ndarray                # window level of each stage-2 code, volts
    offset1: float
    offset2: float


# ---------------------------------------------------------------- mismatch

def draw(params, rng=None):
    """An instance with unit, pair and OTA mismatch from rng (None: nominal)."""
    if rng is None:
        unit = lambda count, sigma: np.ones(count)
        normal = lambda sigma: 0.0
    else:
        unit = lambda count, sigma: 1.0 + sigma * rng.standard_normal(count)
        normal = lambda sigma: sigma * rng.standard_normal()

    # CDAC1 groups from independent units, the mismatch that Zeevi et al.
    # bound in section III.A, eq. 2; half-units are two units in series
    scale = {}
    for group in GROUPS1:
        parallel, series = params.units1[group]
        if series == 1:
            scale[group] = unit(parallel, params.sigma_unit1).mean()
        else:
            pair = unit(series, params.sigma_unit1)
            scale[group] = series / np.sum(1.0 / pair)
    nominal = {g: params.weight1[g] * params.c_top for g in GROUPS1}
    c_top = params.c_top + sum(nominal[g] * (scale[g] - 1.0) for g in GROUPS1)
    weight1 = {g: nominal[g] * scale[g] / c_top for g in GROUPS1}

    # C_f sets the residue gain C_top/C_f together with the loop gain
    c_f = unit(params.units_f, params.sigma_unit_f).mean()
    scale_gain = (c_top / params.c_top) / c_f

    # CDAC2 window levels: the fixed group and the set bits at vref, over every
    # group that sampled the output; the top plate's parasitics cancel
    share2 = {g: params.weight2[g] * unit(n, params.sigma_unit2).mean() for g, n in params.units2.items()}
    total2 = sum(share2.values())
    codes = np.arange(2 ** BITS2)
    level2 = share2["f"] * np.ones(codes.size)
    for bit in range(BITS2):
        level2 = level2 + share2[str(bit)] * ((codes >> bit) & 1)
    level2 = params.vref * level2 / total2

    return Instance(weight1=weight1, c_top=c_top,
                    gain_low=params.gain_low * scale_gain, gain_high=params.gain_high * scale_gain,
                    out_mid=params.out_mid + normal(params.sigma_offset_amp),
                    level2=level2,
                    offset1=params.offset1 + normal(params.sigma_offset1),
                    offset2=params.offset2 + normal(params.sigma_offset2))


# ---------------------------------------------------------------- conversion

def top_level(weight1, vref, code, half_a, half_b):
    """Bottom-plate share of the top plates for a stage-1 code and half-units."""
    level = np.zeros(np.shape(code))
    for bit in range(BITS1):
        level = level + weight1[str(bit)] * ((code >> bit) & 1)
    return vref * (level + weight1["a"] * half_a + weight1["b"] * half_b)


def convert(x, params, inst, rng=None):
    """Output codes for input voltages x. With rng, the noise sources are drawn."""
    x = np.asarray(x, dtype=float)
    noise = (lambda sigma: sigma * rng.standard_normal(x.shape)) if rng is not None \
        else (lambda sigma: 0.0)
    sampled = sum(inst.weight1.values())

    # sampling: kT/C of the whole top-plate capacitance (Zeevi et al., section III.A, eq. 3)
    kt_c = np.sqrt(BOLTZMANN * (params.temp_c + 273.15) / inst.c_top)
    x_s = x + noise(kt_c / sampled)

    # stage 1: trial code t against C_h with half-unit A at vref, two clocks a bit;
    # c1 high (top plates above C_h) clears the trial bit
    code1 = np.zeros(x.shape, dtype=int)
    for bit in reversed(range(BITS1)):
        trial = code1 | (1 << bit)
        above = top_level(inst.weight1, params.vref, trial, 1, 0) - sampled * x_s \
            - inst.offset1 - noise(params.noise1) > 0
        code1 = np.where(above, code1, trial)

    # residue: top plates on the summing node, both half-units at vref; each gain
    # holds C_top/C_f, the loop's finite gain and the settling within the
    # amplification time (Zeevi et al., section III.B, eqs. 5 to 8)
    residue = sampled * x_s - top_level(inst.weight1, params.vref, code1, 1, 1) - params.residue_mid
    gain = np.where(residue < 0, inst.gain_low, inst.gain_high)
    out = inst.out_mid + gain * residue + noise(params.noise_amp)

    # stage 2: window level of trial c against the sampled output; c2 high clears
    # the bit. Comparator 2's kickback leaves a trip offset that moves with the
    # number of units on the PMOS reference switches, so it is taken as a line
    # through the two ends of the trial codes.
    code2 = np.zeros(x.shape, dtype=int)
    for bit in reversed(range(BITS2)):
        trial = code2 | (1 << bit)
        offset = inst.offset2 + params.offset2_slope * (trial - 1)
        above = inst.level2[trial] + offset - out - noise(params.noise2) > 0
        code2 = np.where(above, code2, trial)

    # correction with one redundant bit, saturated
    return np.clip(32 * code1 + code2, 0, CODES - 1)


def nominal(params):
    """The instance without mismatch."""
    return draw(params, None)


def load(path):
    """Parameters from the JSON file that the model bench leaves."""
    fields = json.loads(Path(path).read_text())
    fields["units1"] = {group: tuple(pair) for group, pair in fields["units1"].items()}
    return Parameters(**fields)
