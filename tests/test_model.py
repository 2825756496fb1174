# ============================================================================
# test_model.py  -  the lane model against hand results
# ============================================================================

import json
import math
import os
import re

import numpy as np
import pytest

from herpipe.model import record
from herpipe.model.blocks import (capacitor_ratio, comparator_sigma, hold_phases,
                                  kit_parameter, ratio_sigma)
from herpipe.model.correction import code
from herpipe.model.lane import Lane, from_params, ideal_code, with_stage
from herpipe.model.params import PARAMETERS, read_params, write_params
from herpipe.spectrum import tone_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# inputs that stay clear of every code boundary
RAMP = (np.arange(64 * 50) + 0.37) / (32 * 50) - 1


def convert(lane, *values):
    return [int(value) for value in lane.convert(np.array(values, dtype=float))]


# ============================================================================
# code equation
# ============================================================================

def test_code_equation_weights():
    zero = np.array([0])
    one = np.array([1])
    stage1_high = ([one, zero, zero, zero], [one, zero, zero, zero], [zero] * 3)
    # D1 = +1 and D2 to D4 = -1
    assert code(*stage1_high) == 30 + 16 - 8 - 4 - 2
    # D1 to D3 = -1, D4 = 0, F = 2
    stage4_low = ([zero] * 4, [zero, zero, zero, one], [one, one, zero])
    assert code(*stage4_low) == 30 - 16 - 8 - 4 + 0 + 2


def test_code_equation_rejects_a_bit_that_is_not_binary():
    with pytest.raises(ValueError):
        code([np.array([2])] * 4, [np.array([0])] * 4, [np.array([0])] * 3)


# ============================================================================
# error sources alone
# ============================================================================

def test_ideal_lane_gives_the_quantisation_sndr():
    x = record.sine_inputs(0.46e-9, 0.4)
    codes = Lane().convert(x)
    assert np.array_equal(codes, ideal_code(x))
    figures = record.sine_figures(Lane(), 0.46e-9, 0.4)
    assert figures["sndr_db"] == pytest.approx(tone_figures(ideal_code(x), 61)["sndr_db"])
    # 6.02 N + 1.76 dB at -0.5 dBFS, within the spread of a 128-point record
    assert abs(figures["sndr_db"] - (6.02 * 6 + 1.76 - 0.5)) < 1.0


def test_ideal_lane_on_a_fine_ramp():
    assert np.array_equal(Lane().convert(RAMP), ideal_code(RAMP))


def test_stage_gain_of_two_less_one_64th():
    # closed-loop factor 63/64: the input reads x - (x - D/2)/64
    lane = with_stage(Lane(), 0, loop_gain=63.0)
    assert convert(lane, 0.97, -0.97, 0.98, 0.2) == [62, 1, 63, 38]
    assert convert(Lane(), 0.97, -0.97, 0.98, 0.2) == [63, 0, 63, 38]


def test_stage_gain_error_twice_as_large_is_caught():
    lane = with_stage(Lane(), 0, loop_gain=31.0)
    assert convert(lane, 0.98) == [62]


def test_settling_share_acts_as_gain():
    settled = with_stage(Lane(), 0, settling=1 / 64)
    gain = with_stage(Lane(), 0, loop_gain=63.0)
    assert np.array_equal(settled.convert(RAMP), gain.convert(RAMP))


def test_output_compression_sign_and_size():
    # x = 0.95 leaves r = 0.9; -0.1 r^3 reads 0.9135 at the input, +0.1 reads 0.9865
    assert convert(with_stage(Lane(), 0, compression=-0.1), 0.95) == [61]
    assert convert(with_stage(Lane(), 0, compression=0.1), 0.95) == [63]
    assert convert(with_stage(Lane(), 0, compression=-0.2), 0.95) == [60]
    assert convert(Lane(), 0.95) == [62]


def test_output_offset_sign():
    # +0.02 at stage 1's output is +0.01 at the input
    assert convert(with_stage(Lane(), 0, offset=0.02), 0.495) == [48]
    assert convert(with_stage(Lane(), 0, offset=-0.02), 0.495) == [47]
    assert convert(Lane(), 0.495) == [47]


@pytest.mark.parametrize("field", ["high_offset", "low_offset"])
def test_comparator_offset_inside_the_redundancy_changes_no_code(field):
    for offset in (0.2, -0.2):
        lane = with_stage(Lane(), 0, **{field: offset})
        assert np.array_equal(lane.convert(RAMP), ideal_code(RAMP))


@pytest.mark.parametrize("field,offset", [("high_offset", 0.3), ("low_offset", -0.3)])
def test_comparator_offset_outside_the_redundancy_changes_codes(field, offset):
    lane = with_stage(Lane(), 0, **{field: offset})
    assert np.count_nonzero(lane.convert(RAMP) != ideal_code(RAMP)) > 0


def test_noise_needs_a_generator():
    with pytest.raises(ValueError):
        Lane(noise=0.01).convert(RAMP)


def test_enob_yield_counts_the_lanes_that_reach_the_target():
    broken = with_stage(Lane(), 0, high_offset=0.4)
    share, enobs = record.enob_yield([Lane(), broken, Lane()], 0.46e-9, 0.4,
                                     np.random.default_rng(1))
    assert share == pytest.approx(100 * 2 / 3)
    assert enobs[1] < record.ENOB_TARGET <= enobs[0]
    with pytest.raises(ValueError):
        record.enob_yield([], 0.46e-9, 0.4, np.random.default_rng(1))


def test_yield_lower_bound():
    # every one of n passing: the bound is (1 - confidence) ** (1 / n)
    assert record.yield_lower_bound(500, 500) == pytest.approx(100 * 0.05 ** (1 / 500))
    assert record.yield_lower_bound(0, 10) == 0.0
    assert record.yield_lower_bound(400, 500) < 80.0 < record.yield_lower_bound(450, 500)
    with pytest.raises(ValueError):
        record.yield_lower_bound(3, 0)
    with pytest.raises(ValueError):
        record.yield_lower_bound(6, 5)


def test_record_is_the_sine_bench_record():
    with open(os.path.join(ROOT, "benches", "sine.sp")) as handle:
        deck = handle.read()

    def value(name):
        return re.search(rf"^\.param {name}\s*=\s*(.+)$", deck, re.MULTILINE).group(1).strip()

    assert int(value("signal_bin")) == record.SIGNAL_BIN
    assert int(value("samples")) == record.SAMPLES
    assert int(value("first_sample")) == record.FIRST_SAMPLE
    assert value("amplitude") == "{0.2*pwr(10, -0.5/20)}"


# ============================================================================
# parameter file
# ============================================================================

def parameters(**changes):
    values = {key: 0.0 for key in PARAMETERS}
    values.update(vref_v=0.4, sample_delay_s=0.46e-9, stage1_ratio=1.0, later_ratio=1.0,
                  stage1_loop_gain_db=60.0, later_loop_gain_db=60.0)
    values.update(changes)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    write_params(path, parameters())
    assert read_params(path) == parameters()


def test_parameters_give_the_lane_they_describe():
    lane = from_params(parameters(stage1_offset_v=0.004, comparator_offset_v=0.02))
    assert lane.stages[0].offset == pytest.approx(0.01)
    assert lane.stages[0].high_offset == pytest.approx(0.05)
    assert lane.stages[0].loop_gain == pytest.approx(1000.0)
    assert lane.flash_offsets == pytest.approx((0.05,) * 3)
    assert lane.noise == 0.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_params(tmp_path / "none.json")


@pytest.mark.parametrize("text", [
    "stage1_ratio = 1\n",
    json.dumps({key: 0.0 for key in list(PARAMETERS)[:-1]}),
    json.dumps({**{key: 0.0 for key in PARAMETERS}, "noise_v": "small"}),
    json.dumps({**{key: 0.0 for key in PARAMETERS}, "extra": 1.0}),
    json.dumps([0.0] * len(PARAMETERS)),
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_params(path)


def test_parameter_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({**{key: 0.0 for key in PARAMETERS}, "noise_v": float("nan")}))
    with pytest.raises(ValueError):
        read_params(path)


# ============================================================================
# block readings
# ============================================================================

def test_capacitor_ratio_counts_units_and_wiring():
    netlist = os.path.join(CASES, "model_caps.spice")
    ratio, area, counts = capacitor_ratio(netlist, "caps", 75e-15)
    # p side: Cs 150 + 1.5 fF over Cf 150 fF; n side: Cs 150 over Cf 150 + 3 fF
    assert ratio == pytest.approx(0.5 * (151.5 / 150 + 150 / 153))
    assert area == pytest.approx(49e-12)
    assert counts == {"csp": 2, "cfp": 2, "csn": 2, "cfn": 2}


def test_capacitor_ratio_of_a_missing_array_fails():
    with pytest.raises(ValueError):
        capacitor_ratio(os.path.join(CASES, "model_caps.spice"), "caps2", 75e-15)


def test_ratio_spread_from_the_unit_spread():
    # 1 %/sqrt(49) a unit; two units a capacitor; Cs/Cf of a side; two sides
    unit = 0.01 / 7
    side = unit * math.sqrt(0.5 + 0.5)
    assert ratio_sigma(49e-12, {"csp": 2, "cfp": 2, "csn": 2, "cfn": 2}, 0.01) == \
        pytest.approx(side / math.sqrt(2))


def test_comparator_spread_adds_each_input_device():
    netlist = os.path.join(CASES, "model_caps.spice")
    expected = math.sqrt(2 * 0.0039 ** 2 / 0.8 + 2 * 0.0039 ** 2 / 0.4)
    assert comparator_sigma(netlist, 0.0039) == pytest.approx(expected)


def test_kit_parameter(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text(".param other = 1\n.param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    assert kit_parameter(path, "sg13g2_lv_nmos_delvto_mm") == pytest.approx(0.0039)
    with pytest.raises(ValueError):
        kit_parameter(path, "sg13g2_lv_pmos_delvto_mm")


# ============================================================================
# held phases of the stage deck
# ============================================================================

def square(time, edges, start_high=False):
    """0 or 1.2 V that toggles at each edge."""
    level = np.full(time.shape, 1.2 if start_high else 0.0)
    for edge in edges:
        level = np.where(time >= edge, 1.2 - level, level)
    return level


def stage_waves(hold=115e-9, clock_delay=0.5e-9):
    period = 1 / 15e6
    time = np.arange(0, 6.5 * period + 5 * hold, 0.05e-9)
    clock = [k * period / 2 for k in range(2, 14)] + [6.5 * period + n * hold for n in range(1, 5)]
    clock = sorted(clock)
    waves = {"clk": square(time, clock)}
    # p1 with clk high, p2 with clk low, each 1 ns after clk, early phases 0.3 ns before
    waves["p1"] = square(time, [edge + 1e-9 for edge in clock])
    waves["p2"] = square(time, [edge + 1e-9 for edge in clock], start_high=True)
    falls = clock[1::2]
    rises = clock[0::2]
    waves["p1e"] = square(time, sorted([r + 1e-9 for r in rises] + [f + clock_delay for f in falls]))
    waves["p2e"] = square(time, sorted([f + 1e-9 for f in falls] + [r + clock_delay for r in rises]),
                          start_high=True)
    return time, waves, clock


def test_hold_phases_find_the_five_holds_and_the_sampling_delay():
    time, waves, clock = stage_waves()
    holds, windows, delay = hold_phases(time, waves, 1.2)
    assert len(holds) == 5
    assert holds[0] == pytest.approx(6.5 / 15e6 + 1e-9, abs=0.1e-9)
    assert delay == pytest.approx(0.5e-9, abs=0.1e-9)
    assert windows["stage1"] == pytest.approx(0.5 / 15e6 - 0.5e-9, abs=0.1e-9)


def test_a_short_hold_fails():
    time, waves, clock = stage_waves(hold=60e-9)
    with pytest.raises(ValueError):
        hold_phases(time, waves, 1.2)
