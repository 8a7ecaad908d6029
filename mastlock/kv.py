"""Kv from two count-mode captures."""

import csv
import math
import sys

import numpy as np

from mastlock.measure import MeasureError, crossings

# Count mode as the datasheet states it
READY_US = 70.0
BITS = 12
REF_HZ = 8e6
WINDOW_PERIODS = 512
HEADER = ["time", "cks", "data"]


class CaptureError(MeasureError):
    """A capture or a pair of levels that cannot give a trustworthy Kv."""


def read_capture(path):
    """Time, CKS and DATA of a digitiser's CSV capture."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}") from error
    if not rows or [cell.strip().lower() for cell in rows[0]] != HEADER:
        raise CaptureError(f"{path}: the first line is not the header {','.join(HEADER)}")

    # rows
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(HEADER):
            raise CaptureError(f"{path}, line {number}: {len(row)} cells, not {len(HEADER)}")
        try:
            cells = [float(cell) for cell in row]
        except ValueError as error:
            raise CaptureError(f"{path}, line {number}: {error}") from error
        if not all(math.isfinite(cell) for cell in cells):
            raise CaptureError(f"{path}, line {number}: a cell is not finite")
        values.append(cells)
    if len(values) < 2:
        raise CaptureError(f"{path}: fewer than two samples")
    table = np.array(values)
    time = table[:, 0]
    bad = np.nonzero(np.diff(time) <= 0)[0]
    if len(bad):
        raise CaptureError(f"{path}, line {bad[0] + 3}: time does not increase")
    return time, table[:, 1], table[:, 2]


def check_code(code):
    """Refuse a counter that is stuck or has overflowed."""
    if code <= 0 or code >= 2**BITS - 1:
        raise CaptureError(f"code {code}: the counter is stuck or has overflowed")
    return code


def decode(time, cks, data, ready_us=READY_US, entry=None):
    """The 12-bit code shifted out MSB first, one bit a CKS rise, read at the next fall.

    entry is the time of the entry to count mode, by default the first sample.
    """
    time = np.asarray(time, dtype=float)
    cks = np.asarray(cks, dtype=float)
    data = np.asarray(data, dtype=float)
    if not (len(time) == len(cks) == len(data)) or len(time) < 2:
        raise CaptureError("time, CKS and DATA differ in length or hold under two samples")

    # threshold at half the CKS high level
    peak = float(np.max(cks))
    if peak <= 0:
        raise CaptureError("CKS never rises")
    threshold = float(np.median(cks[cks > peak / 2])) / 2
    entry = time[0] if entry is None else float(entry)
    if not time[0] <= entry < time[-1]:
        raise CaptureError(f"the entry to count mode at {entry:g} s lies outside the record")
    start = np.searchsorted(time, entry)
    if cks[start] > threshold:
        raise CaptureError("CKS is high at the entry to count mode, where it stays low until the count "
                           "is ready: CKS inverted, or a capture on the swapped edge")

    # edges after the wait
    rises = crossings(time[start:], cks[start:], threshold, "rise")
    falls = crossings(time[start:], cks[start:], threshold, "fall")
    ready = entry + ready_us * 1e-6
    early = rises[rises < ready]
    if len(early):
        raise CaptureError(f"CKS rises {(early[0] - entry) * 1e6:.3g} us after entry, "
                           f"before the count is ready at {ready_us:g} us")
    if len(rises) < BITS:
        raise CaptureError(f"{len(rises)} CKS rising edges after the wait, fewer than {BITS}")
    reads = []
    for rise in rises[:BITS]:
        after = falls[falls > rise]
        if not len(after):
            raise CaptureError("the capture ends before the falling edge of the last bit")
        reads.append(after[0])

    # DATA may change only while CKS is high
    # Each change is judged at the first sample after it, so a digitiser step that holds both a CKS rise
    # and the change of DATA behind it still reads as a change while CKS is high.
    last = np.searchsorted(time, reads[-1])
    above = data > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0] + 1
    changes = changes[(time[changes] > rises[0]) & (changes <= last)]
    low = changes[cks[changes] < threshold]
    if len(low):
        raise CaptureError(f"DATA changes {(time[low[0]] - entry) * 1e6:.6g} us after entry while CKS is low: "
                           "a capture on the swapped CKS edge")

    # bits, MSB first
    bits = np.interp(reads, time, data) > threshold
    code = 0
    for bit in bits:
        code = 2 * code + int(bit)
    return check_code(code)


def frequency_hz(code):
    """VCO frequency of a count over the 512-period REF window."""
    return check_code(int(code)) * REF_HZ / WINDOW_PERIODS


def kv_hz_per_v(f1, v1, f2, v2):
    """Kv from two frequencies at two ATEST levels; it must be positive."""
    if v1 == v2:
        raise CaptureError(f"both captures are at ATEST = {v1:g} V")
    kv = (f2 - f1) / (v2 - v1)
    if kv <= 0:
        raise CaptureError(f"the frequency falls from {f1:g} Hz to {f2:g} Hz as ATEST rises "
                           f"from {min(v1, v2):g} V to {max(v1, v2):g} V: levels swapped")
    return kv


def main(arguments):
    if len(arguments) != 4:
        raise CaptureError("usage: python3 -m mastlock.kv FILE1 V1 FILE2 V2")
    try:
        levels = [float(arguments[1]), float(arguments[3])]
    except ValueError as error:
        raise CaptureError(f"ATEST level: {error}") from error
    codes = [decode(*read_capture(path)) for path in arguments[0::2]]
    frequencies = [frequency_hz(code) for code in codes]
    kv = kv_hz_per_v(frequencies[0], levels[0], frequencies[1], levels[1])
    for index, (code, frequency) in enumerate(zip(codes, frequencies), start=1):
        print(f"code_{index} = {code}")
        print(f"frequency_{index}_mhz = {frequency / 1e6:.6g}")
    print(f"kv_mhz_per_v = {kv / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"kv: {error}", file=sys.stderr)
        sys.exit(1)
