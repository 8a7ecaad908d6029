"""VCO tuning figures from the vco bench."""

import os
import sys
from pathlib import Path

import numpy as np

from mastlock import measure

# Timeline of bench/vco.sp
ENABLE = 0.5e-6
DISABLED = (0.2e-6, 0.45e-6)
FIRST_START = 7e-6
FIRST_END = 8.5e-6
SETTLE = 0.2e-6
# Each window must hold four rises at every corner. At slow_cold the four lowest grid levels
# run near 3 MHz and get 1.4 us windows, the next three 4.7 to 7 MHz and get 1 us, and the
# grid from VDD/2 up runs over 7.7 MHz and gets 0.7 us.
STEPS = (1.6e-6,) * 4 + (1.2e-6,) * 3 + (0.9e-6,) * 9
# The range deck's one step spans the whole range, and the ring rings for about 0.5 us after it.
RANGE_STEPS = (1.5e-6,)
RANGE_SETTLE = 0.7e-6
CENTRE = 8
CARRIER = 8e6
FLAT = 5e-3
LEAST_EDGES = 4

COLUMNS = ["v(out)", "v(ctrl)", "v(vdd)", "i(vivco)"]


def windows(steps=STEPS, settle=SETTLE):
    """Measuring window of each control level: the bottom one, the grid, the top one.

    steps are the lengths of the levels after the first, each measured from settle after its
    start. The range deck, bench/vco_range.sp, has only the bottom and the top, so it takes
    RANGE_STEPS and RANGE_SETTLE.
    """
    spans = [(FIRST_START, FIRST_END)]
    start = FIRST_END
    for step in steps:
        # rounded to the picosecond, so the last window ends on the record's last point
        spans.append((round(start + settle, 12), round(start + step, 12)))
        start = round(start + step, 12)
    return spans


def levels(time, out, ctrl, supply, threshold, spans=None):
    """Control level, frequency and mean supply current in each window, over whole periods."""
    edges = measure.crossings(time, out, threshold, "rise")
    result = []
    for start, stop in spans or windows():
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < LEAST_EDGES:
            raise measure.MeasureError(f"the VCO gave {len(inside)} edges from {start:.3g} to {stop:.3g} s")
        grid = (time >= start) & (time <= stop)
        if np.ptp(ctrl[grid]) > FLAT:
            raise measure.MeasureError(f"CTRL is not settled from {start:.3g} to {stop:.3g} s")
        level = measure.average(time, ctrl, start, stop)
        frequency = (len(inside) - 1) / (inside[-1] - inside[0])
        current = measure.average(time, supply, inside[0], inside[-1])
        result.append((level, frequency, current))
    return np.array(result)


def lock_point(table, target=CARRIER):
    """Control level at the target frequency and the slope there.

    A parabola through the straddling pair and the nearer outer neighbour gives both, so a
    bent tuning curve reads its slope at the lock point and not between grid points.
    """
    level, frequency = table[:, 0], table[:, 1]
    if np.any(np.diff(level) <= 0):
        raise measure.MeasureError("the control levels do not rise step by step")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"the VCO does not tune monotonically upwards: {frequency}")
    above = np.nonzero(frequency > target)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.MeasureError(f"{target / 1e6:g} MHz lies outside the tuning range")
    high = above[0]
    low = high - 1
    share = (target - frequency[low]) / (frequency[high] - frequency[low])
    if high + 1 < len(level) and (share > 0.5 or low == 0):
        points = [low, high, high + 1]
    elif low > 0:
        points = [low - 1, low, high]
    else:
        points = [low, high]
    curve = np.polynomial.Polynomial.fit(level[points], frequency[points], len(points) - 1)
    # A target on a grid point may put the root a rounding error outside the pair.
    margin = 1e-3 * (level[high] - level[low])
    roots = [root.real for root in (curve - target).roots()
             if abs(root.imag) < 1e-12 and level[low] - margin <= root.real <= level[high] + margin]
    if len(roots) != 1:
        raise measure.MeasureError(f"the tuning curve crosses the target {len(roots)} times "
                                   "between grid points")
    return roots[0], curve.deriv()(roots[0])


def figures(path, vdd):
    """Every figure of the vco bench from its waveform table."""
    time, wave = measure.read_table(path, COLUMNS)
    threshold = vdd / 2
    # The ammeter sits in the VCO's supply, so its current flows in at the positive node.
    table = levels(time, wave["v(out)"], wave["v(ctrl)"], wave["i(vivco)"], threshold)
    vlock, kv = lock_point(table)
    result = {
        "fmin_mhz": table[0, 1] / 1e6,
        "fmax_mhz": table[-1, 1] / 1e6,
        "f_vref_mhz": table[CENTRE, 1] / 1e6,
        "kv_mhz_per_v": kv / 1e6,
        "vlock_v": vlock,
        "i_ua": float(np.interp(vlock, table[:, 0], table[:, 2])) * 1e6,
        "i_off_ua": measure.average(time, wave["i(vivco)"], *DISABLED) * 1e6,
    }
    disabled = (time >= DISABLED[0]) & (time <= DISABLED[1])
    result["out_low_when_disabled"] = int(np.max(wave["v(out)"][disabled]) < 0.1 * vdd)
    return result, table


def range_figures(path, vdd):
    """Bottom and top of the range from the range deck's table."""
    time, wave = measure.read_table(path, COLUMNS)
    spans = windows(RANGE_STEPS, RANGE_SETTLE)
    table = levels(time, wave["v(out)"], wave["v(ctrl)"], wave["i(vivco)"], vdd / 2, spans)
    if table[1, 0] - table[0, 0] < vdd / 2:
        raise measure.MeasureError("CTRL did not step from the bottom to the top of the range")
    return {"fmin_mhz": table[0, 1] / 1e6, "fmax_mhz": table[1, 1] / 1e6}, table


# Timeline of bench/vco_reference.sp
REFERENCE_STEP = 6e-6
REFERENCE_BEFORE = 1e-6
SETTLE_BAND = 0.1


def period_means(time, wave, ref, threshold):
    """Mean of wave over each REF period, at the period's centre."""
    edges = measure.crossings(time, ref, threshold, "rise")
    if len(edges) < 3:
        raise measure.MeasureError("REF gave fewer than three rising edges")
    centres = (edges[:-1] + edges[1:]) / 2
    means = np.array([measure.average(time, wave, start, stop)
                      for start, stop in zip(edges[:-1], edges[1:])])
    return centres, means


def step_response(centres, means, step=REFERENCE_STEP, before=REFERENCE_BEFORE, band=SETTLE_BAND):
    """Overshoot in percent and settling time after the step, from per-period means.

    The level before is the mean over the last microsecond before the step, and the final level
    that over the last microsecond of the record. Settling ends when the response stays within
    band of the step's size.
    """
    if centres[-1] - step < 3 * before:
        raise measure.MeasureError("the record ends too soon after the step")
    initial = np.mean(means[(centres > step - before) & (centres < step)])
    last = means[centres > centres[-1] - before]
    final = np.mean(last)
    size = final - initial
    if np.ptp(last) > band * abs(size):
        raise measure.MeasureError("the response has not settled by the end of the record")
    after = centres > step
    if abs(size) < 1e-4:
        raise measure.MeasureError(f"the step moved the level by only {size * 1e3:.3g} mV")
    response = (means[after] - initial) / size
    overshoot = max(0.0, float(np.max(response)) - 1) * 100
    outside = np.nonzero(np.abs(response - 1) > band)[0]
    settle = centres[after][outside[-1] + 1] - step if len(outside) else 0.0
    if len(outside) and outside[-1] + 1 >= len(response):
        raise measure.MeasureError("the response has not settled by the end of the record")
    return overshoot, settle, size


def reference_figures(path, vdd):
    """Overshoot and settling of the reference loop after the REF step."""
    time, wave = measure.read_table(path, ["v(xvco.vg)", "v(ref)"])
    centres, means = period_means(time, wave["v(xvco.vg)"], wave["v(ref)"], vdd / 2)
    overshoot, settle, size = step_response(centres, means)
    return {"reference_overshoot_pct": overshoot, "reference_settle_us": settle * 1e6,
            "reference_step_mv": size * 1e3}


# Timeline of bench/vco_hold.sp: TRACK falls at 12.01 us
HOLD_BEFORE = (10e-6, 12e-6)
HOLD_AFTER = (13e-6, 15e-6)
# The reference must have settled before the hold: the two halves of the window before it
# agree within this many percent. The ring's beat with REF moves microsecond means by about
# 0.1% at slow_cold, so the bound sits above that.
HOLD_SETTLED = 0.3


def window_frequency(edges, start, stop):
    """Mean frequency over the whole periods between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < LEAST_EDGES:
        raise measure.MeasureError(f"the VCO gave {len(inside)} edges from {start:.3g} to {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def hold_figures(path, vdd):
    """Frequency and current step of the VCO when TRACK falls, CTRL held."""
    time, wave = measure.read_table(path, ["v(out)", "v(track)", "i(vivco)"])
    threshold = vdd / 2
    falls = measure.crossings(time, wave["v(track)"], threshold, "fall")
    rises = measure.crossings(time, wave["v(track)"], threshold, "rise")
    if len(falls) != 1 or len(rises) or not HOLD_BEFORE[1] <= falls[0] <= HOLD_AFTER[0]:
        raise measure.MeasureError("TRACK does not fall once, and only once, between the windows")
    edges = measure.crossings(time, wave["v(out)"], threshold, "rise")
    middle = sum(HOLD_BEFORE) / 2
    drift = (window_frequency(edges, middle, HOLD_BEFORE[1])
             / window_frequency(edges, HOLD_BEFORE[0], middle) - 1) * 100
    if abs(drift) > HOLD_SETTLED:
        raise measure.MeasureError(f"the VCO moves by {drift:.3g}% within the window before the hold")
    before = window_frequency(edges, *HOLD_BEFORE)
    after = window_frequency(edges, *HOLD_AFTER)
    middle = sum(HOLD_AFTER) / 2
    held_drift = (window_frequency(edges, middle, HOLD_AFTER[1])
                  / window_frequency(edges, HOLD_AFTER[0], middle) - 1) * 100
    # The ammeter sits in the VCO's supply, so its current flows in at the positive node.
    current = [measure.average(time, wave["i(vivco)"], *span) for span in (HOLD_BEFORE, HOLD_AFTER)]
    return {"f_track_mhz": before / 1e6, "hold_step_pct": (after / before - 1) * 100,
            "hold_drift_pct": held_drift, "i_track_ua": current[0] * 1e6,
            "i_step_pct": (current[1] / current[0] - 1) * 100}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if sys.argv[1:] == ["reference"]:
        for name, value in reference_figures(folder / "reference.txt", vdd).items():
            print(f"{name} = {measure.finite(value, name):.6g}")
        return
    if sys.argv[1:] == ["hold"]:
        for name, value in hold_figures(folder / "hold.txt", vdd).items():
            print(f"{name} = {measure.finite(value, name):.6g}")
        return
    if sys.argv[1:] == ["range"]:
        result, table = range_figures(folder / "vco.txt", vdd)
    elif sys.argv[1:]:
        raise measure.MeasureError(f"unknown arguments {sys.argv[1:]}")
    else:
        result, table = figures(folder / "vco.txt", vdd)
    for level, frequency, _ in table:
        print(f"tuning {level:.4f} V {frequency / 1e6:.4f} MHz")
    for name, value in result.items():
        print(f"{name} = {measure.finite(value, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
