# ============================================================================
# blocks.py  -  model parameters from the block decks and the netlist
# ============================================================================

import math
import os

import numpy as np

from herpipe.lanebits import read_record, read_waves
from herpipe.merge import joined_lines, value
from herpipe.settling import falling_edges, rising_edges

# held amplify phases of model_stage.sp, in order
HOLDS = ("stage1", "stage2", "stage1", "stage2", "stage1")

# the settled value is read this long into a held phase
FINAL_AFTER_S = 105e-9

# the residue is read this long before the next stage's sampling edge,
# and the reset value this long before the stage's own sampling edge
READ_BEFORE_S = 0.1e-9
RESET_BEFORE_S = 0.2e-9



# ============================================================================
# stage settling, gain check and offset
# ============================================================================

def hold_phases(time, waves, vdd):
    """Starts of the five held amplify phases, the normal windows and the sampling delay.

    The holds start at the last three rising edges of p2 (stage 1 amplifies)
    and the last two of p1 (stage 2 amplifies). The normal windows, from p2
    rising to p2e falling and from p1 rising to p1e falling, and the delay
    from clk falling to p1e falling are read in the period before the first
    hold.
    """
    rise = {name: rising_edges(time, waves[name], vdd / 2) for name in ("p1", "p2")}
    fall = {name: falling_edges(time, waves[name], vdd / 2) for name in ("clk", "p1e", "p2e")}
    if rise["p2"].size < 5 or rise["p1"].size < 4:
        raise ValueError("stage record holds too few clock phases")
    holds = [rise["p2"][-3], rise["p1"][-2], rise["p2"][-2], rise["p1"][-1], rise["p2"][-1]]
    if any(later <= earlier for earlier, later in zip(holds, holds[1:])):
        raise ValueError("stage record's held phases are out of order")
    for start, end in zip(holds, holds[1:] + [time[-1]]):
        if end - start < FINAL_AFTER_S:
            raise ValueError(f"a held phase at {start * 1e9:.1f} ns is too short")

    def after(edges, moment):
        later = edges[edges > moment]
        if later.size == 0:
            raise ValueError(f"no edge after {moment * 1e9:.1f} ns")
        return later[0]

    normal_p2 = rise["p2"][rise["p2"] < holds[0]][-1]
    normal_p1 = rise["p1"][rise["p1"] < holds[0]][-1]
    windows = {"stage1": after(fall["p2e"], normal_p2) - normal_p2,
               "stage2": after(fall["p1e"], normal_p1) - normal_p1}
    clk_fall = fall["clk"][fall["clk"] < holds[0]][-1]
    return holds, windows, after(fall["p1e"], clk_fall) - clk_fall


def held_values(folder):
    """Settled and read residues of every held phase, and the bench's levels."""
    record = read_record(os.path.join(folder, "record.txt"), ("period_s", "vdd", "x", "xlast"))
    time, waves = read_waves(os.path.join(folder, "stage.txt"))
    missing = [name for name in ("clk", "p1", "p1e", "p2", "p2e", "r1p", "r1n", "r2p", "r2n",
                                 "refp", "refn") if name not in waves]
    if missing:
        raise ValueError(f"stage.txt lacks {', '.join(missing)}")
    holds, windows, delay = hold_phases(time, waves, record["vdd"])

    output = {"stage1": waves["r1p"] - waves["r1n"], "stage2": waves["r2p"] - waves["r2n"]}
    phases = []
    for name, start in zip(HOLDS, holds):
        residue = output[name]
        final = float(np.interp(start + FINAL_AFTER_S, time, residue))
        read = float(np.interp(start + windows[name] - READ_BEFORE_S, time, residue))
        reset = float(np.interp(start - RESET_BEFORE_S, time, residue))
        phases.append({"stage": name, "final": final, "settling": (final - read) / (final - reset)})
    return {
        "phases": phases,
        "vref_v": float(np.interp(holds[0], time, waves["refp"] - waves["refn"])),
        "sample_delay_s": delay,
        "x": record["x"],
        "xlast": record["xlast"],
    }


# ============================================================================
# netlist
# ============================================================================

def subcircuit(netlist, name):
    """Lines of one subcircuit of a netlist file, continuations joined."""
    with open(netlist) as handle:
        lines = [line.strip() for line in joined_lines(handle.read())]
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if not starts:
        raise ValueError(f"{netlist}: no subcircuit {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().split()[:1] == [".ends"]:
            return [line for line in body if line and not line.startswith("*")]
        body.append(line)
    raise ValueError(f"{netlist}: subcircuit {name} has no .ends")


def capacitor_ratio(netlist, name, unit_farad):
    """Cs/Cf of a capacitor array, its units' area and their count.

    Each side's Cs joins tp to bsp (tn to bsn) and Cf joins tp to bfp (tn to
    bfn). Units are cap_cmim instances, each taken at unit_farad scaled by its
    area against the most common unit; wiring capacitors between the same
    nodes add to them.
    """
    pairs = {frozenset(("tp", "bsp")): "csp", frozenset(("tp", "bfp")): "cfp",
             frozenset(("tn", "bsn")): "csn", frozenset(("tn", "bfn")): "cfn"}
    units = {key: [] for key in pairs.values()}
    wiring = {key: 0.0 for key in pairs.values()}
    for line in subcircuit(netlist, name):
        fields = line.split()
        nodes = frozenset(node.lower() for node in fields[1:3])
        if nodes not in pairs:
            continue
        if fields[0][0] in "xX" and fields[3].lower() == "cap_cmim":
            size = dict(field.lower().split("=") for field in fields[4:] if "=" in field)
            units[pairs[nodes]].append(value(size["w"]) * value(size["l"]))
        elif fields[0][0] in "cC":
            wiring[pairs[nodes]] += value(fields[3])
    if any(not areas for areas in units.values()):
        raise ValueError(f"{name}: an array side has no cap_cmim unit")
    areas = sorted(area for side in units.values() for area in side)
    unit_area = areas[len(areas) // 2]
    total = {key: unit_farad * sum(area / unit_area for area in units[key]) + wiring[key]
             for key in units}
    ratio = 0.5 * (total["csp"] / total["cfp"] + total["csn"] / total["cfn"])
    return ratio, unit_area, {key: len(value) for key, value in units.items()}


def ratio_sigma(unit_area_m2, counts, area_coefficient):
    """Spread of the differential Cs/Cf from the kit's relative spread per unit.

    A unit's relative spread is area_coefficient / sqrt(area in um2); Cs/Cf
    of one side spreads by that over sqrt(n) for each of its two capacitors,
    and the differential ratio averages the two sides.
    """
    unit = area_coefficient / math.sqrt(unit_area_m2 * 1e12)
    sides = [unit * math.sqrt(1 / counts[f"cs{side}"] + 1 / counts[f"cf{side}"])
             for side in "pn"]
    return 0.5 * math.sqrt(sides[0] ** 2 + sides[1] ** 2)


def comparator_sigma(netlist, vt_coefficient):
    """Offset spread of the comparator from its four input devices (Pelgrom).

    The decision compares (inp - inn) with (thp - thn) on two equal pairs,
    so each input device's threshold spread adds once. The latch's own
    devices, reduced by the pairs' gain, are left out.
    """
    spread = 0.0
    devices = 0
    for line in subcircuit(netlist, "comparator"):
        fields = line.split()
        if fields[0][0] in "xX" and fields[2].lower() in ("inp", "inn", "thp", "thn"):
            size = dict(field.lower().split("=") for field in fields[6:] if "=" in field)
            area = value(size["w"]) * value(size["l"]) * 1e12
            spread += vt_coefficient ** 2 / area
            devices += 1
    if devices != 4:
        raise ValueError(f"comparator has {devices} input devices, not 4")
    return math.sqrt(spread)


def kit_parameter(path, name):
    """A .param value of the kit's model files."""
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " = ").split()
            if len(fields) >= 4 and fields[0].lower() == ".param" and fields[1] == name:
                return value(fields[3])
    raise ValueError(f"{path}: no parameter {name}")
