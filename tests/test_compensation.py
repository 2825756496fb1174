# ============================================================================
# test_compensation.py  -  CkI expression and its inputs
# ============================================================================

import pytest

import math

from herpipe.compensation import cki, ck_for_margin, loop_margin, main


def test_known_answer_at_45_degrees():
    # tan 45 = 1 gives (2 - 1)/3 + 1/2 = 5/6; sqrt(0.5 x 5/6 x 400f x 50f) = 91.29 fF
    assert cki(100e-6, 200e-6, 400e-15, 50e-15, margin_deg=45) == pytest.approx(91.287e-15, rel=1e-4)


def test_known_answer_at_60_degrees():
    assert cki(100e-6, 200e-6, 400e-15, 50e-15) == pytest.approx(107.715e-15, rel=1e-4)


def test_swapped_transconductances_are_seen():
    # gm1,2 and gm5 swapped changes CkI by a factor of 2
    normal = cki(100e-6, 200e-6, 400e-15, 50e-15)
    swapped = cki(200e-6, 100e-6, 400e-15, 50e-15)
    assert swapped / normal == pytest.approx(2.0, rel=1e-9)


def test_capacitances_enter_as_a_product():
    assert cki(100e-6, 200e-6, 800e-15, 25e-15) == pytest.approx(cki(100e-6, 200e-6, 400e-15, 50e-15))


def test_nonpositive_input_fails():
    with pytest.raises(ValueError, match="gm5"):
        cki(100e-6, 0.0, 400e-15, 50e-15)


def write_log(folder, drop=None):
    lines = []
    for stage in ("xs1", "xs2"):
        for name, value in (("gm12_us", 100), ("gm5_us", 200), ("gm9_us", 200), ("c1_ff", 50),
                            ("cp_ff", 400), ("ck_ff", 120), ("beta", 0.4), ("ap_pole_mhz", 1000)):
            if f"{stage}_{name}" != drop:
                lines.append(f"{stage}_{name} = {value}")
    (folder / "run.log").write_text("some ngspice output\n" + "\n".join(lines) + "\n")


def test_main_prints_each_stage(tmp_path, capsys):
    write_log(tmp_path)
    main(str(tmp_path))
    out = capsys.readouterr().out
    assert "xs1_cki_ff = 107.72" in out
    assert "xs2_cki_ff = 107.72" in out


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, drop="xs2_c1_ff")
    with pytest.raises(ValueError, match="xs2_c1_ff"):
        main(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(str(tmp_path))


# ---------------------------------------------------------------- the model

def test_far_poles_leave_one_pole_and_its_crossover():
    # a fast buffer and a tiny C1 leave the dominant pole alone: margin near
    # 90 degrees and crossover at beta gm1,2 / (2 pi Ck)
    margin, crossover = loop_margin(100e-6, 10e-3, 100e-3, 1e-18, 400e-15, 200e-15, beta=0.5)
    assert margin == pytest.approx(90, abs=2)
    assert crossover == pytest.approx(0.5 * 100e-6 / (2 * math.pi * 200e-15), rel=0.05)


def test_half_the_feedback_halves_the_crossover_and_raises_the_margin():
    full = loop_margin(100e-6, 200e-6, 200e-6, 50e-15, 400e-15, 100e-15, beta=1.0)
    half = loop_margin(100e-6, 200e-6, 200e-6, 50e-15, 400e-15, 100e-15, beta=0.5)
    assert half[1] < 0.6 * full[1]
    assert half[0] > full[0] + 5


def test_buffer_node_capacitance_costs_margin():
    bare, _ = loop_margin(100e-6, 200e-6, 200e-6, 50e-15, 400e-15, 100e-15)
    loaded, _ = loop_margin(100e-6, 200e-6, 200e-6, 50e-15, 400e-15, 100e-15, cap=100e-15)
    assert loaded < bare - 3


def test_ck_for_margin_gives_that_margin_and_rises_with_it():
    ck60 = ck_for_margin(60, 100e-6, 200e-6, 200e-6, 50e-15, 400e-15)
    ck70 = ck_for_margin(70, 100e-6, 200e-6, 200e-6, 50e-15, 400e-15)
    assert loop_margin(100e-6, 200e-6, 200e-6, 50e-15, 400e-15, ck60)[0] == pytest.approx(60, abs=0.1)
    assert ck70 > ck60


def test_model_rejects_a_bad_input():
    with pytest.raises(ValueError, match="gm9"):
        loop_margin(100e-6, 200e-6, -1.0, 50e-15, 400e-15, 100e-15)
    with pytest.raises(ValueError, match="cap"):
        loop_margin(100e-6, 200e-6, 200e-6, 50e-15, 400e-15, 100e-15, cap=-1e-15)


def test_main_prints_the_model_figures(tmp_path, capsys):
    write_log(tmp_path)
    main(str(tmp_path))
    out = capsys.readouterr().out
    for name in ("model_unity_pm_at_cki_deg", "model_unity_ck_ff", "model_mdac_pm_deg",
                 "model_mdac_crossover_mhz", "model_mdac_ck_ff"):
        assert f"xs1_{name} = " in out
