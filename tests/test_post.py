# ============================================================================
# test_post.py  -  step and mismatch figures from written bench records
# ============================================================================

import numpy as np
import pytest

from herpipe import post
from herpipe.residue import MISMATCH_CODES, VREF, code_centre, segments

VDD = 1.2
PERIOD = 1 / 15e6
TAU = 4e-9


def write_table(path, time, columns):
    names = " ".join(f"v({name})" for name in columns)
    np.savetxt(path, np.column_stack([time] + list(columns.values())),
               header=f"time {names}", comments=" ")


def step_record(folder, rise, step, span=240e-9, jump=0.0, drift=0.0):
    # p1e is high from a half period before p2 rises until 2 ns before;
    # the previous residue of 0.3 V is cleared by the reset, and the output
    # may drift by drift volts once the reset opens
    time = np.linspace(0, span, 48001)
    opens = rise - 2e-9
    p1e = np.where((time > rise - PERIOD / 2) & (time < opens), VDD, 0.0)
    p2 = np.where(time > rise, VDD, 0.0)
    left = (1 - jump) * np.exp(-np.maximum(time - rise, 0) / TAU)
    residue = np.where(time < rise, 0.0, step * (1 - left))
    residue[time < rise - PERIOD / 2] = 0.3
    residue[(time >= opens) & (time < rise)] = drift
    for name in ("step.txt", "alternating.txt"):
        write_table(folder / name, time, {"p1e": p1e, "p2": p2,
                                          "r1p": 0.6 + residue / 2, "r1n": 0.6 - residue / 2,
                                          "vcm": np.full(time.size, 0.6)})
    (folder / "record.txt").write_text(f"period_s {PERIOD}\nvdd {VDD}\n")


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def step_figures(folder, capsys, **shape):
    """Writes a 0.4 V step rising at 100 ns, runs post.step on it, and returns its figures."""
    step_record(folder, 100e-9, 0.4, **shape)
    post.step(str(folder))
    return printed_figures(capsys)


def test_step_reads_the_last_amplify_phase(tmp_path, capsys):
    printed = step_figures(tmp_path, capsys)
    assert printed["settle_ns"] == pytest.approx(1e9 * TAU * np.log(200), rel=5e-3)
    assert printed["residue_end_v"] == pytest.approx(0.4, abs=1e-6)
    assert printed["residue_start_v"] == pytest.approx(0.0, abs=1e-3)


def test_step_band_is_of_the_step_from_reset(tmp_path, capsys):
    # charge sharing carries the residue 70% of the way as p2 rises, so the
    # 0.5% band of the whole step is reached after tau ln 60
    printed = step_figures(tmp_path, capsys, jump=0.7)
    assert printed["settle_ns"] == pytest.approx(1e9 * TAU * np.log(60), rel=5e-3)
    assert printed["residue_reset_v"] == pytest.approx(0.0, abs=1e-6)
    assert printed["residue_start_v"] == pytest.approx(0.28, abs=2e-3)


def test_step_reset_is_read_as_the_reset_opens(tmp_path, capsys):
    # neither the residue before the reset (0.3 V) nor its drift after the
    # reset opens (0.2 V) is the reset value
    printed = step_figures(tmp_path, capsys, drift=0.2)
    assert printed["residue_reset_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("column, renamed", [("p1e", "p1x"), ("p2", "p1")])
def test_step_without_a_clock_column_fails(tmp_path, column, renamed):
    step_record(tmp_path, 100e-9, 0.4)
    text = (tmp_path / "step.txt").read_text().replace(f"v({column})", f"v({renamed})")
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(ValueError, match=column):
        post.step(str(tmp_path))


def test_step_too_short_fails(tmp_path):
    step_record(tmp_path, 100e-9, 0.4, span=180e-9)
    with pytest.raises(ValueError, match="ends before"):
        post.step(str(tmp_path))


def mismatch_record(folder, gain, first_sample=4, shift=0.0):
    # shift moves both comparator thresholds by that share of Vref, so the
    # inputs next to a threshold change segment with their residues
    x = np.array([code_centre(code) for code in MISMATCH_CODES])
    segment = (x > -0.25 + shift).astype(int) + (x > 0.25 + shift).astype(int)
    residue_levels = VREF * (gain * x - (segment - 1))
    span = (first_sample + len(x) + 2) * PERIOD
    time = np.linspace(0, span, 20001)
    p2e = np.zeros(time.size)
    residue = np.zeros(time.size)
    high = np.zeros(time.size)
    low = np.zeros(time.size)
    for index, level in enumerate(residue_levels):
        amplify = (first_sample + 1.5 + index) * PERIOD
        during = (time > amplify + 1e-9) & (time < amplify + PERIOD / 2 - 0.3e-9)
        p2e[during] = VDD
        held = (time > amplify) & (time < amplify + PERIOD / 2 + 2e-9)
        residue[held] = level
        high[held] = VDD * (segment[index] == 2)
        low[held] = VDD * (segment[index] >= 1)
    write_table(folder / "residue.txt", time,
                {"p2e": p2e, "r1p": 0.6 + residue / 2, "r1n": 0.6 - residue / 2,
                 "vcm": np.full(time.size, 0.6), "b1hi": high, "b1lo": low})
    (folder / "record.txt").write_text(f"period_s {PERIOD}\nfirst_sample {first_sample}\nvdd {VDD}\n")


def test_mismatch_reads_each_residue(tmp_path, capsys):
    mismatch_record(tmp_path, 1.99)
    post.mismatch(str(tmp_path))
    printed = printed_figures(capsys)
    assert printed["gain_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert printed["residue_top_v"] == pytest.approx(VREF * (1.99 * code_centre(63) - 1), abs=1e-5)
    assert printed["residue_bottom_v"] == pytest.approx(-VREF * (1.99 * code_centre(63) - 1), abs=1e-5)


def test_mismatch_missing_edge_fails(tmp_path):
    mismatch_record(tmp_path, 2.0)
    lines = (tmp_path / "residue.txt").read_text().splitlines()
    (tmp_path / "residue.txt").write_text("\n".join(lines[:15000]) + "\n")
    with pytest.raises(ValueError, match="sampling edges"):
        post.mismatch(str(tmp_path))


def test_mismatch_garbled_record_fails(tmp_path):
    mismatch_record(tmp_path, 2.0)
    (tmp_path / "record.txt").write_text(f"period_s {PERIOD}\nvdd {VDD}\n")
    with pytest.raises(ValueError, match="first_sample"):
        post.mismatch(str(tmp_path))


def test_mismatch_follows_the_comparator_decisions(tmp_path, capsys):
    # thresholds 0.03 Vref low: -0.234 and 0.234 change segment, and the
    # gain is still read exactly
    mismatch_record(tmp_path, 1.99, shift=-0.03)
    post.mismatch(str(tmp_path))
    printed = printed_figures(capsys)
    assert printed["gain_error_pct"] == pytest.approx(0.5, rel=1e-3)


def test_mismatch_without_decisions_fails(tmp_path):
    mismatch_record(tmp_path, 2.0)
    text = (tmp_path / "residue.txt").read_text().replace("v(b1lo)", "v(b2lo)")
    (tmp_path / "residue.txt").write_text(text)
    with pytest.raises(ValueError, match="b1lo"):
        post.mismatch(str(tmp_path))


def test_mismatch_impossible_decision_fails(tmp_path):
    mismatch_record(tmp_path, 2.0)
    names = ("p2e", "r1p", "r1n", "vcm", "b1hi", "b1lo")
    time, waves = post.read_table(tmp_path / "residue.txt", names)
    waves["b1hi"] = np.full(time.size, VDD)
    waves["b1lo"] = np.zeros(time.size)
    write_table(tmp_path / "residue.txt", time, {name: waves[name] for name in names})
    with pytest.raises(ValueError, match="b1hi is set without b1lo"):
        post.mismatch(str(tmp_path))


def test_step_gates_the_slower_of_the_two_steps(tmp_path, capsys):
    # the alternating record settles with twice the time constant
    step_record(tmp_path, 100e-9, 0.4)
    time = np.linspace(0, 240e-9, 48001)
    rise = 100e-9
    p1e = np.where((time > rise - PERIOD / 2) & (time < rise - 2e-9), VDD, 0.0)
    p2 = np.where(time > rise, VDD, 0.0)
    residue = np.where(time < rise, 0.0, 0.4 * (1 - np.exp(-np.maximum(time - rise, 0) / (2 * TAU))))
    write_table(tmp_path / "alternating.txt", time, {"p1e": p1e, "p2": p2,
                                                     "r1p": 0.6 + residue / 2, "r1n": 0.6 - residue / 2,
                                                     "vcm": np.full(time.size, 0.6)})
    post.step(str(tmp_path))
    printed = printed_figures(capsys)
    assert printed["settle_ns"] == pytest.approx(2e9 * TAU * np.log(200), rel=5e-3)
    assert printed["settle_held_ns"] == pytest.approx(1e9 * TAU * np.log(200), rel=5e-3)


def test_step_reads_the_common_mode_error(tmp_path, capsys):
    step_record(tmp_path, 100e-9, 0.4)
    for name in ("step.txt", "alternating.txt"):
        text = (tmp_path / name).read_text().splitlines()
        rows = [text[0]] + [" ".join(line.split()[:5] + [f"{0.592:.6e}"]) for line in text[1:]]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    post.step(str(tmp_path))
    assert printed_figures(capsys)["cm_read_mv"] == pytest.approx(8.0, abs=1e-3)
