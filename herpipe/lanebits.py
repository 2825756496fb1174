# ============================================================================
# lanebits.py  -  raw comparator bits to aligned 6-bit codes
# ============================================================================

import numpy as np

BITS = ("b1hi", "b1lo", "b2hi", "b2lo", "b3hi", "b3lo",
        "b4hi", "b4lo", "fhi", "fmid", "flo")

# delay from a stage-1 sample to the middle of each bit group's valid window,
# in clock periods
# A comparator holds its decision only while its latch clock is high, which
# is the half period after its sample.
READ_DELAY = {
    "b1": 0.25,
    "b2": 0.75,
    "b3": 1.25,
    "b4": 1.75,
    "f":  2.25,
}

# logic levels as a share of vdd; anything between is undecided
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7


def read_waves(path):
    """Time and named columns from an ngspice wrdata file with one time scale."""
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: first line is not a wrdata header")

    names = [column[2:-1] if column.startswith("v(") else column
             for column in header[1:]]
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header) or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(header)} names")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


RECORD_KEYS = ("period_s", "first_fall_s", "first_sample", "samples", "vdd")


def read_record(path, keys=RECORD_KEYS):
    """Key and value pairs written by the bench, one pair a line."""
    record = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            record[fields[0]] = float(fields[1])
    for key in keys:
        if key not in record:
            raise ValueError(f"{path}: no {key}")
    return record


def logic_levels(time, wave, read_times, vdd):
    """0 or 1 for each read time; the wave must have a point near each."""
    spacing = np.median(np.diff(time))
    index = np.searchsorted(time, read_times)
    index = np.clip(index, 1, time.size - 1)
    nearer_left = (read_times - time[index - 1]) < (time[index] - read_times)
    index = np.where(nearer_left, index - 1, index)
    if np.any(np.abs(time[index] - read_times) > spacing):
        raise ValueError("a read time lies outside the recorded waves")

    level = wave[index] / vdd
    undecided = (level > LOW_LEVEL) & (level < HIGH_LEVEL)
    if np.any(undecided):
        first = read_times[np.argmax(undecided)]
        raise ValueError(f"bit undecided at {first * 1e9:.2f} ns")
    return (level >= HIGH_LEVEL).astype(int)


def lane_codes(time, waves, record):
    """Codes of the samples that stage 1 took at first_sample onwards."""
    missing = [name for name in BITS if name not in waves]
    if missing:
        raise ValueError(f"waves lack {', '.join(missing)}")

    period = record["period_s"]
    numbers = np.arange(int(record["first_sample"]),
                        int(record["first_sample"]) + int(record["samples"]))
    sample_times = record["first_fall_s"] + numbers * period

    def bits(name, group):
        return logic_levels(time, waves[name], sample_times + READ_DELAY[group] * period,
                            record["vdd"])

    decisions = [bits(f"b{stage}hi", f"b{stage}") + bits(f"b{stage}lo", f"b{stage}") - 1
                 for stage in (1, 2, 3, 4)]
    flash = bits("fhi", "f") + bits("fmid", "f") + bits("flo", "f")
    return 30 + 16 * decisions[0] + 8 * decisions[1] + 4 * decisions[2] + 2 * decisions[3] + flash


def max_code_error(codes, expected):
    """Largest code error magnitude against the expected codes."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.shape != expected.shape or codes.size == 0:
        raise ValueError(f"{codes.size} codes for {expected.size} expected")
    return int(np.max(np.abs(codes - expected)))
