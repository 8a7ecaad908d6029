"""Loop phase margin from measured block gains."""

import concurrent.futures
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

from mastlock import cpu, measure, spice

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 125e-9
CARRIER = 8e6
KF_SPAN = 1.01e-9
SETTLE = 1e-6
# The VCO's switched-capacitor reference settles in 2 to 3 us after EN, a little longer at ss;
# with 2.5 us the first level at ss still moved and Kv read 13.3 MHz/V where it is 9.2.
LEAD = 6e-6
DWELL = 2e-6
COARSE = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
KV_STEP = 0.05
# decks side by side
JOBS = 3
# figures of ngspice's 'rusage all' that the profile keeps; its times are wall-clock times
USAGE = {
    "iterations": "Total iterations",
    "timepoints": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "analysis_s": "Total analysis time (seconds)",
    "elapsed_s": "Total elapsed time (seconds)",
}


def deck(name, folder, replace=None, includes=()):
    """A bench template behind the corner's header, the listed cells and any further includes."""
    body = (ROOT / "bench" / name).read_text()
    for key, value in (replace or {}).items():
        body = body.replace(key, value)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    extra = "".join(f".include {path}\n" for path in includes)
    return f"* {name}\n{extra}.include {header}\n.include {netlist}\n" + body.split("\n", 1)[1]


def deck_usage(log, cpu):
    """The last 'rusage all' figures of a log, with ngspice's CPU seconds."""
    figures = {}
    for label, text in USAGE.items():
        found = re.findall(rf"^{re.escape(text)}\s*=\s*(\S+)\s*$", log, re.M)
        if not found:
            raise measure.MeasureError(f"the deck's log has no '{text}' line of rusage")
        try:
            figures[label] = float(found[-1])
        except ValueError:
            raise measure.MeasureError(f"'{text} = {found[-1]}' is not a number") from None
    # After a reset the counts and the analysis time are those of the last analysis alone.
    figures["cpu_s"] = cpu
    return figures


class Profile:
    """Each deck's CPU seconds and ngspice figures, from threads side by side."""

    def __init__(self):
        self.decks = {}
        self.lock = threading.Lock()

    def add(self, label, figures):
        with self.lock:
            if label in self.decks:
                raise RuntimeError(f"two decks under the label {label}")
            self.decks[label] = figures

    def printed(self):
        """Figures named DECK_FIGURE, in the order the decks ended."""
        return {f"{label}_{name}": value for label, figures in self.decks.items()
                for name, value in figures.items()}


def run(name, folder, replace=None, includes=(), timeout=1800, profile=None, label=None):
    """Run one template in its own subfolder and return that folder and the log."""
    where = Path(folder) / Path(name).stem
    where.mkdir(parents=True, exist_ok=True)
    log, cpu = spice.run(deck(name, folder, replace, includes), where, timeout)
    (where / "run.log").write_text(log)
    if profile is not None:
        profile.add(label or Path(name).stem, deck_usage(log, cpu))
    return where, log


def pfd_gain(log):
    """PFD gain in A/rad: slope of the average pair current against phase over small offsets."""
    points = re.findall(r"^kf_point\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(points) != 11:
        raise measure.MeasureError(f"{len(points)} of 11 Kf points were measured")
    offsets, currents = np.array(points, dtype=float).T
    small = np.abs(offsets) <= KF_SPAN
    phase = 2 * math.pi * offsets / REF_PERIOD
    # REF leading must pull current out of the virtual ground, which raises VCTRL.
    slope, intercept = np.polyfit(phase[small], currents[small], 1)
    wide_slope = np.polyfit(phase, currents, 1)[0]
    if slope <= 0:
        raise measure.MeasureError("the PFD gain has the wrong sign")
    return slope, wide_slope, intercept


def filter_response(folder):
    """Frequency, F(jw) = -VCTRL/Vdrive and the pair's conductance at the lowest frequency."""
    path = Path(folder) / "f.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 20:
        raise measure.MeasureError(f"{path} is not a frequency table")
    frequency = data[:, 0]
    response = data[:, 1] + 1j * data[:, 2]
    pair = data[:, 3] + 1j * data[:, 4]
    return frequency, response, abs(pair[0])


def vco_frequency(folder, windows):
    """Mean VCO frequency in each (start, stop) window, from rising edges."""
    path = Path(folder) / "kv.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise measure.MeasureError(f"{path} is not a waveform table")
    time, wave = data[:, 0], data[:, 1]
    edges = measure.crossings(time, wave, float(os.environ["SIGNOFF_VDD"]) / 2, "rise")
    result = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 5:
            raise measure.MeasureError(f"the VCO gave {len(inside)} edges from {start} to {stop}")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def steps(levels):
    """A PWL of control levels, each held for the settling time and the dwell.

    The first level is held LEAD longer, while the VCO's switched-capacitor reference settles.
    """
    hold = SETTLE + DWELL
    points = [f"0 {levels[0]:.6g}"]
    for index, level in enumerate(levels):
        start = LEAD + index * hold
        if index:
            points.append(f"{start + 1e-8:.9g} {level:.6g}")
        points.append(f"{start + hold:.9g} {level:.6g}")
    windows = [(LEAD + index * hold + SETTLE, LEAD + (index + 1) * hold) for index in range(len(levels))]
    return " ".join(points), f"{LEAD + len(levels) * hold:.9g}", windows


def vco_gain(folder, profile=None):
    """Control level at the carrier and Kv there, in Hz/V, from two stepped runs."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    coarse = [level if level < 0.9 else vdd - 0.15 for level in COARSE]
    pwl, stop, windows = steps(coarse)
    where, _ = run("loop_kv.sp", folder, {"@STEPS@": pwl, "@STOP@": stop}, profile=profile)
    frequency = vco_frequency(where, windows)
    if not (frequency[0] < CARRIER < frequency[-1]) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"the VCO does not tune monotonically across 8 MHz: {frequency}")
    level = float(np.interp(CARRIER, frequency, coarse))
    pwl, stop, windows = steps([level - KV_STEP, level + KV_STEP])
    where, _ = run("loop_kv.sp", Path(folder) / "fine", {"@STEPS@": pwl, "@STOP@": stop},
                   profile=profile, label="loop_kv_fine")
    low, high = vco_frequency(where, windows)
    return level, (high - low) / (2 * KV_STEP)


def pi_constants(frequency, response, top=100e3):
    """tau1, tau2 and the integrator's leak from F = (1 + s tau2) / (s tau1 + leak) below top."""
    # The OTA's finite gain makes the integrator leak, so tau2 can't be read from one low frequency.
    band = frequency <= top
    if band.sum() < 5:
        raise measure.MeasureError("too few filter points below 100 kHz")
    s = 2j * math.pi * frequency[band]
    f = response[band]
    matrix = np.column_stack([f * s, f, -s])
    rows = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([np.ones(band.sum()), np.zeros(band.sum())])
    (tau1, leak, tau2), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if tau1 <= 0 or tau2 <= 0 or not 0 < leak < 0.1:
        raise measure.MeasureError(f"the filter does not fit a PI response: tau1 {tau1}, tau2 {tau2}, leak {leak}")
    return tau1, tau2, leak


def margin(frequency, filter_gain, kf, kv):
    """Phase margin and crossover of Kf F(jw) Kv/jw with the sampling delay T/2."""
    omega = 2 * math.pi * frequency
    loop = kf * filter_gain * (2 * math.pi * kv) / (1j * omega) * np.exp(-1j * omega * REF_PERIOD / 2)
    magnitude = np.abs(loop)
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise measure.MeasureError("the loop gain never crosses unity")
    index = falling[-1]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    phase = np.unwrap(np.angle(loop))
    angle = np.interp(math.log(crossing), np.log(frequency), phase)
    return 180 + math.degrees(angle), crossing


def kf_run(folder, profile):
    _, log = run("loop_kf.sp", folder, profile=profile)
    return pfd_gain(log)


def f_run(folder, profile):
    where, log = run("loop_f.sp", folder, profile=profile)
    return filter_response(where), log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    profile = Profile()
    # Kf, F(jw) and Kv side by side
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        kf_job = pool.submit(kf_run, folder, profile)
        f_job = pool.submit(f_run, folder, profile)
        kv_job = pool.submit(vco_gain, folder, profile)
        kd, kd_wide, _ = kf_job.result()
        (frequency, response, conductance), _ = f_job.result()
        level, kv = kv_job.result()

    # Kf in V/rad is the PFD's current gain over the pair's conductance.
    kf = kd / conductance
    tau1, tau2, leak = pi_constants(frequency, response)
    wn = math.sqrt(kf * 2 * math.pi * kv / tau1)
    phase_margin, crossing = margin(frequency, response, kf, kv)
    figures = {
        "phase_margin_deg": phase_margin,
        "crossover_khz": crossing / 1e3,
        "kf_mv_per_rad": kf * 1e3,
        "kf_wide_ratio": kd_wide / kd,
        "kv_mhz_per_v": kv / 1e6,
        "vlock_v": level,
        "r1_kohm": 1 / conductance / 1e3,
        "tau1_us": tau1 * 1e6,
        "tau2_us": tau2 * 1e6,
        "ota_gain_db": -20 * math.log10(abs(leak)),
        "fn_khz": wn / (2 * math.pi) / 1e3,
        "zeta": tau2 * wn / 2,
    }
    figures.update(profile.printed())
    figures["cpu_s"] = cpu.process_seconds()
    for name, value in figures.items():
        print(f"{name} = {measure.finite(value, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
