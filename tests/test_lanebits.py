# ============================================================================
# test_lanebits.py  -  code alignment from raw bits of an ideal lane
# ============================================================================

import numpy as np
import pytest

from herpipe.lanebits import BITS, lane_codes, max_code_error, read_record, read_waves

PERIOD = 1 / 15e6
FIRST_FALL = 1.5 * PERIOD
VDD = 1.2
STEP = PERIOD / 8
DECIDE = 1.5e-9


def ideal_decisions(x):
    """Raw bits of an ideal 1.5-bit pipeline for normalized input x."""
    bits = {}
    for stage in (1, 2, 3, 4):
        bits[f"b{stage}hi"] = int(x > 0.25)
        bits[f"b{stage}lo"] = int(x > -0.25)
        x = 2 * x - (bits[f"b{stage}hi"] + bits[f"b{stage}lo"] - 1)
    bits["fhi"], bits["fmid"], bits["flo"] = int(x > 0.5), int(x > 0.0), int(x > -0.5)
    return bits


def change_delay(name):
    """When a bit of sample 0 appears, after the sample instant."""
    stage = {"b1": 0, "b2": 1, "b3": 2, "b4": 3, "f": 4}[name[:2] if name[0] == "b" else "f"]
    return stage * PERIOD / 2 + DECIDE


def write_lane(path, inputs, first_sample, shift=None, swap=None, level=None):
    """Waves of the raw bits for inputs taken at samples first_sample onwards."""
    time = np.arange(0, FIRST_FALL + (first_sample + len(inputs) + 4) * PERIOD, STEP)
    waves = {name: np.zeros(time.size) for name in BITS}
    for offset, x in enumerate(inputs):
        sample = first_sample + offset
        decisions = ideal_decisions(x)
        for name in BITS:
            source = swap.get(name, name) if swap else name
            delay = change_delay(name) + (shift.get(name, 0) * PERIOD if shift else 0)
            start = FIRST_FALL + sample * PERIOD + delay
            held = (time >= start) & (time < start - DECIDE + PERIOD / 2)
            waves[name][held] = VDD * decisions[source]
    if level:
        name, at = level
        waves[name][np.argmin(np.abs(time - at))] = 0.5 * VDD

    header = "time " + " ".join(f"v({name})" for name in BITS)
    np.savetxt(path / "bits.txt", np.column_stack([time] + [waves[n] for n in BITS]),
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
               level=("b3lo", FIRST_FALL + 13 * PERIOD + 1.25 * PERIOD))
    with pytest.raises(ValueError, match="undecided"):
        decode(tmp_path)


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
    with pytest.raises(ValueError, match="outside"):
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
