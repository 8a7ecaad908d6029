"""Slicer offset, walk and current from the slicer bench."""

import os
import sys
from pathlib import Path

import numpy as np

from mastlock import measure

# Timeline of bench/slicer.sp
WALK_START = 3e-6
# an odd count, so the first and last reads see DAT on the same side
WALK_CLOCKS = 15
OFFSET_START = 85e-6
RAMP = (88e-6, 208e-6)
READ_DELAY = 1e-6
BEFORE_EDGE = 20e-9

COLUMNS = ["v(dat)", "v(avg)", "v(out)", "v(clk)", "i(vdds)"]


def offset(time, dat, avg, out, clock, threshold, first):
    """DAT - AVG midway between the last clock rise read low and the first read high.

    Each decision is read a delay after its rise. The first rise must read low, so that the
    ramp, not the start, sets the answer. The midpoint reads the ramp's step as +-half a step
    about the trip point, with no bias of half a step upwards.
    """
    edges = measure.crossings(time, clock, threshold, "rise")
    edges = edges[(edges >= first) & (edges + READ_DELAY <= time[-1])]
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} clock rises on the ramp")
    high = np.nonzero(measure.sample(time, out, edges + READ_DELAY) > threshold)[0]
    if len(high) == 0:
        raise measure.MeasureError("OUT never read high on the ramp")
    if high[0] == 0:
        raise measure.MeasureError("OUT read high before the ramp")
    pair = edges[high[0] - 1:high[0] + 1]
    difference = measure.sample(time, dat, pair) - measure.sample(time, avg, pair)
    return float(np.mean(difference))


def figures(path, vdd):
    """Offset in mV, walk in uV a clock and mean current in uA."""
    time, wave = measure.read_table(path, COLUMNS)
    half = vdd / 2
    result = {}
    result["offset_mv"] = offset(time, wave["v(dat)"], wave["v(avg)"], wave["v(out)"],
                                 wave["v(clk)"], half, OFFSET_START) * 1e3

    # The input alternates about AVG, so the hold's pull cancels in pairs of clocks.
    edges = measure.crossings(time, wave["v(clk)"], half, "rise")
    edges = edges[edges >= WALK_START]
    if len(edges) < WALK_CLOCKS or edges[WALK_CLOCKS - 1] > OFFSET_START:
        raise measure.MeasureError("too few clock rises for the walk")
    result["walk_uv"] = measure.walk_per_clock(time, wave["v(avg)"], wave["v(clk)"], half,
                                               WALK_START, WALK_CLOCKS, BEFORE_EDGE) * 1e6

    result["i_ua"] = -measure.average(time, wave["i(vdds)"], *RAMP) * 1e6
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder / "slicer.txt", vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"slicer: {error}", file=sys.stderr)
        sys.exit(1)
