# -----------------------------------------------------------------------------
# modelbench.py  --  model parameters from block runs, model figures
# -----------------------------------------------------------------------------
"""The model bench. At the corner that signoff sets, it simulates the blocks
that give the model its parameters, the transistor converter on the eight
conv8 inputs, and then the model over 20 fixed mismatch seeds.

    python3 -m colsar.modelbench [--stage1]

It prints sndr_db and dnl_lsb once for each seed, agree_lsb, and the
parameters as figures, and leaves model_records.txt (for the datasheet's
plots) and model_params.json (for make sndr) in $SIGNOFF_DIR. Noise figures are estimates from .noise. With --stage1 it
simulates CDAC1 alone and prints the SNDR of the model with every other
block ideal, a short run that a CDAC1 fault can be aimed at."""

import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from colsar import blocks, linearity, measure, model

SEEDS = range(1, 21)
SPREAD_SEEDS = {"c1off": range(1, 5), "raoffset": range(1, 9)}   # mismatch samples of the spreads
WORKERS = 4                    # block runs at once, one ngspice thread each
Z_95 = 1.6449
POINTS = 4096
CYCLES = 1031                  # prime, so every code is visited
AMPLITUDE_DBFS = -0.5
RAMP_SAMPLES = 2 ** 20
RAMP_OVERRANGE = 16.0            # LSB past each end, beyond the converter's offset (up to 4 LSB at ff_hot), so the end codes are whole
FULL_SCALE = 1.0
RASTEP_VIN = (512 / 1024, 544 / 1024, 576 / 1024)
RASTEP_CODE = 16
UNITS2 = {"f": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "d": 1}


# ---------------------------------------------------------------- block runs

def simulate(env, folder):
    """The figures of every block run, as {deck: {figure: value}}, the conv8 log,
    and the offsets of the mismatch samples, as {deck: [{figure: value}]}."""
    runs = {
        "conv8":   None,
        "rastep":  ["fin_1", "fin_2", "fin_3", "vref_m", "err_mv"],
        "c1off":   ["offset_mv", "offset_low_mv"],
        "s2off":   ["offset_low_mv", "offset_high_mv"],
        "c1caps":  ["weight_4", "weight_3", "weight_2", "weight_1", "weight_0",
                    "weight_a", "weight_b", "ctop_ff"],
        "c2caps":  ["weight_f", "weight_5", "weight_4", "weight_3", "weight_2", "weight_1", "weight_0"],
        "c1noise": ["vn_rms_mv"],
        "ranoise": ["out_rms_mv", "vin_rms_mv"],
    }
    sampled = {"c1off": ["offset_mv", "offset_low_mv"], "raoffset": ["offset_mv"]}
    jobs = [(name, name, wanted, None) for name, wanted in runs.items()]
    jobs += [(deck, f"{deck}_seed{seed}", wanted, seed)
             for deck, wanted in sampled.items() for seed in SPREAD_SEEDS[deck]]

    def one(job):
        deck, name, wanted, seed = job
        started = time.time()
        log = blocks.run_deck(f"bench/{deck}.sp", name, folder, env, seed=seed)
        print(f"block run {name}: {time.time() - started:.0f} s", file=sys.stderr)
        return log if wanted is None else blocks.figures(log, wanted, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    found, samples = {}, {deck: [] for deck in sampled}
    for (deck, _, _, seed), result in zip(jobs, results):
        if seed is None:
            found[deck] = result
        else:
            samples[deck].append(result)
    return found, found.pop("conv8"), samples


# ---------------------------------------------------------------- parameters

def pair_area(netlist, cell, gate):
    """W*L of one side of a comparator's input pair, in um2."""
    area, _ = blocks.input_pair(netlist, cell, gate)
    return area


def spread(groups):
    """Upper 95 % confidence bound on the sigma of mismatch samples, pooled
    about the mean of each group. The chi-square point is the Wilson-Hilferty
    approximation, so that a short seed run never gives a spread narrower than
    the devices have."""
    values = [(value, sum(group) / len(group)) for group in groups for value in group]
    dof = len(values) - len(groups)
    if dof < 3:
        raise blocks.BlockError(f"a spread needs more mismatch samples than {len(values)}")
    sigma = math.sqrt(sum((value - mean) ** 2 for value, mean in values) / dof)
    point = dof * (1 - 2 / (9 * dof) - Z_95 * math.sqrt(2 / (9 * dof))) ** 3
    return sigma * math.sqrt(dof / point)


def unit_sigma(sizes, pdk_root):
    """Relative sigma of one MIM unit from the kit's area coefficient."""
    shapes = set(sizes)
    if len(shapes) != 1:
        raise blocks.BlockError(f"MIM units of unequal size {sorted(shapes)} in one array")
    width, length = shapes.pop()
    return blocks.kit_parameter("sw_mm_cmim", pdk_root) / math.sqrt(width * length)


def stage1(caps, netlist, pdk_root):
    """(weights, top-plate capacitance, units, unit sigma) of CDAC1 from c1caps and the netlist."""
    weight1 = {g: caps[f"weight_{g}"] for g in model.GROUPS1}
    c_top = caps["ctop_ff"] * 1e-15
    mim1 = blocks.mim_groups(netlist, "cdac1")
    units1 = {str(bit): (len(mim1[("top", f"b{bit}")]), 1) for bit in range(model.BITS1)}
    for half in ("a", "b"):
        if len(mim1[("top", f"m{half}")]) != 1 or len(mim1[(f"m{half}", f"b{half}")]) != 1:
            raise blocks.BlockError(f"half-unit {half} is not two units in series")
        units1[half] = (1, 2)
    sizes1 = [size for (top, _), group in mim1.items() if top in ("top", "ma", "mb") for size in group]
    return weight1, c_top, units1, unit_sigma(sizes1, pdk_root)


def stage1_alone(caps, netlist, temp_c, pdk_root):
    """Parameters with CDAC1 as simulated and every other block ideal: unit
    gain error, no offset and no noise but CDAC1's own kT/C."""
    weight1, c_top, units1, sigma_unit1 = stage1(caps, netlist, pdk_root)
    sampled = sum(weight1.values())
    return model.Parameters(
        vref=1.0, temp_c=temp_c,
        weight1=weight1, c_top=c_top, units1=units1, sigma_unit1=sigma_unit1,
        offset1=0.0, sigma_offset1=0.0, noise1=0.0,
        gain_low=8 / sampled, gain_high=8 / sampled, residue_mid=0.0, out_mid=0.75,
        units_f=4, sigma_unit_f=0.0, sigma_offset_amp=0.0, noise_amp=0.0,
        weight2={g: n / 128 for g, n in UNITS2.items()}, units2=UNITS2,
        sigma_unit2=0.0, offset2=0.0, offset2_slope=0.0, sigma_offset2=0.0, noise2=0.0)


def parameters(found, samples, netlist, temp_c, pdk_root):
    """Model parameters from the block runs, the mismatch samples and the netlist."""
    weight1, c_top, units1, sigma_unit1 = stage1(found["c1caps"], netlist, pdk_root)

    mim2 = blocks.mim_groups(netlist, "cdac2")
    units2 = {bottom[1:]: len(group) for (top, bottom), group in mim2.items() if top == "top"}
    if set(units2) != set(UNITS2):
        raise blocks.BlockError(f"cdac2 groups {sorted(units2)} are not f, 5..0 and d")
    sizes2 = [size for (top, _), group in mim2.items() if top == "top" for size in group]

    # CDAC2 shares from c2caps; the dummy, which only ever goes to vss, is
    # taken as one unit like bit 0
    weight2 = {g: found["c2caps"][f"weight_{g}"] for g in UNITS2 if g != "d"}
    weight2["d"] = weight2["0"] * units2["d"] / units2["0"]

    mim_amp = blocks.mim_groups(netlist, "resamp")
    feedback = mim_amp.get(("sum", "out"), []) + mim_amp.get(("out", "sum"), [])
    if not feedback:
        raise blocks.BlockError("resamp holds no MIM units between sum and out (C_f)")

    # residue gains below and above the zero-residue frame of rastep, whose
    # three frames hold the same stage-1 code
    step = found["rastep"]
    vref = step["vref_m"]
    sampled = sum(weight1.values())
    residues = [sampled * x - model.top_level(weight1, vref, RASTEP_CODE, 1, 1) for x in RASTEP_VIN]
    outputs = [step["fin_1"], step["fin_2"], step["fin_3"]]
    gain_low = (outputs[1] - outputs[0]) / (residues[1] - residues[0])
    gain_high = (outputs[2] - outputs[1]) / (residues[2] - residues[1])

    # offset spreads from every device of the blocks, through the mismatch
    # samples; comparator 2 shares comparator 1's core at its own pair area
    sigma1 = spread([[run[name] * 1e-3 for run in samples["c1off"]]
                     for name in ("offset_mv", "offset_low_mv")])
    sigma_amp = spread([[run["offset_mv"] * 1e-3 for run in samples["raoffset"]]])
    area1 = pair_area(netlist, "comp1", "inp")
    area2 = pair_area(netlist, "comp2", "inp")
    sigma2 = sigma1 * math.sqrt(area1 / area2)
    noise1 = found["c1noise"]["vn_rms_mv"] * 1e-3
    offset1 = (found["c1off"]["offset_mv"] + found["c1off"]["offset_low_mv"]) / 2 * 1e-3

    return model.Parameters(
        vref=vref, temp_c=temp_c,
        weight1=weight1, c_top=c_top, units1=units1, sigma_unit1=sigma_unit1,
        offset1=offset1, sigma_offset1=sigma1, noise1=noise1,
        gain_low=gain_low, gain_high=gain_high, residue_mid=residues[1], out_mid=outputs[1],
        units_f=len(feedback),
        sigma_unit_f=unit_sigma(feedback, pdk_root), sigma_offset_amp=sigma_amp,
        noise_amp=found["ranoise"]["out_rms_mv"] * 1e-3,
        weight2=weight2, units2=units2, sigma_unit2=unit_sigma(sizes2, pdk_root),
        offset2=found["s2off"]["offset_low_mv"] * 1e-3,
        offset2_slope=(found["s2off"]["offset_high_mv"] - found["s2off"]["offset_low_mv"]) * 1e-3 / 62,
        sigma_offset2=sigma2,
        # comparator 2 shares comparator 1's core at half the pair area
        noise2=noise1 * math.sqrt(area1 / area2))


# ---------------------------------------------------------------- figures

def seed_figures(params, seed):
    """(SNDR, largest |DNL|, sine codes, DNL, INL) of one mismatch seed."""
    rng = np.random.default_rng(seed)
    inst = model.draw(params, rng)
    sine = measure.sine_input(POINTS, CYCLES, AMPLITUDE_DBFS, FULL_SCALE)
    codes = model.convert(sine, params, inst, rng)
    ramp = measure.ramp_input(RAMP_SAMPLES, FULL_SCALE, model.CODES, RAMP_OVERRANGE)
    dnl, inl = measure.dnl_inl(model.convert(ramp, params, inst, rng), model.CODES)
    return measure.sndr_db(codes, CYCLES), float(np.max(np.abs(dnl))), codes, dnl, inl


def agreement(params, conv8_log):
    """(largest code difference, inputs, model codes, transistor codes) on conv8's inputs."""
    rows = linearity.read_log(conv8_log)
    lost = linearity.without_dvalid(rows)
    if lost:
        raise linearity.BenchError(f"transistor conversions {lost} came without dvalid")
    inputs = [rows[i][0] for i in sorted(rows)]
    transistor = [rows[i][1] for i in sorted(rows)]
    modelled = model.convert(inputs, params, model.nominal(params))
    worst, _ = measure.worst_difference(modelled, transistor)
    return worst, inputs, modelled, transistor


def write_records(path, best_seed, worst):
    """Spectrum and linearity records of the worst seed, for the datasheet plots."""
    seed, sndr, codes, dnl, inl = worst
    power = measure.spectrum(codes)
    lines = [f"# model records, worst seed {seed}, SNDR {sndr:.2f} dB; best seed {best_seed}",
             "# bin power_dbfs"]
    reference = power[CYCLES]
    lines += [f"bin {k} {10 * np.log10(max(p, 1e-30) / reference):.3f}" for k, p in enumerate(power)]
    lines += ["# code dnl_lsb inl_lsb"]
    lines += [f"code {k + 1} {d:.4f} {i:.4f}" for k, (d, i) in enumerate(zip(dnl, inl))]
    Path(path).write_text("\n".join(lines) + "\n")


def main_stage1(env, folder):
    """SNDR of the model with CDAC1 as simulated and the other blocks ideal."""
    try:
        caps = blocks.figures(blocks.run_deck("bench/c1caps.sp", "c1caps", folder, env),
                              ["weight_4", "weight_3", "weight_2", "weight_1", "weight_0",
                               "weight_a", "weight_b", "ctop_ff"], "c1caps")
        params = stage1_alone(caps, env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]), env["PDK_ROOT"])
        sine = measure.sine_input(POINTS, CYCLES, AMPLITUDE_DBFS, FULL_SCALE)
        results = []
        for seed in SEEDS:
            rng = np.random.default_rng(seed)
            codes = model.convert(sine, params, model.draw(params, rng), rng)
            results.append(measure.sndr_db(codes, CYCLES))
    except (blocks.BlockError, measure.MeasureError, KeyError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print(f"weight_msb = {params.weight1['4']:.6g}")
    for sndr in results:
        print(f"sndr_db = {sndr:.6g}")
    return 0


def main(argv):
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: model: {', '.join(missing)} not set; run under signoff", file=sys.stderr)
        return 2
    if argv[1:] not in ([], ["--stage1"]):
        print("usage: python3 -m colsar.modelbench [--stage1]", file=sys.stderr)
        return 2
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    folder = Path(env["SIGNOFF_DIR"]) / "blocks"
    if argv[1:] == ["--stage1"]:
        return main_stage1(env, folder)
    try:
        found, conv8, samples = simulate(env, folder)
        params = parameters(found, samples, env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]),
                            env["PDK_ROOT"])
        results = [(seed, *seed_figures(params, seed)) for seed in SEEDS]
        agree, inputs, modelled, transistor = agreement(params, conv8)
    except (blocks.BlockError, linearity.BenchError, measure.MeasureError, KeyError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # parameters, as the block runs gave them
    print(f"weight_msb = {params.weight1['4']:.6g}")
    print(f"top_sampled_share = {sum(params.weight1.values()):.6g}")
    print(f"c_top_ff = {params.c_top * 1e15:.6g}")
    for group in ("f", "5", "4", "3", "2", "1", "0"):
        print(f"weight2_{group} = {params.weight2[group]:.6g}")
    print(f"residue_gain_low = {params.gain_low * sum(params.weight1.values()):.6g}")
    print(f"residue_gain_high = {params.gain_high * sum(params.weight1.values()):.6g}")
    print(f"out_zero_mv = {(params.out_mid - 0.75 * params.vref) * 1e3:.6g}")
    print(f"comp1_offset_mv = {params.offset1 * 1e3:.6g}")
    print(f"stage2_offset_low_mv = {params.offset2 * 1e3:.6g}")
    print(f"stage2_offset_high_mv = {(params.offset2 + 62 * params.offset2_slope) * 1e3:.6g}")
    print(f"comp1_sigma_mv = {params.sigma_offset1 * 1e3:.6g}")
    print(f"comp2_sigma_mv = {params.sigma_offset2 * 1e3:.6g}")
    print(f"amp_offset_sigma_mv = {params.sigma_offset_amp * 1e3:.6g}")
    print(f"comp1_noise_mv = {params.noise1 * 1e3:.6g}")
    print(f"amp_noise_mv = {params.noise_amp * 1e3:.6g}")
    print(f"comp2_noise_mv = {params.noise2 * 1e3:.6g}")

    # figures
    for seed, sndr, dnl, *_ in results:
        print(f"seed {seed}: SNDR {sndr:.3f} dB, largest |DNL| {dnl:.3f} LSB")
    for _, sndr, *_ in results:
        print(f"sndr_db = {sndr:.6g}")
    for _, _, dnl, *_ in results:
        print(f"dnl_lsb = {dnl:.6g}")
    for x, m, t in zip(inputs, modelled, transistor):
        print(f"input {x:.4f} V: model {int(m)}, transistors {int(t)}")
    print(f"agree_lsb = {agree:.6g}")

    Path(env["SIGNOFF_DIR"], "model_params.json").write_text(json.dumps(asdict(params), indent=1) + "\n")
    by_sndr = sorted(results, key=lambda row: row[1])
    write_records(Path(env["SIGNOFF_DIR"]) / "model_records.txt",
                  by_sndr[-1][0], (by_sndr[0][0], by_sndr[0][1], *by_sndr[0][3:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
