# ============================================================================
# test_compensation.py  -  CkI expression and its inputs
# ============================================================================

import pytest

from herpipe.compensation import cki, main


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
        for name, value in (("gm12_us", 100), ("gm5_us", 200), ("c1_ff", 50), ("cp_ff", 400)):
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
