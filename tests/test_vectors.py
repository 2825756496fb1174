# ============================================================================
# test_vectors.py  -  logic bench vectors from the model's code equation
# ============================================================================

from pathlib import Path

import pytest

from herpipe.lanebits import BITS
from herpipe.model.vectors import (HEADER, expected_code, ideal_bits, lines,
                                   read_vectors, samples)
from herpipe.residue import code_centre

COMMITTED = Path(__file__).parent / "cases" / "logic_vectors.txt"


def bits_of(text):
    return dict(zip(BITS, (int(field) for field in text.split())))


def test_known_vector():
    # s = 1, 2, 0, 1 and F = 2 give 16 + 16 + 0 + 2 + 2
    assert expected_code(bits_of("1 0 1 1 0 0 0 1 1 0 1")) == 36
    assert expected_code(bits_of("0 1 0 1 0 1 0 1 0 1 1")) == 32
    assert expected_code(bits_of("0 0 0 0 0 0 0 0 0 0 0")) == 0
    assert expected_code(bits_of("1 1 1 1 1 1 1 1 1 1 1")) == 63


def test_stage_weights_not_swapped():
    low_stage1 = bits_of("0 1 0 0 0 0 0 0 0 0 0")
    low_stage4 = bits_of("0 0 0 0 0 0 0 1 0 0 0")
    assert expected_code(low_stage1) == 16
    assert expected_code(low_stage4) == 2


def test_ideal_lane_gives_each_code_centre():
    for value in range(64):
        assert expected_code(ideal_bits(code_centre(value))) == value
    assert ideal_bits(0.3)["b1hi"] == 1
    assert ideal_bits(-0.3)["b1lo"] == 0


def test_coverage():
    rows = samples()
    assert {expected_code(bits) for bits in rows} == set(range(64))
    for stage in (1, 2, 3, 4):
        pairs = {(bits[f"b{stage}hi"], bits[f"b{stage}lo"]) for bits in rows}
        assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert len({(bits["fhi"], bits["fmid"], bits["flo"]) for bits in rows}) == 8
    assert len(rows) >= 500


def test_committed_copy_is_current():
    assert COMMITTED.read_text().splitlines() == lines()
    rows = read_vectors(COMMITTED)
    assert len(rows) == len(samples())
    assert all(expected_code(bits) == value for bits, value in rows)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_vectors(tmp_path / "logic_vectors.txt")


@pytest.mark.parametrize("body", [
    "",
    "0 0 0 0 0 0 0 0 0 0 0\n",
    "0 0 0 0 0 0 0 0 0 0 0 0 0\n",
    "0 0 0 0 x 0 0 0 0 0 0 0\n",
    "0 0 0 2 0 0 0 0 0 0 0 4\n",
    "0 0 0 0 0 0 0 0 0 0 0 64\n",
    "0 0 0 0 0 0 0 0 0 0 0 -1\n",
])
def test_garbled_file(tmp_path, body):
    path = tmp_path / "logic_vectors.txt"
    path.write_text(HEADER + "\n" + body)
    with pytest.raises(ValueError):
        read_vectors(path)


def test_header_required(tmp_path):
    path = tmp_path / "logic_vectors.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        read_vectors(path)
