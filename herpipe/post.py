# ============================================================================
# post.py  -  figures of the lane benches from their raw bits
# ============================================================================

import os
import sys

import numpy as np

from herpipe.commonmode import common_mode_errors, worst
from herpipe.lanebits import hold_window, lane_codes, max_code_error, read_record, read_waves
from herpipe.residue import MISMATCH_CODES, code_centre, residue_figures
from herpipe.settling import falling_edges, rising_edges, settle_time
from herpipe.spectrum import tone_figures

# the settled value is read this long after the amplify phase starts
FINAL_AFTER_S = 105e-9

# the reset value is read this long before the reset opens (p1e falls)
RESET_BEFORE_S = 0.2e-9

# the residue is read this long before stage 2's sampling edge
READ_BEFORE_S = 0.1e-9


# each stage's output and the phase whose falling edge samples it next
LANE_OUTPUTS = {
    1: ("xadc.r1p", "xadc.r1n", "xadc.p2e"),
    2: ("xadc.r2p", "xadc.r2n", "xadc.p1e"),
    3: ("xadc.r3p", "xadc.r3n", "xadc.p2e"),
    4: ("xadc.r4p", "xadc.r4n", "xadc.p1e"),
}


def lane_common_mode(folder, record):
    """Each stage's output common-mode error as the next stage samples it."""
    time, waves = read_waves(os.path.join(folder, "outputs.txt"))
    start = record["first_fall_s"] + (record["first_sample"] - 1) * record["period_s"]
    worst_mv = 0.0
    for stage, (positive, negative, phase) in LANE_OUTPUTS.items():
        if phase not in waves:
            raise ValueError(f"outputs.txt: no {phase}")
        edges = falling_edges(time, waves[phase], record["vdd"] / 2)
        edges = edges[edges > start]
        errors = common_mode_errors(time, waves, positive, negative, "xadc.vcm",
                                    edges - READ_BEFORE_S)
        stage_mv = 1e3 * worst(errors)
        print(f"stage{stage}_cm_read_mv = {stage_mv:.3f}")
        worst_mv = max(worst_mv, abs(stage_mv))
    print(f"cm_read_mv = {worst_mv:.3f}")


def lane_record(folder):
    """Codes, bits and record of a lane bench, with its common-mode and hold figures."""
    time, waves = read_waves(os.path.join(folder, "bits.txt"))
    record = read_record(os.path.join(folder, "record.txt"))
    codes = lane_codes(time, waves, record)
    print(f"capture_hold_ns = {1e9 * hold_window(time, waves, record):.3f}")
    lane_common_mode(folder, record)
    return codes, record


def sine(folder):
    codes, record = lane_record(folder)
    figures = tone_figures(codes, int(record["signal_bin"]))
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob_bits = {figures['enob']:.3f}")


def ramp(folder):
    codes, record = lane_record(folder)
    expected = np.arange(codes.size)
    np.savetxt(os.path.join(folder, "codes.txt"), np.column_stack([expected, codes]), fmt="%d")
    print(f"max_code_error_lsb = {max_code_error(codes, expected)}")


def read_table(path, names):
    """Time and the named columns of a wrdata file, each required."""
    time, waves = read_waves(path)
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return time, waves


def amplify_step(path, vdd):
    """Settling figures of the last amplify phase in one step record."""
    time, waves = read_table(path, ("p1e", "p2", "r1p", "r1n", "vcm"))
    starts = rising_edges(time, waves["p2"], vdd / 2)
    if starts.size == 0:
        raise ValueError(f"{path}: p2 never rises")
    start = starts[-1]
    opens = falling_edges(time, waves["p1e"], vdd / 2)
    opens = opens[opens < start]
    if opens.size == 0:
        raise ValueError(f"{path}: p1e never falls before the amplify phase")
    end = start + FINAL_AFTER_S
    if end > time[-1]:
        raise ValueError(f"{path}: the amplify phase ends before {FINAL_AFTER_S * 1e9:.0f} ns")
    residue = waves["r1p"] - waves["r1n"]
    reset = float(np.interp(opens[-1] - RESET_BEFORE_S, time, residue))
    common = common_mode_errors(time, waves, "r1p", "r1n", "vcm", [end])
    return {
        "cm_v": worst(common),
        "settle_ns": 1e9 * settle_time(time, residue, start, end, initial=reset),
        "reset_v": reset,
        "start_v": float(np.interp(start, time, residue)),
        "end_v": float(np.interp(end, time, residue)),
        "at_30ns_v": float(np.interp(start + 30e-9, time, residue)),
    }


def step(folder):
    record = read_record(os.path.join(folder, "record.txt"), ("period_s", "vdd"))
    held = amplify_step(os.path.join(folder, "step.txt"), record["vdd"])
    alternating = amplify_step(os.path.join(folder, "alternating.txt"), record["vdd"])
    # the settling row takes the worse of the two steps
    print(f"settle_ns = {max(held['settle_ns'], alternating['settle_ns']):.3f}")
    print(f"settle_held_ns = {held['settle_ns']:.3f}")
    print(f"residue_reset_v = {held['reset_v']:.5f}")
    print(f"residue_start_v = {held['start_v']:.5f}")
    print(f"residue_end_v = {held['end_v']:.5f}")
    print(f"residue_30ns_v = {held['at_30ns_v']:.5f}")
    print(f"settle_alternating_ns = {alternating['settle_ns']:.3f}")
    print(f"residue_alternating_end_v = {alternating['end_v']:.5f}")
    print(f"residue_alternating_reset_v = {alternating['reset_v']:.5f}")
    print(f"cm_read_mv = {1e3 * max(abs(held['cm_v']), abs(alternating['cm_v'])):.3f}")


def mismatch(folder):
    record = read_record(os.path.join(folder, "record.txt"),
                              ("period_s", "first_sample", "vdd"))
    time, waves = read_table(os.path.join(folder, "residue.txt"),
                             ("p2e", "r1p", "r1n", "vcm", "b1hi", "b1lo"))
    period = record["period_s"]
    edges = falling_edges(time, waves["p2e"], record["vdd"] / 2)

    residue = []
    segment = []
    reads = []
    for index in range(len(MISMATCH_CODES)):
        sampled = (record["first_sample"] + 1.5 + index) * period
        read = edges[(edges > sampled) & (edges < sampled + period)]
        if read.size != 1:
            raise ValueError(f"level {index}: {read.size} sampling edges of stage 2")
        at = read[0] - READ_BEFORE_S
        reads.append(at)
        residue.append(np.interp(at, time, waves["r1p"]) - np.interp(at, time, waves["r1n"]))
        high, low = (np.interp(at, time, waves[bit]) > record["vdd"] / 2 for bit in ("b1hi", "b1lo"))
        if high and not low:
            raise ValueError(f"level {index}: b1hi is set without b1lo")
        segment.append(int(high) + int(low))

    x = np.array([code_centre(code) for code in MISMATCH_CODES])
    figures = residue_figures(x, np.array(residue), np.array(segment))
    np.savetxt(os.path.join(folder, "residues.txt"), np.column_stack([x, residue]), fmt="%.6f")
    print(f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"gain_error_signed_pct = {figures['gain_error_signed_pct']:.4f}")
    print(f"residue_peak_v = {figures['residue_peak_v']:.5f}")
    print(f"residue_zero_mv = {1e3 * figures['residue_zero_v']:.3f}")
    print(f"residue_top_v = {residue[-1]:.5f}")
    print(f"residue_bottom_v = {residue[0]:.5f}")
    common = common_mode_errors(time, waves, "r1p", "r1n", "vcm", reads)
    print(f"cm_read_mv = {1e3 * abs(worst(common)):.3f}")


BENCHES = {"sine": sine, "ramp": ramp, "step": step, "mismatch": mismatch}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m herpipe.post {{{'|'.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    BENCHES[sys.argv[1]](folder)
