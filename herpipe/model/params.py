# ============================================================================
# params.py  -  the model's parameter file at one corner
# ============================================================================

import json
import math

# every parameter, with its unit; stages 2 to 4 share the "later" values
PARAMETERS = {
    "vref_v":              "differential reference at the DAC, V",
    "sample_delay_s":      "stage-1 sampling edge (p1e falling) after clk falls, s",
    "stage1_ratio":        "Cs/Cf of caps1, extracted",
    "stage1_loop_gain_db": "stage-1 MDAC loop gain at DC, dB",
    "stage1_settling":     "share of the stage-1 step missing at the read instant",
    "stage1_compression_per_v2": "stage-1 output's cubic term, 1/V2",
    "stage1_offset_v":     "stage-1 output offset, V",
    "later_ratio":         "Cs/Cf of caps2",
    "later_loop_gain_db":  "loop gain of stages 2 to 4, dB",
    "later_settling":      "share of the stage-2 step missing at the read instant",
    "later_compression_per_v2": "stage-2 output's cubic term, 1/V2",
    "later_offset_v":      "stage-2 output offset, V",
    "comparator_offset_v": "comparator offset at the corner, V",
    "comparator_sigma_v":  "comparator offset spread from the kit's mismatch, V",
    "stage1_ratio_sigma":  "spread of caps1's Cs/Cf from the kit's mismatch",
    "later_ratio_sigma":   "spread of caps2's Cs/Cf from the kit's mismatch",
    "noise_v":             "stage-1 input-referred noise (estimate), V rms",
}


def write_params(path, values):
    check(values, path)
    with open(path, "w") as handle:
        json.dump({key: values[key] for key in PARAMETERS}, handle, indent=1)
        handle.write("\n")


def read_params(path):
    """Parameters from a file, each one present, a number and finite."""
    with open(path) as handle:
        try:
            values = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a parameter file ({error})") from None
    check(values, path)
    return values


def check(values, path):
    if not isinstance(values, dict):
        raise ValueError(f"{path}: not a table of parameters")
    missing = [key for key in PARAMETERS if key not in values]
    unknown = [key for key in values if key not in PARAMETERS]
    if missing or unknown:
        raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
    for key in PARAMETERS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is not a finite number")
