"""herpipe/merge.py: parallel fingers into one device, junctions kept."""

import pytest

from herpipe.merge import merge, main, value

HEAD = ".subckt amp a b c vdd vss\n"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_two_fingers_either_way_round_make_one_device_with_their_junctions():
    text = HEAD + (
        "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=1u\n"
        "X2 vss b a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=1u\n"
        "C1 a vss 1f\n.ends\n")
    lines, fingers, kept, dropped = merge(text)
    (words,) = devices(lines)
    p = params(words)
    assert (fingers, kept, dropped) == (2, 1, 0)
    assert words[1:5] == ["a", "b", "vss", "vss"] and p["m"] == "2"
    # net a: 1p + 5p over two fingers; net vss: 2p + 3p
    assert value(p["ad"]) == pytest.approx(3e-12)
    assert value(p["as"]) == pytest.approx(2.5e-12)
    assert value(p["pd"]) == pytest.approx(8e-6)
    assert value(p["ps"]) == pytest.approx(7e-6)
    assert "C1 a vss 1f" in lines


def test_a_different_gate_or_length_stays_apart():
    text = HEAD + (
        "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n"
        "X2 a c vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n"
        "X3 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=2u\n.ends\n")
    lines, fingers, kept, dropped = merge(text)
    assert (fingers, kept, dropped) == (3, 3, 0)
    assert all(params(words)["m"] == "1" for words in devices(lines))


def test_a_dummy_shorted_to_its_rail_is_dropped_and_one_on_a_signal_is_kept():
    text = HEAD + (
        "X1 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n"
        "X2 a vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n.ends\n")
    lines, fingers, kept, dropped = merge(text)
    assert (fingers, kept, dropped) == (2, 1, 1)
    assert devices(lines)[0][1] == "a"


def test_existing_multipliers_add():
    text = HEAD + (
        "X1 a b vss vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u m=3\n"
        "X2 a b vss vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n.ends\n")
    lines, _, _, _ = merge(text)
    (words,) = devices(lines)
    assert params(words)["m"] == "4"
    assert value(params(words)["ad"]) == pytest.approx(1e-12)


@pytest.mark.parametrize("line", [
    "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u",      # no l
    "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u junk",
    "X1 a b vss vss sg13_lv_nmos ad=1q pd=4u as=1p ps=4u w=1u l=1u",  # bad number
    "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u m=1.5",
])
def test_a_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge(HEAD + line + "\n.ends\n")


def test_a_missing_or_transistorless_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "caps.spice"
    empty.write_text(HEAD + "C1 a vss 1f\n.ends\n")
    with pytest.raises(SystemExit):
        main(["merge", str(empty), str(tmp_path / "out.spice")])
