# ============================================================================
# bench.py  -  block decks at one corner, then the lane model
# ============================================================================
"""The model command bench: python3 -m herpipe.model.bench.

signoff starts it in the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR set for one corner.
"""

import math
import os
import re
import subprocess

import numpy as np

from herpipe.compensation import read_figures
from herpipe.model.blocks import (capacitor_ratio, comparator_sigma, held_values,
                                  kit_parameter, ratio_sigma)
from herpipe.model.lane import Lane, from_params
from herpipe.model.params import read_params, write_params
from herpipe.model.record import ENOB_TARGET, enob_yield, sine_figures, yield_lower_bound

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

DECKS = ("model_stage", "model_loop", "model_comparator")

# stage parents that the benches include; the leaf cells come from signoff
PARENTS = ("spice/stage1.sp", "spice/stage.sp")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the kit's mismatch definitions: threshold spread of sg13_lv_nmos, and
# cap_cmim's relative spread over the square root of its area in um2
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIT_CAP_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
CMIM_SPREAD = re.compile(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)")



# ============================================================================
# decks
# ============================================================================

def inline(path, seen=()):
    """Deck lines with the bench includes expanded and blocks.inc left out."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include":
                name = fields[1].strip("\"'")
                if name == "benches/blocks.inc":
                    continue
                if name.startswith("benches/"):
                    lines += inline(name, seen + (path,))
                    continue
            lines.append(line.rstrip("\n"))
    return lines


def compose(name, header, netlist):
    """One runnable deck: title, corner header, cells, parents, bench body."""
    body = inline(f"benches/{name}.sp")
    title, body = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, parent)}" for parent in PARENTS]
    if any("sg13g2_inv_1" in line for line in body):
        lines.append(f".include {os.path.join(os.environ['PDK_ROOT'], STDCELLS)}")
    return "\n".join(lines + body) + "\n"


def figures(text, deck):
    """Every 'name = number' line that a deck printed; none is a failure."""
    found = read_figures(text)
    if not found:
        raise ValueError(f"{deck} printed no figure")
    return found


def run_deck(name, header, netlist, folder):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(compose(name, header, netlist))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr,
                                           re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
    return figures(result.stdout, name)


# ============================================================================
# parameters
# ============================================================================

BOLTZMANN = 1.380649e-23

# model_stage.sp drives each input 0.2 V times its level from 0.6 V, so its
# differential input is 0.4 V times the level
INPUT_SCALE_V = 0.4
DRAWS = 500
SEED = 1


def parameters(header, netlist, folder):
    """The model's parameters at this corner, and the figures behind them."""
    loop = run_deck("model_loop", header, netlist, folder)
    run_deck("model_stage", header, netlist, folder)
    held = held_values(folder)
    comparator = run_deck("model_comparator", header, netlist, folder)
    for name, deck, keys in (("model_loop", loop, ("loop_gain_db", "cunit1_ff", "cunit2_ff",
                                                   "output_noise_uv")),
                             ("model_comparator", comparator, ("offset_mv", "decision_changes"))):
        missing = [key for key in keys if key not in deck]
        if missing:
            raise ValueError(f"{name} did not print {', '.join(missing)}")
    if comparator["decision_changes"] != 1:
        raise ValueError("the comparator's decision did not change exactly once on its ramp")

    kit = os.path.join(os.environ["PDK_ROOT"], KIT_MISMATCH)
    vt_coefficient = kit_parameter(kit, "sg13g2_lv_nmos_delvto_mm")
    with open(os.path.join(os.environ["PDK_ROOT"], KIT_CAP_MISMATCH)) as handle:
        spread = CMIM_SPREAD.search(handle.read())
    if spread is None:
        raise ValueError("the kit's cap_cmim mismatch definition was not found")
    cmim_spread = float(spread.group(1))
    caps1 = capacitor_ratio(netlist, "caps1", loop["cunit1_ff"] * 1e-15)
    caps2 = capacitor_ratio(netlist, "caps2", loop["cunit2_ff"] * 1e-15)

    # What each stage's held residues keep beyond the finite-gain equation,
    # e = compression u^3 + offset with u the equation's output, from its
    # holds at either sign. Stage 1's holds at +0.984 and -0.984 Vref follow
    # samples of the other sign. Its third hold (+0.7 Vref) checks the cubic
    # form, and the gain factor is read between it and +0.984 Vref.
    vref = held["vref_v"]

    def ideal(ratio, value):
        decision = (value > vref / 4) - (value < -vref / 4)
        return (1 + ratio) * value - ratio * decision * vref

    def excess(outputs, settled):
        compression = (outputs[0] - settled[0] - outputs[1] + settled[1]) / (
            settled[0] ** 3 - settled[1] ** 3)
        offset = outputs[0] - settled[0] - compression * settled[0] ** 3
        return compression, offset

    closed = 1 / (1 + 10 ** (-loop["loop_gain_db"] / 20))
    phases = {name: [phase for phase in held["phases"] if phase["stage"] == name]
              for name in ("stage1", "stage2")}
    first = [phase["final"] for phase in phases["stage1"]]
    second = [phase["final"] for phase in phases["stage2"]]
    full, last = held["x"] * INPUT_SCALE_V, held["xlast"] * INPUT_SCALE_V
    inputs = (full, -full, last)
    equation1 = [closed * ideal(caps1[0], value) for value in inputs]
    compression1, offset1 = excess(first[:2], equation1[:2])
    left1 = first[2] - equation1[2] - compression1 * equation1[2] ** 3 - offset1
    gain1 = (first[0] - first[2]) / (ideal(caps1[0], inputs[0]) - ideal(caps1[0], inputs[2]))
    equation2 = [closed * ideal(caps2[0], value) for value in first[:2]]
    compression2, offset2 = excess(second, equation2)

    # stage-1 noise estimate: the amplify phase's output noise over the
    # stage gain, and the kT/C that the sampling capacitors hold
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sampled = caps1[2]["csp"] + caps1[2]["cfp"]
    sampling_farad = sampled * loop["cunit1_ff"] * 1e-15
    amplify_v = loop["output_noise_uv"] * 1e-6 / 2
    noise = math.sqrt(amplify_v ** 2 + 2 * BOLTZMANN * temperature / sampling_farad)

    params = {
        "vref_v": vref,
        "sample_delay_s": held["sample_delay_s"],
        "stage1_ratio": caps1[0],
        "stage1_loop_gain_db": loop["loop_gain_db"],
        "stage1_settling": max(abs(phase["settling"]) for phase in phases["stage1"]),
        "stage1_compression_per_v2": compression1,
        "stage1_offset_v": offset1,
        "later_ratio": caps2[0],
        "later_loop_gain_db": loop["loop_gain_db"],
        "later_settling": max(abs(phase["settling"]) for phase in phases["stage2"]),
        "later_compression_per_v2": compression2,
        "later_offset_v": offset2,
        "comparator_offset_v": comparator["offset_mv"] * 1e-3,
        "comparator_sigma_v": comparator_sigma(netlist, vt_coefficient),
        "stage1_ratio_sigma": ratio_sigma(caps1[1], caps1[2], cmim_spread),
        "later_ratio_sigma": ratio_sigma(caps2[1], caps2[2], cmim_spread),
        "noise_v": noise,
    }
    checks = {
        "stage1_gain_factor": gain1,
        "stage1_loop_factor": closed,
        "stage1_left_at_last_mv": 1e3 * left1,
        "amplify_noise_uv": amplify_v * 1e6,
        "sampled_noise_uv": 1e6 * math.sqrt(2 * BOLTZMANN * temperature / sampling_farad),
    }
    return params, checks


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]

    params, checks = parameters(header, netlist, folder)
    path = os.path.join(folder, "params.json")
    write_params(path, params)
    params = read_params(path)
    for key, value in params.items():
        print(f"{key} = {value:.6g}")
    for key, value in checks.items():
        print(f"{key} = {value:.6g}")

    print("herpipe lane model: the figures below come from the model")
    nominal = sine_figures(from_params(params), params["sample_delay_s"], params["vref_v"])
    print(f"sndr_db = {nominal['sndr_db']:.3f}")
    print(f"sfdr_db = {nominal['sfdr_db']:.3f}")
    print(f"enob_bits = {nominal['enob']:.3f}")
    ideal = sine_figures(Lane(), params["sample_delay_s"], params["vref_v"])
    print(f"ideal_sndr_db = {ideal['sndr_db']:.3f}")

    generator = np.random.default_rng(SEED)
    lanes = [from_params(params, generator) for _ in range(DRAWS)]
    share, enobs = enob_yield(lanes, params["sample_delay_s"], params["vref_v"], generator)
    print(f"enob_yield_pct = {share:.1f}")
    passed = int(np.count_nonzero(enobs >= ENOB_TARGET))
    print(f"enob_yield_low_pct = {yield_lower_bound(passed, enobs.size):.2f}")
    print(f"enob_least_bits = {enobs.min():.3f}")
    print(f"noise_estimate_uv = {1e6 * params['noise_v']:.1f}")


if __name__ == "__main__":
    main()
