"""Count-mode code against the VCO's own frequency."""

import os
import sys
from pathlib import Path

from mastlock import kv, measure

# Timeline of bench/count.sp, from EN rising with TM 10 already set
WINDOW = (1e-6, 65e-6)
LEAST_EDGES = 100

COLUMNS = ["v(fb)", "v(cks)", "v(data)", "v(vctrl)", "v(en)"]


def figures(path, vdd):
    """Code, its frequency, FB's frequency over the count window and the error between them."""
    time, wave = measure.read_table(path, COLUMNS)
    threshold = vdd / 2
    enables = measure.crossings(time, wave["v(en)"], threshold, "rise")
    if len(enables) != 1:
        raise measure.MeasureError(f"EN rises {len(enables)} times, not once")
    entry = enables[0]
    code = kv.decode(time, wave["v(cks)"], wave["v(data)"], entry=entry)

    # FB over the window, whole periods
    edges = measure.crossings(time, wave["v(fb)"], threshold, "rise")
    start, stop = entry + WINDOW[0], entry + WINDOW[1]
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < LEAST_EDGES:
        raise measure.MeasureError(f"FB rises {len(inside)} times in the count window")
    transient = (len(inside) - 1) / (inside[-1] - inside[0])
    counted = kv.frequency_hz(code)
    return {
        "code": code,
        "count_mhz": counted / 1e6,
        "transient_mhz": transient / 1e6,
        "error_pct": 100 * (counted - transient) / transient,
        "vctrl_v": measure.average(time, wave["v(vctrl)"], start, stop),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder / "count.txt", vdd).items():
        print(f"{name} = {measure.finite(value, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"count: {error}", file=sys.stderr)
        sys.exit(1)
