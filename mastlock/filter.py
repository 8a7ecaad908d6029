"""Hold time constant of the data filter from the filter bench."""

import os
import sys
from pathlib import Path

import numpy as np

from mastlock import measure

# Timeline of bench/filter.sp
HOLD_START = 30e-6
BIT_TIME = 5e-6
BEFORE_EDGE = 20e-9
LEAST_CLOCKS = 100

COLUMNS = ["v(dat)", "v(avg)", "v(cks)"]


def figures(path, vdd):
    """Hold time constant and final offset from AVG's approach to a held DAT."""
    time, wave = measure.read_table(path, COLUMNS)
    half = vdd / 2
    edges, avg = measure.before_edges(time, wave["v(avg)"], wave["v(cks)"], half, HOLD_START,
                                      BEFORE_EDGE)
    if len(edges) < LEAST_CLOCKS:
        raise measure.MeasureError(f"{len(edges)} clocks in the hold, fewer than {LEAST_CLOCKS}")
    period = float(np.median(np.diff(edges)))
    if abs(period / BIT_TIME - 1) > 0.01:
        raise measure.MeasureError(f"the clock period is {period:.6g} s, not {BIT_TIME} s")
    dat = measure.sample(time, wave["v(dat)"], edges - BEFORE_EDGE)
    if np.ptp(dat) > 1e-3:
        raise measure.MeasureError(f"DAT moved {np.ptp(dat) * 1e3:.3g} mV during the hold")
    clocks, final = measure.hold_fit(avg)
    return {"hold_tau_us": clocks * period * 1e6,
            "hold_offset_mv": (final - float(np.mean(dat))) * 1e3}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder / "filter.txt", vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"filter: {error}", file=sys.stderr)
        sys.exit(1)
