# ============================================================================
# lanebits.py  -  raw comparator bits to aligned 6-bit codes
# ============================================================================

import numpy as np

from herpipe.settling import falling_edges, rising_edges

BITS = ("b1hi", "b1lo", "b2hi", "b2lo", "b3hi", "b3lo",
        "b4hi", "b4lo", "fhi", "fmid", "flo")

# capture edges of each bit group, counted from the stage-1 sample
# A comparator holds its decision only while its latch clock is high, so the
# latch1 group (stages 1 and 3, flash) is captured on clk rising and the
# latch2 group (stages 2 and 4) on clk falling, each near the end of its
# window. Stage 1's bits meet the first rising edge after its sample.
CAPTURE = {
    "b1": ("rise", 1),
    "b2": ("fall", 1),
    "b3": ("rise", 2),
    "b4": ("fall", 2),
    "f":  ("rise", 3),
}

# bits are read this long before their capture edge, the setup time of
# sg13g2_dfrbp_1 at the slow library's worst slews (0.84 ns), rounded up
SETUP_S = 1.0e-9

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
    """0 or 1 for each read time, from the wave interpolated there."""
    if np.any(read_times < time[0]) or np.any(read_times > time[-1]):
        raise ValueError("a read time lies outside the recorded waves")
    level = np.interp(read_times, time, wave) / vdd
    undecided = (level > LOW_LEVEL) & (level < HIGH_LEVEL)
    if np.any(undecided):
        first = read_times[np.argmax(undecided)]
        raise ValueError(f"bit undecided at {first * 1e9:.2f} ns")
    return (level >= HIGH_LEVEL).astype(int)


def capture_times(time, clock, sample_times, vdd):
    """Capture edge of each bit group for every stage-1 sample time."""
    edges = {"rise": rising_edges(time, clock, vdd / 2),
             "fall": falling_edges(time, clock, vdd / 2)}
    captures = {}
    for group, (kind, count) in CAPTURE.items():
        times = []
        for sample in sample_times:
            # rising and falling edges alternate from the first rise on
            start = edges["rise"][edges["rise"] > sample]
            if start.size == 0:
                raise ValueError(f"no clk edge after {sample * 1e9:.2f} ns")
            later = edges[kind][edges[kind] >= start[0]]
            if later.size < count:
                raise ValueError(f"clk ends before the capture of {group}")
            times.append(later[count - 1])
        captures[group] = np.array(times)
    return captures


def lane_codes(time, waves, record):
    """Codes of the samples that stage 1 took at first_sample onwards."""
    missing = [name for name in BITS + ("clk",) if name not in waves]
    if missing:
        raise ValueError(f"waves lack {', '.join(missing)}")

    period = record["period_s"]
    numbers = np.arange(int(record["first_sample"]),
                        int(record["first_sample"]) + int(record["samples"]))
    sample_times = record["first_fall_s"] + numbers * period
    captures = capture_times(time, waves["clk"], sample_times, record["vdd"])

    def bits(name, group):
        return logic_levels(time, waves[name], captures[group] - SETUP_S, record["vdd"])

    decisions = [bits(f"b{stage}hi", f"b{stage}") + bits(f"b{stage}lo", f"b{stage}") - 1
                 for stage in (1, 2, 3, 4)]
    flash = bits("fhi", "f") + bits("fmid", "f") + bits("flo", "f")
    return 30 + 16 * decisions[0] + 8 * decisions[1] + 4 * decisions[2] + 2 * decisions[3] + flash


def hold_window(time, waves, record):
    """Least time from a capture edge until a bit of its group next changes.

    A raw bit falls when its comparator resets, after its capture edge, so
    the hold margin of the capturing flip-flop is this less its hold time.
    """
    period = record["period_s"]
    numbers = np.arange(int(record["first_sample"]),
                        int(record["first_sample"]) + int(record["samples"]))
    sample_times = record["first_fall_s"] + numbers * period
    captures = capture_times(time, waves["clk"], sample_times, record["vdd"])
    least = np.inf
    for name in BITS:
        group = name[:2] if name[0] == "b" else "f"
        wave = waves[name]
        changes = np.sort(np.concatenate([rising_edges(time, wave, record["vdd"] / 2),
                                          falling_edges(time, wave, record["vdd"] / 2)]))
        for edge in captures[group]:
            after = changes[changes >= edge]
            if after.size:
                least = min(least, after[0] - edge)
    if not np.isfinite(least):
        raise ValueError("no bit changes after a capture edge")
    return least


def max_code_error(codes, expected):
    """Largest code error magnitude against the expected codes."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.shape != expected.shape or codes.size == 0:
        raise ValueError(f"{codes.size} codes for {expected.size} expected")
    return int(np.max(np.abs(codes - expected)))
