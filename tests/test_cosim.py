# ============================================================================
# test_cosim.py  -  codes read from the correction logic's outputs
# ============================================================================

import numpy as np
import pytest

from herpipe import cosim
from herpipe.lanebits import read_record, read_waves
from test_lanebits import CENTRES, FIRST_FALL, PERIOD, STEP, VDD, write_lane

# outputs change this long after the clk rise that registers them
OUTPUT_DELAY = 1e-9


def write_logic(path, codes, first_sample, order=cosim.CODE_BITS, valid_from=0, level=None):
    """Outputs of an ideal logic that gives the codes of samples first_sample onwards."""
    time = np.arange(0, (first_sample + len(codes) + 6) * PERIOD, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    value = np.zeros(time.size, dtype=int)
    valid = np.zeros(time.size)
    for offset, code in enumerate(codes):
        # sample n is taken at (n + 1.5) periods, so its fourth rise is at n + 5
        edge = (first_sample + offset + 5) * PERIOD + OUTPUT_DELAY
        held = (time >= edge) & (time < edge + PERIOD)
        value[held] = code
        valid[held] = VDD * (offset >= valid_from)
    columns = {"clk": clock}
    for weight, name in enumerate(reversed(order)):
        columns[name] = VDD * ((value >> weight) & 1)
    columns["valid"] = valid
    if level:
        name, at = level
        columns[name][np.abs(time - at) < 0.5e-9] = 0.5 * VDD

    header = "time " + " ".join(f"v({name})" for name in columns)
    np.savetxt(path / "logic.txt", np.column_stack([time] + list(columns.values())),
               header=header, comments=" ")


def read_logic(path):
    time, waves = read_waves(path / "logic.txt")
    return cosim.logic_codes(time, waves, read_record(path / "record.txt"))


def figures(path, capsys):
    cosim.main(str(path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


def test_ramp_from_the_logic_matches(tmp_path, capsys):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, range(64), first_sample=3)
    result = figures(tmp_path, capsys)
    assert result["max_code_error_lsb"] == 0
    assert result["mismatches"] == 0
    assert result["codes"] == 64
    # stage 1 samples at FIRST_FALL past a whole period; the code is registered at its fourth rise
    assert result["latency_ns"] == pytest.approx(1e9 * (3.5 * PERIOD - (FIRST_FALL - 1.5 * PERIOD)),
                                                 abs=1e9 * STEP)
    saved = np.loadtxt(tmp_path / "codes.txt", dtype=int)
    assert list(saved[:, 2]) == list(range(64))


def test_codes_read_in_order(tmp_path):
    codes = [5, 40, 63, 0, 17]
    write_lane(tmp_path, CENTRES[:5], first_sample=4)
    write_logic(tmp_path, codes, first_sample=4)
    logic, _ = read_logic(tmp_path)
    assert list(logic) == codes


@pytest.mark.parametrize("codes", [[0] + list(range(63)), list(range(1, 64)) + [63]],
                         ids=["late", "early"])
def test_logic_a_sample_off_is_caught(tmp_path, capsys, codes):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, codes, first_sample=3)
    result = figures(tmp_path, capsys)
    # the ideal ramp alone sees only 1 LSB
    assert result["max_code_error_lsb"] == 1
    assert result["mismatches"] == 63


def test_reversed_bit_order_is_caught(tmp_path, capsys):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, range(64), first_sample=3, order=cosim.CODE_BITS[::-1])
    result = figures(tmp_path, capsys)
    assert result["max_code_error_lsb"] >= 8
    assert result["mismatches"] >= 32


def test_mismatches_in_either_order():
    assert cosim.compare([0, 1, 3, 3], [0, 1, 2, 3])["mismatches"] == 1
    assert cosim.compare([0, 1, 2, 3], [0, 1, 3, 3])["mismatches"] == 1
    assert cosim.compare([0, 3, 2, 3], [0, 1, 2, 3])["max_code_error_lsb"] == 2
    assert cosim.compare([0, 1, 2, 1], [0, 1, 2, 3])["max_code_error_lsb"] == 2


def test_no_codes_fails():
    with pytest.raises(ValueError):
        cosim.compare([], [])


def test_length_mismatch_fails():
    with pytest.raises(ValueError):
        cosim.compare([0, 1, 2], [0, 1])


def test_record_without_samples_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, range(64), first_sample=3)
    record = (tmp_path / "record.txt").read_text()
    (tmp_path / "record.txt").write_text(record.replace("samples 64", "samples 0"))
    with pytest.raises(ValueError, match="no samples"):
        read_logic(tmp_path)


def test_valid_low_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, range(64), first_sample=3, valid_from=2)
    with pytest.raises(ValueError, match="valid"):
        read_logic(tmp_path)


def test_undecided_output_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    read_at = (3 + 10 + 5.5) * PERIOD
    write_logic(tmp_path, range(64), first_sample=3, level=("code2", read_at))
    with pytest.raises(ValueError, match="undecided"):
        read_logic(tmp_path)


def test_record_longer_than_the_run_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, range(60), first_sample=3)
    with pytest.raises(ValueError, match="clk ends"):
        read_logic(tmp_path)


def test_missing_logic_file_fails(tmp_path, capsys):
    write_lane(tmp_path, CENTRES, first_sample=3)
    with pytest.raises(OSError):
        cosim.main(str(tmp_path))


def test_missing_output_column_fails(tmp_path):
    write_lane(tmp_path, CENTRES, first_sample=3)
    write_logic(tmp_path, range(64), first_sample=3)
    lines = (tmp_path / "logic.txt").read_text().splitlines()
    trimmed = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "logic.txt").write_text("\n".join(trimmed) + "\n")
    with pytest.raises(ValueError, match="valid"):
        read_logic(tmp_path)


def test_garbled_logic_file_fails(tmp_path, capsys):
    write_lane(tmp_path, CENTRES, first_sample=3)
    (tmp_path / "logic.txt").write_text("time v(clk)\n0 0\n1e-9 oops\n")
    with pytest.raises(ValueError):
        cosim.main(str(tmp_path))
