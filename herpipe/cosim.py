# ============================================================================
# cosim.py  -  ramp codes from the co-simulated correction logic
# ============================================================================

import os
import sys

import numpy as np

from herpipe.lanebits import lane_codes, logic_levels, max_code_error, read_record, read_waves
from herpipe.settling import rising_edges

CODE_BITS = ("code5", "code4", "code3", "code2", "code1", "code0")

# A sample's code is registered on the fourth clk rise after stage 1 takes
# it (the latch1 group's first capture is the first rise). The outputs are
# read half a period later, well clear of the edges that change them.
OUTPUT_RISE = 4


def logic_codes(time, waves, record):
    """Code from the logic's outputs for each sample that stage 1 took at first_sample onwards."""
    missing = [name for name in ("clk",) + CODE_BITS + ("valid",) if name not in waves]
    if missing:
        raise ValueError(f"logic outputs lack {', '.join(missing)}")

    period = record["period_s"]
    vdd = record["vdd"]
    numbers = np.arange(int(record["first_sample"]),
                        int(record["first_sample"]) + int(record["samples"]))
    if numbers.size == 0:
        raise ValueError("the record holds no samples")
    sample_times = record["first_fall_s"] + numbers * period

    rises = rising_edges(time, waves["clk"], vdd / 2)
    edges = []
    for sample in sample_times:
        later = rises[rises > sample]
        if later.size < OUTPUT_RISE:
            raise ValueError(f"clk ends before the code of the sample at {sample * 1e9:.2f} ns")
        edges.append(later[OUTPUT_RISE - 1])
    edges = np.array(edges)
    reads = edges + period / 2

    valid = logic_levels(time, waves["valid"], reads, vdd)
    if not np.all(valid):
        first = reads[np.argmin(valid)]
        raise ValueError(f"valid is low at {first * 1e9:.2f} ns")

    code = np.zeros(numbers.size, dtype=int)
    for name in CODE_BITS:
        code = 2 * code + logic_levels(time, waves[name], reads, vdd)
    return code, edges - sample_times


def compare(logic, raw):
    """Figures of the logic's codes against the ideal ramp and the raw-bit codes."""
    logic = np.asarray(logic)
    raw = np.asarray(raw)
    if logic.size == 0 or logic.shape != raw.shape:
        raise ValueError(f"{logic.size} logic codes for {raw.size} raw-bit codes")
    return {
        "max_code_error_lsb": max_code_error(logic, np.arange(logic.size)),
        "mismatches": int(np.count_nonzero(logic != raw)),
        "codes": int(logic.size),
    }


def main(folder):
    record = read_record(os.path.join(folder, "record.txt"))
    time, waves = read_waves(os.path.join(folder, "logic.txt"))
    logic, latency = logic_codes(time, waves, record)
    time, waves = read_waves(os.path.join(folder, "bits.txt"))
    raw = lane_codes(time, waves, record)

    figures = compare(logic, raw)
    np.savetxt(os.path.join(folder, "codes.txt"),
               np.column_stack([np.arange(logic.size), raw, logic]), fmt="%d")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"latency_ns = {1e9 * np.max(latency):.3f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
