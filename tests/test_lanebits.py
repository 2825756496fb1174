# ============================================================================
# test_lanebits.py  -  code alignment from raw bits of an ideal lane
# ============================================================================

import numpy as np
import pytest

from herpipe.lanebits import (BITS, CAPTURE, SETUP_S, hold_window, lane_codes,
                              max_code_error, read_record, read_waves)

PERIOD = 1 / 15e6
VDD = 1.2
STEP = PERIOD / 256
# stage 1 samples just after clk falls; a decision appears DECIDE after its
# stage samples and is held until HOLD after its capture edge
SAMPLE_LAG = 0.3e-9
FIRST_FALL = 1.5 * PERIOD + SAMPLE_LAG
DECIDE = 1.5e-9
HOLD = 1.5e-9


def ideal_decisions(x):
    """Raw bits of an ideal 1.5-bit pipeline for normalized input x."""
    bits = {}
    for stage in (1, 2, 3, 4):
        bits[f"b{stage}hi"] = int(x > 0.25)
        bits[f"b{stage}lo"] = int(x > -0.25)
        x = 2 * x - (bits[f"b{stage}hi"] + bits[f"b{stage}lo"] - 1)
    bits["fhi"], bits["fmid"], bits["flo"] = int(x > 0.5), int(x > 0.0), int(x > -0.5)
    return bits


def capture_edge(name, sample):
    """Capture edge of a bit of the given stage-1 sample: rise 1, fall 1, rise 2, ..."""
    group = name[:2] if name[0] == "b" else "f"
    kind, count = CAPTURE[group]
    first_rise = (sample + 2) * PERIOD
    return first_rise + (count - 1) * PERIOD + (PERIOD / 2 if kind == "fall" else 0)


def write_lane(path, inputs, first_sample, shift=None, swap=None, level=None, hold=HOLD):
    """Waves of the clock and raw bits for inputs taken at samples first_sample onwards."""
    time = np.arange(0, (first_sample + len(inputs) + 6) * PERIOD, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    waves = {name: np.zeros(time.size) for name in BITS}
    for offset, x in enumerate(inputs):
        sample = first_sample + offset
        decisions = ideal_decisions(x)
        for name in BITS:
            source = swap.get(name, name) if swap else name
            edge = capture_edge(name, sample) + (shift.get(name, 0) * PERIOD if shift else 0)
            start = edge - PERIOD / 2 + SAMPLE_LAG + DECIDE
            held = (time >= start) & (time < edge + hold)
            waves[name][held] = VDD * decisions[source]
    if level:
        name, at = level
        waves[name][np.abs(time - at) < 0.5e-9] = 0.5 * VDD

    names = ("clk",) + BITS
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path / "bits.txt", np.column_stack([time, clock] + [waves[n] for n in BITS]),
               header=header, comments=" ")
    (path / "record.txt").write_text(
        f"period_s {PERIOD}\nfirst_fall_s {FIRST_FALL}\nfirst_sample {first_sample}\n"
        f"samples {len(inputs)}\nvdd {VDD}\n")


def decode(path):
    time, waves = read_waves(path / "bits.txt")
    return lane_codes(time, waves, read_record(path / "record.txt"))


CENTRES = (np.arange(64) + 0.5) / 32 - 1


def test_code_centres_give_every_code(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    assert list(decode(tmp_path)) == list(range(64))


def test_descending_inputs_keep_their_order(tmp_path):
    write_lane(tmp_path, CENTRES[::-1], first_sample=2)
    assert list(decode(tmp_path)) == list(range(63, -1, -1))


def test_stage_two_late_by_a_cycle_is_seen(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3, shift={"b2hi": 1, "b2lo": 1})
    assert max_code_error(decode(tmp_path), np.arange(64)) >= 8


def test_swapped_stages_are_seen(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3, swap={"b1hi": "b2hi", "b2hi": "b1hi"})
    assert max_code_error(decode(tmp_path), np.arange(64)) >= 8


def test_undecided_bit_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3,
               level=("b3lo", capture_edge("b3lo", 13) - SETUP_S))
    with pytest.raises(ValueError, match="undecided"):
        decode(tmp_path)


def test_bit_read_before_setup_not_at_the_edge(tmp_path):
    # a bit that changes between the setup point and the edge is read early
    write_lane(tmp_path, CENTRES, first_sample=3,
               level=("b2hi", capture_edge("b2hi", 20) - 0.5 * SETUP_S))
    assert list(decode(tmp_path)) == list(range(64))


def test_bit_gone_before_its_edge_is_seen(tmp_path):
    # decisions dropped 2 ns before the edge miss the setup point
    write_lane(tmp_path, CENTRES, first_sample=3, hold=-2e-9)
    assert max_code_error(decode(tmp_path), np.arange(64)) >= 1


def test_missing_clock_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    dropped = [" ".join(line.split()[:1] + line.split()[2:]) for line in lines]
    (tmp_path / "bits.txt").write_text("\n".join(dropped) + "\n")
    with pytest.raises(ValueError, match="clk"):
        decode(tmp_path)


def test_hold_window_is_the_hold_after_the_edge(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    time, waves = read_waves(tmp_path / "bits.txt")
    window = hold_window(time, waves, read_record(tmp_path / "record.txt"))
    assert window == pytest.approx(HOLD, abs=STEP)


def test_hold_window_halves_with_the_hold(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3, hold=HOLD / 2)
    time, waves = read_waves(tmp_path / "bits.txt")
    window = hold_window(time, waves, read_record(tmp_path / "record.txt"))
    assert window == pytest.approx(HOLD / 2, abs=STEP)


def test_missing_bit_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    trimmed = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "bits.txt").write_text("\n".join(trimmed) + "\n")
    with pytest.raises(ValueError, match="flo"):
        decode(tmp_path)


def test_record_too_short_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    record = (tmp_path / "record.txt").read_text()
    (tmp_path / "record.txt").write_text(record.replace("samples 64", "samples 70"))
    with pytest.raises(ValueError, match="clk"):
        decode(tmp_path)


@pytest.mark.parametrize("text", ["", "period_s\n", "period_s 1 2\n"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(ValueError):
        read_record(tmp_path / "record.txt")


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "bits.txt").write_text("index b1hi\n0 1\n1 1\n")
    with pytest.raises(ValueError):
        read_waves(tmp_path / "bits.txt")


def test_max_code_error_in_either_order():
    expected = np.arange(6)
    assert max_code_error([0, 2, 2, 3, 1, 5], expected) == 3
    assert max_code_error([0, 1, 2, 6, 4, 5], expected) == 3
    assert max_code_error([0, 1, -1, 3, 4, 6], expected) == 3


def test_max_code_error_length_mismatch_fails():
    with pytest.raises(ValueError):
        max_code_error([0, 1, 2], np.arange(4))


def test_stage_one_on_the_wrong_clock_edge_is_seen(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3, shift={"b1hi": 0.5, "b1lo": 0.5})
    assert max_code_error(decode(tmp_path), np.arange(64)) >= 8
