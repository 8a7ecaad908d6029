"""Plots of the acceptance run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mastlock import demod, measure  # noqa: E402


def demod_plot(folder, output):
    """VCTRL, DAT, AVG, DATA and LOCK of one acceptance run."""
    time, wave = measure.read_table(Path(folder) / "demod.txt", demod.COLUMNS)
    micro = time * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro, wave["v(xcore.vctrl)"], lw=0.4, color="0.7", label="VCTRL")
    top.plot(micro, wave["v(xcore.dat)"], lw=1.0, label="DAT")
    top.plot(micro, wave["v(xcore.avg)"], lw=1.0, label="AVG")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(micro, wave["v(data)"], lw=1.0, label="DATA")
    bottom.plot(micro, wave["v(lock)"] * 0.9, lw=1.0, label="LOCK (x0.9)")
    bottom.plot(micro, wave["v(xcore.track)"] * 0.8, lw=1.0, label="TRACK (x0.8)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=8, ncol=3)
    figure.suptitle(f"Acceptance run at {Path(folder).name}, VCO extracted, other blocks schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "demod":
        sys.exit("usage: python3 -m mastlock.plots demod RUN_FOLDER")
    demod_plot(sys.argv[2], Path("doc") / f"demod_{Path(sys.argv[2]).name}.png")
