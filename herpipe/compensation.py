# ============================================================================
# compensation.py  -  CkI of the current-buffer compensation
# ============================================================================
"""The CkI expression, and the margin of its small-signal model, from the
figures of compensation.sp."""

import math
import os
import re
import sys

import numpy as np

# phase margin that the expression is asked for, in degrees
MARGIN_DEG = 60.0

STAGES = ("xs1", "xs2")
FIGURES = ("gm12_us", "gm5_us", "gm9_us", "c1_ff", "cp_ff", "ck_ff", "beta", "ap_pole_mhz")

# output resistances of the model's two gain nodes; the margin hardly
# depends on them once the DC gain is high (here about 70 dB)
R1_OHM = 5e6
RO_OHM = 2e5


def cki(gm12, gm5, cp, c1, margin_deg=MARGIN_DEG):
    """Compensation capacitance of the current buffer at gm9 = 2 gm1,2.

    The design procedure's expression, read with the product Cp C1 under the
    root (as typed it has their ratio, which gives no farads):
        CkI = sqrt(gm1,2/gm5 ((2 tan FM - 1)/(2 + tan FM) + 1/2) Cp C1)
    """
    for name, value in (("gm12", gm12), ("gm5", gm5), ("cp", cp), ("c1", c1)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    tangent = math.tan(math.radians(margin_deg))
    shape = (2 * tangent - 1) / (2 + tangent) + 0.5
    return math.sqrt(gm12 / gm5 * shape * cp * c1)


def loop_gain(freq, gm12, gm5, gm9, c1, cl, ck, cap=0.0, beta=1.0):
    """Loop gain of the expression's small-signal model at each frequency.

    Three nodes: the buffer input ap (capacitance cap to ground), where the
    input pair's current gm1,2 vin enters; the first-stage output bp (C1,
    R1), fed by the common-gate buffer gm9 from ap; and the output (cl to
    ground, Ro), driven by gm5 from bp. Ck runs from the output to ap, so cl
    is the output's load besides Ck (the bench's Cp less Ck). beta closes the
    loop from the output to the input (1 in the design procedure's unity
    feedback). Returned with its DC sign removed, so a stable loop starts
    at a phase of 0.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    nodal = np.zeros((s.size, 3, 3), dtype=complex)
    nodal[:, 0, 0] = s * (cap + ck) + gm9
    nodal[:, 0, 2] = -s * ck
    nodal[:, 1, 0] = -gm9
    nodal[:, 1, 1] = s * c1 + 1 / R1_OHM
    nodal[:, 2, 0] = -s * ck
    nodal[:, 2, 1] = gm5
    nodal[:, 2, 2] = s * (cl + ck) + 1 / RO_OHM
    drive = np.zeros((s.size, 3, 1), dtype=complex)
    drive[:, 0, 0] = gm12
    volts = np.linalg.solve(nodal, drive)
    return -beta * volts[:, 2, 0]


def loop_margin(gm12, gm5, gm9, c1, cl, ck, cap=0.0, beta=1.0):
    """(phase margin in degrees, crossover in Hz) of loop_gain."""
    for name, value in (("gm12", gm12), ("gm5", gm5), ("gm9", gm9), ("c1", c1),
                        ("cl", cl), ("ck", ck), ("beta", beta)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    if cap < 0:
        raise ValueError(f"cap must not be negative, not {cap}")
    freq = np.logspace(0, 12, 4801)
    gain = loop_gain(freq, gm12, gm5, gm9, c1, cl, ck, cap, beta)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ValueError("the loop gain does not cross 1 between 1 Hz and 1 THz")
    index = int(np.argmax(magnitude < 1))
    # interpolate in log frequency and log magnitude between the two points
    a, b = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = a / (a - b)
    crossover = math.exp(math.log(freq[index - 1]) + share * math.log(freq[index] / freq[index - 1]))
    at_crossover = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + at_crossover - phase[0], crossover


def ck_for_margin(target_deg, gm12, gm5, gm9, c1, cl, cap=0.0, beta=1.0):
    """The Ck at which loop_margin reaches target_deg (bisection in log Ck)."""
    low, high = 1e-15, 1e-11
    def margin(ck):
        return loop_margin(gm12, gm5, gm9, c1, cl, ck, cap, beta)[0]
    if not margin(low) < target_deg < margin(high):
        raise ValueError(f"{target_deg} degrees is not reached between 1 fF and 10 pF")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if margin(middle) < target_deg:
            low = middle
        else:
            high = middle
    return high


def read_figures(text):
    """Figures printed as 'name = number' lines."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        figures[name] = float(value)
    return figures


def main(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        figures = read_figures(handle.read())
    for stage in STAGES:
        missing = [name for name in FIGURES if f"{stage}_{name}" not in figures]
        if missing:
            raise ValueError(f"run.log lacks {stage}_{missing[0]}")
        gm12, gm5, gm9 = (figures[f"{stage}_{name}_us"] * 1e-6 for name in ("gm12", "gm5", "gm9"))
        c1, cp, ck = (figures[f"{stage}_{name}_ff"] * 1e-15 for name in ("c1", "cp", "ck"))
        beta = figures[f"{stage}_beta"]
        # buffer-node capacitance from the pole that the bench prints
        cap = gm9 / (2 * math.pi * figures[f"{stage}_ap_pole_mhz"] * 1e6)
        value = cki(gm12, gm5, cp, c1)
        print(f"{stage}_cki_ff = {value * 1e15:.2f}")
        # the bench's Cp holds the present Ck; the model draws Ck as a branch
        cl = cp - ck
        # the expression's own model: unity feedback, no buffer-node capacitance
        unity_pm, _ = loop_margin(gm12, gm5, gm9, c1, cl, value)
        print(f"{stage}_model_unity_pm_at_cki_deg = {unity_pm:.1f}")
        unity_ck = ck_for_margin(MARGIN_DEG, gm12, gm5, gm9, c1, cl)
        print(f"{stage}_model_unity_ck_ff = {unity_ck * 1e15:.2f}")
        # the same model with the MDAC's feedback factor and buffer-node capacitance
        mdac_pm, mdac_fc = loop_margin(gm12, gm5, gm9, c1, cl, ck, cap, beta)
        print(f"{stage}_model_mdac_pm_deg = {mdac_pm:.1f}")
        print(f"{stage}_model_mdac_crossover_mhz = {mdac_fc / 1e6:.1f}")
        mdac_ck = ck_for_margin(MARGIN_DEG, gm12, gm5, gm9, c1, cl, cap, beta)
        print(f"{stage}_model_mdac_ck_ff = {mdac_ck * 1e15:.2f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
