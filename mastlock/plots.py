"""Plots for the datasheet."""

import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mastlock import demod, loop, measure, model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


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
    figure.suptitle(f"Acceptance run at {Path(folder).name}, drawn blocks extracted")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def printed(path):
    """Figures a bench printed as name = value."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no log {path}")
    return measure.printed(path.read_text())


def tuning_plot(spec, output):
    """Tuning curve at each corner from the vco bench's log."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        path = Path(spec) / "vco" / corner / "post.log"
        points = re.findall(r"^tuning (\S+) V (\S+) MHz$", path.read_text() if path.is_file() else "", re.M)
        if len(points) < 3:
            raise measure.MeasureError(f"no tuning curve in {path}")
        level, frequency = np.array(points, dtype=float).T
        axis.plot(level, frequency, marker=".", label=corner)
    axis.axhspan(6, 10, color="0.9", label="6 to 10 MHz")
    axis.axhline(8, color="0.5", lw=0.6)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("VCO frequency (MHz)")
    axis.legend(fontsize=8)
    axis.set_title("VCO tuning, extracted, vco bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def loop_gain_plot(spec, output):
    """Open-loop gain Kf F(jw) Kv/jw with the sampling delay, at each corner, from the loop bench."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for corner in CORNERS:
        folder = Path(spec) / "loop" / corner
        figures = printed(folder / "command.log")
        frequency, response, _ = loop.filter_response(folder / "loop_f")
        omega = 2 * math.pi * frequency
        gain = (figures["kf_mv_per_rad"] * 1e-3 * response * 2 * math.pi * figures["kv_mhz_per_v"] * 1e6
                / (1j * omega) * np.exp(-1j * omega * loop.REF_PERIOD / 2))
        band = (frequency >= 10e3) & (frequency <= 10e6)
        label = f"{corner}, {figures['phase_margin_deg']:.1f} deg"
        top.semilogx(frequency[band], 20 * np.log10(np.abs(gain[band])), label=label)
        bottom.semilogx(frequency[band], np.degrees(np.unwrap(np.angle(gain[band]))))
    top.axhline(0, color="0.5", lw=0.6)
    bottom.axhline(-180, color="0.5", lw=0.6)
    top.set_ylabel("|L| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.set_title("Loop gain from measured Kf, Kv and F(jw), VCO extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def count_plot(spec, models, output):
    """Count code against ATEST: each corner's tuning table over one window, and the count bench."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        levels, hertz = model.vco_table(model.read_params(Path(models) / corner / "loop_model.params"))
        if len(levels) < 3:
            raise measure.MeasureError(f"no tuning table for {corner} in {models}")
        line, = axis.plot(levels, hertz * 512 / 8e6, label=f"{corner}, tuning table x 64 us")
        figures = printed(Path(spec) / "count" / corner / "post.log")
        axis.plot(figures["vctrl_v"], figures["code"], marker="o", ls="none", color=line.get_color(),
                  label=f"{corner}, count bench")
    axis.set_xlabel("ATEST (V)")
    axis.set_ylabel("count code")
    axis.legend(fontsize=7)
    axis.set_title("Count code against ATEST, VCO extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


USAGE = ("usage: python3 -m mastlock.plots demod RUN_FOLDER | tuning SPEC_FOLDER | loop SPEC_FOLDER"
         " | count SPEC_FOLDER MODEL_FOLDER")

if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(USAGE)
    kind, folder = sys.argv[1:3]
    try:
        if kind == "demod":
            demod_plot(folder, Path("doc") / f"demod_{Path(folder).name}.png")
        elif kind == "tuning":
            tuning_plot(folder, Path("doc") / "vco_tuning.png")
        elif kind == "loop":
            loop_gain_plot(folder, Path("doc") / "loop_gain.png")
        elif kind == "count" and len(sys.argv) == 4:
            count_plot(folder, sys.argv[3], Path("doc") / "count_code.png")
        else:
            sys.exit(USAGE)
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")
