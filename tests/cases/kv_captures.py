"""Count-mode captures for tests/test_kv.py."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.2
PERIOD = 100e-9
EDGE = 2e-9
CLOCK_TO_DATA = 8e-9
STEP = 10e-9
FIRST_RISE = 75e-6


def ramp(time, edges, start_low=True):
    """A 0 to VDD wave that toggles at each edge time with 2 ns linear edges."""
    level = np.zeros_like(time) if start_low else np.full_like(time, VDD)
    for index, edge in enumerate(edges):
        rising = (index % 2 == 0) == start_low
        step = np.clip((time - edge) / EDGE, 0, 1) * VDD
        level = level + (step if rising else -step)
    return level


def capture(code, rises=13, shift_on="rise", invert=False, first_rise=FIRST_RISE, bits=12):
    """Time, CKS and DATA of one read-out, sampled sparsely during the wait."""
    rise_times = first_rise + PERIOD * np.arange(rises)
    fall_times = rise_times + PERIOD / 2
    clock_edges = np.sort(np.concatenate([rise_times, fall_times]))
    wait = np.arange(0, first_rise - 1e-6, 5e-6)
    readout = np.arange(first_rise - 1e-6, rise_times[-1] + PERIOD, STEP)
    time = np.concatenate([wait, readout])
    cks = ramp(time, clock_edges)
    if invert:
        cks = VDD - cks

    # DATA after each shift edge, MSB first, low after the last bit
    shifts = rise_times if shift_on == "rise" else fall_times
    levels = [(code >> (bits - 1 - index)) & 1 for index in range(bits)] + [0]
    levels = levels[:len(shifts)]
    data = np.zeros_like(time)
    previous = 0
    for shift, level in zip(shifts, levels):
        if level != previous:
            step = np.clip((time - shift - CLOCK_TO_DATA) / EDGE, 0, 1) * VDD
            data = data + (step if level else -step)
        previous = level
    return time, cks, data


def rows(time, cks, data):
    return [f"{t:.9e},{c:.4f},{d:.4f}" for t, c, d in zip(time, cks, data)]


def write(name, lines, header=True):
    text = ("time,cks,data\n" if header else "") + "\n".join(lines) + "\n"
    (HERE / name).write_text(text)
    print(f"wrote {name}, {len(lines)} rows", file=sys.stderr)


def main():
    # known answers: 6 and 10 MHz, Kv 10 MHz/V between 0.3 V and 0.7 V
    write("kv_384.csv", rows(*capture(384)))
    write("kv_640.csv", rows(*capture(640)))

    # a code that a read shifted by one bit halves or doubles
    write("kv_1000.csv", rows(*capture(1000)))

    # swapped edge
    write("kv_falling_shift.csv", rows(*capture(640, shift_on="fall")))
    write("kv_inverted_cks.csv", rows(*capture(640, invert=True)))

    # stuck or overflowed counter
    write("kv_code_0.csv", rows(*capture(0)))
    write("kv_code_4095.csv", rows(*capture(4095)))

    # truncated
    write("kv_truncated.csv", rows(*capture(640, rises=8)))
    write("kv_early_edge.csv", rows(*capture(640, first_rise=40e-6)))

    # garbled
    good = rows(*capture(640))
    write("kv_no_header.csv", good, header=False)
    bad_cell = list(good)
    bad_cell[40] = bad_cell[40].split(",")[0] + ",0.0000,1.2O00"
    write("kv_bad_cell.csv", bad_cell)
    backwards = list(good)
    backwards[50], backwards[51] = backwards[51], backwards[50]
    write("kv_time_backwards.csv", backwards)


if __name__ == "__main__":
    main()
