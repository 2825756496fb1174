# ============================================================================
# compensation.py  -  CkI of the current-buffer compensation
# ============================================================================
"""Evaluates the CkI expression from the figures of compensation.sp."""

import math
import os
import re
import sys

# phase margin that the expression is asked for, in degrees
MARGIN_DEG = 60.0

STAGES = ("xs1", "xs2")
FIGURES = ("gm12_us", "gm5_us", "c1_ff", "cp_ff")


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
        value = cki(figures[f"{stage}_gm12_us"] * 1e-6, figures[f"{stage}_gm5_us"] * 1e-6,
                    figures[f"{stage}_cp_ff"] * 1e-15, figures[f"{stage}_c1_ff"] * 1e-15)
        print(f"{stage}_cki_ff = {value * 1e15:.2f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
