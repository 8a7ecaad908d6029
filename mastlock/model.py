"""Loop model benches: parameters and PRBS figures at a corner, and the model against transistors."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from mastlock import cpu, demod, loop, measure, vco

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice")
MODEL_SOURCES = [ROOT / "model" / "loop_model.sv", ROOT / "model" / "record_tb.sv"]
PARAMS = "loop_model.params"
# TRACK falls at 8 us in bench/model_loop.sp and in the model's run.
TRACK_NS = 8000
SPICE_TIMEOUT = 3600
MODEL_TIMEOUT = 600
# ngspice runs side by side
JOBS = 3
# PRBS check of the model_params bench
PRBS_BITS = 2000
PRBS_OFFSETS = {"plus_10mv": 10e-3, "minus_10mv": -10e-3}

# Timeline of bench/model_hold.sp
STEP = 8e-6
STEP_END = 16e-6
TRACK_FALL = 20e-6
WALK_START = 21e-6
# an odd count, so the first and last reads see the input on the same side
WALK_CLOCKS = 15
HOLD_START = 99e-6
HOLD_CLOCKS = 41
CLOCK_PERIOD = 5e-6
BEFORE_EDGE = 20e-9
SETTLED = 1 - math.exp(-1)

# Timeline of bench/model_vco.sp: the first level from enable, then one level a step
# A 50 mV grid where the lock point lies at every corner, coarser above.
VCO_LEVELS = (0.15, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.7, 0.85, 1.05)
# The deck's cost goes with the simulated time, so each level lasts little more than three
# whole periods at the lowest frequency. At 1.2 us a level the deck stopped at fast_hot with
# "timestep too small" at the bias node, 3.57 us in.
VCO_START = 3e-6
VCO_STEP = 1.25e-6
VCO_SETTLE = 0.3e-6
VCO_EDGES = 3

# Design values that no block bench here measures
OTA_MARGIN = 0.15
WIDE = 8e-9

# Names, units and scales of the printed parameters
PRINTED = {
    "vdd_v": ("vdd_v", 1),
    "vref_v": ("vref_v", 1),
    "kf_v_per_rad": ("kf_mv_per_rad", 1e3),
    "tau1_s": ("tau1_us", 1e6),
    "tau2_s": ("tau2_us", 1e6),
    "leak": ("leak", 1),
    "vota_min_v": ("vota_min_v", 1),
    "vota_max_v": ("vota_max_v", 1),
    "wide_s": ("wide_ns", 1e9),
    "dat_tau_s": ("dat_tau_us", 1e6),
    "dat_track_tau_s": ("dat_track_tau_us", 1e6),
    "track_tau_s": ("track_tau_us", 1e6),
    "hold_tau_s": ("hold_tau_us", 1e6),
    "walk_v_per_clock": ("walk_uv_per_clock", 1e6),
    "track_inject_v": ("track_inject_mv", 1e3),
    "slicer_offset_v": ("slicer_offset_mv", 1e3),
}
SCALARS = list(PRINTED)


# ----------------------------------------------------------------------
# simulations
# ----------------------------------------------------------------------
def spice(name, folder, profile, replace=None, label=None):
    """Run a bench template behind the corner's header in its own subfolder; return folder and log."""
    print(f"model: running {name}", file=sys.stderr, flush=True)
    # A command bench's header carries no standard cells, and the decks use the kit's buffers.
    return loop.run(name, folder, replace, includes=[STDCELLS], timeout=SPICE_TIMEOUT,
                    profile=profile, label=label)


def kf_deck(folder, profile):
    _, log = spice("loop_kf.sp", folder, profile)
    kd, _, _ = loop.pfd_gain(log)
    return {"kd": kd}


def filter_deck(folder, profile):
    where, log = spice("loop_f.sp", folder, profile)
    frequency, response, conductance = loop.filter_response(where)
    return {"frequency": frequency, "response": response, "conductance": conductance,
            "vref": measure.printed_value(log, "v(vctrl)")}


def vco_deck(folder, profile, vdd):
    pwl, stop, windows = vco_steps(vco_levels(vdd))
    where, _ = spice("model_vco.sp", folder, profile, {"@STEPS@": pwl, "@STOP@": stop})
    return {"table": tuning_curve(where / "vco.txt", windows, vdd)}


def hold_deck(folder, profile, vdd):
    where, _ = spice("model_hold.sp", folder, profile)
    return {"hold": hold_figures(where / "hold.txt", vdd)}


def block_jobs(pool, folder, profile):
    """Start the block decks, the longest first; their futures."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return [pool.submit(vco_deck, folder, profile, vdd),
            pool.submit(kf_deck, folder, profile),
            pool.submit(hold_deck, folder, profile, vdd),
            pool.submit(filter_deck, folder, profile)]


def block_params(jobs):
    """The model's parameters and the VCO's lock figures from the block decks' results."""
    blocks = {}
    for job in jobs:
        blocks.update(job.result())
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = blocks["table"]
    vlock, kv = vco.lock_point(np.column_stack([table, np.zeros(len(table))]))
    tau1, tau2, leak = loop.pi_constants(blocks["frequency"], blocks["response"])
    params = {
        "vdd_v": vdd,
        "vref_v": blocks["vref"],
        "kf_v_per_rad": blocks["kd"] / blocks["conductance"],
        "tau1_s": tau1,
        "tau2_s": tau2,
        "leak": leak,
        "vota_min_v": OTA_MARGIN,
        "vota_max_v": vdd - OTA_MARGIN,
        "wide_s": WIDE,
        "slicer_offset_v": 0.0,
    }
    params.update(blocks["hold"])
    for index, (level, hertz) in enumerate(table):
        params[f"vco_v_{index}"] = float(level)
        params[f"vco_hz_{index}"] = float(hertz)
    return params, {"kv_mhz_per_v": kv / 1e6, "vlock_v": vlock}


# ----------------------------------------------------------------------
# VCO tuning curve
# ----------------------------------------------------------------------
def vco_levels(vdd):
    """Control levels of the tuning run, the top one VDD - 0.15 V."""
    top = vdd - OTA_MARGIN
    return [level for level in VCO_LEVELS if level < top - 0.05] + [top]


def vco_steps(levels):
    """PWL of the control steps, the stop time and each level's measuring window."""
    points = []
    windows = []
    for index, level in enumerate(levels):
        start = 0 if index == 0 else VCO_START + index * VCO_STEP
        stop = VCO_START + (index + 1) * VCO_STEP
        points += [f"{start + (1e-8 if index else 0):.9g} {level:.6g}", f"{stop:.9g} {level:.6g}"]
        windows.append((stop - VCO_STEP + VCO_SETTLE, stop))
    # The run goes on a little, so the last window ends inside the record.
    return " ".join(points), f"{VCO_START + len(levels) * VCO_STEP + 20e-9:.9g}", windows


def tuning_curve(path, windows, vdd):
    """Mean control level and frequency in each window, from rising edges over whole periods."""
    time, wave = measure.read_table(path, ["v(out)", "v(ctrl)"])
    edges = measure.crossings(time, wave["v(out)"], vdd / 2, "rise")
    table = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < VCO_EDGES:
            raise measure.MeasureError(f"the VCO gave {len(inside)} edges from {start:.3g} to {stop:.3g} s")
        level = measure.average(time, wave["v(ctrl)"], start, stop)
        table.append((level, (len(inside) - 1) / (inside[-1] - inside[0])))
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise measure.MeasureError(f"the VCO does not tune monotonically upwards: {table[:, 1]}")
    return table


# ----------------------------------------------------------------------
# data filter and hold
# ----------------------------------------------------------------------
def rise_time(time, wave, start, stop, share=SETTLED):
    """Time from start until wave has covered share of its change from start to stop."""
    begin, end = measure.sample(time, wave, [start, stop])
    if abs(end - begin) < 1e-4:
        raise measure.MeasureError(f"the wave moved {abs(end - begin) * 1e3:.3g} mV in the step")
    level = begin + share * (end - begin)
    edge = "rise" if end > begin else "fall"
    keep = (time >= start) & (time <= stop)
    found = measure.crossings(time[keep], wave[keep], level, edge)
    if len(found) == 0:
        raise measure.MeasureError("the wave never crossed its 63% level")
    return float(found[0]) - start


def cascade_tau(first, total, share=SETTLED):
    """Second time constant of two cascaded low-passes whose step response reaches share at total."""
    def response(second):
        if abs(second - first) < 1e-6 * first:
            second = first * (1 + 1e-6)
        return 1 - (first * math.exp(-total / first) - second * math.exp(-total / second)) / (first - second)

    if response(1e-6 * first) <= share:
        raise measure.MeasureError("the second stage responds faster than its input allows")
    low, high = 1e-6 * first, 1e3 * total
    for _ in range(200):
        middle = math.sqrt(low * high)
        if response(middle) > share:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def walk_per_clock(time, dat, avg, clock, threshold, share):
    """AVG's step a clock less the hold's pull toward DAT, over the alternating input.

    The model's hold is avg[k+1] = avg[k] + share (dat[k] - avg[k]) + walk. Where AVG sits off
    the input's midpoint after TRACK falls, the pull would otherwise read as walk.
    """
    edges, held = measure.before_edges(time, avg, clock, threshold, WALK_START, BEFORE_EDGE)
    if len(edges) < WALK_CLOCKS:
        raise measure.MeasureError(f"{len(edges)} clock rises for a walk over {WALK_CLOCKS}")
    edges, held = edges[:WALK_CLOCKS], held[:WALK_CLOCKS]
    sampled = measure.sample(time, dat, edges - BEFORE_EDGE)
    steps = np.diff(held) - share * (sampled[:-1] - held[:-1])
    return float(np.mean(steps))


def hold_figures(path, vdd):
    """DAT's and AVG's time constants, the step as TRACK falls, the walk and the hold's time constant."""
    time, wave = measure.read_table(path, ["v(vctrl)", "v(dat)", "v(avg)", "v(cks)"])
    half = vdd / 2
    # While TRACK is high AVG's capacitor hangs on DAT, so DAT is slower than when held.
    dat_track_tau = rise_time(time, wave["v(dat)"], STEP, STEP_END)
    avg_time = rise_time(time, wave["v(avg)"], STEP, STEP_END)
    track_tau = cascade_tau(dat_track_tau, avg_time)
    dat_tau = rise_time(time, wave["v(dat)"], WALK_START, WALK_START + CLOCK_PERIOD)

    before, after = measure.sample(time, wave["v(avg)"], [TRACK_FALL - BEFORE_EDGE,
                                                          WALK_START + 3e-6 - BEFORE_EDGE])

    edges, avg = measure.before_edges(time, wave["v(avg)"], wave["v(cks)"], half, HOLD_START,
                                      BEFORE_EDGE)
    if len(edges) < HOLD_CLOCKS:
        raise measure.MeasureError(f"{len(edges)} clocks in the hold, fewer than {HOLD_CLOCKS}")
    period = float(np.median(np.diff(edges)))
    if abs(period / CLOCK_PERIOD - 1) > 0.01:
        raise measure.MeasureError(f"the clock period is {period:.6g} s, not {CLOCK_PERIOD} s")
    clocks, _ = measure.hold_fit(avg[:HOLD_CLOCKS])
    walk = walk_per_clock(time, wave["v(dat)"], wave["v(avg)"], wave["v(cks)"], half,
                          1 - math.exp(-1 / clocks))
    return {
        "dat_tau_s": dat_tau,
        "dat_track_tau_s": dat_track_tau,
        "track_tau_s": track_tau,
        "hold_tau_s": clocks * CLOCK_PERIOD,
        "walk_v_per_clock": walk,
        "track_inject_v": float(after - before),
    }


# ----------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------
def write_params(path, params, about):
    """The model's parameter file: one name and value a line, SI units."""
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise measure.MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# loop model parameters, {about}"]
    for name, value in params.items():
        lines.append(f"{name} {measure.finite(value, name):.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters from a file written by write_params; a line that isn't one name and one number fails."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        try:
            if len(fields) != 2:
                raise ValueError
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} is not one name and one number") from None
    return params


def vco_table(params):
    """The tuning curve's levels and frequencies from a parameter dict."""
    count = 0
    while f"vco_v_{count}" in params:
        count += 1
    levels = np.array([params[f"vco_v_{index}"] for index in range(count)])
    hertz = np.array([params[f"vco_hz_{index}"] for index in range(count)])
    return levels, hertz


def printed(params):
    """Every parameter under a name that carries its unit, for the bench's output."""
    figures = {}
    for name, (label, scale) in PRINTED.items():
        figures[label] = params[name] * scale
    levels, hertz = vco_table(params)
    for index, (level, frequency) in enumerate(zip(levels, hertz)):
        figures[f"vco_point_{index}_v"] = level
        figures[f"vco_point_{index}_mhz"] = frequency / 1e6
    return figures


# ----------------------------------------------------------------------
# model and transistor runs
# ----------------------------------------------------------------------
def build_model(folder):
    """Compile the model and its record bench into folder."""
    binary = Path(folder) / "record"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in MODEL_SOURCES],
                            capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, params_path, args, folder, timeout=MODEL_TIMEOUT):
    """Run the record bench; its 'name = value' lines as a dict."""
    command = ["vvp", "-n", str(binary), f"+model_params={params_path}"] + list(args)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (Path(folder) / "model.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "$finish called" not in log:
        raise RuntimeError(f"the loop model failed:\n{log[-2000:]}")
    return measure.printed(log)


def swing_mv(path):
    """Control swing between the tones, as the demod bench defines it, in mV."""
    time, wave = measure.read_table(path, ["v(vctrl)"])
    return measure.swing(time, wave["v(vctrl)"], demod.PATTERN, demod.DATA_START,
                         demod.BIT_TIME) * 1e3


def swing_error(model, transistor):
    """Model less transistors, in percent of the transistors' swing."""
    if transistor <= 0:
        raise measure.MeasureError(f"the transistor swing is {transistor:.6g} mV, not positive")
    return 100 * (model - transistor) / transistor


def transistor_run(folder, profile):
    """The loop's blocks on the acceptance timeline; the swing in mV."""
    where, _ = spice("model_loop.sp", folder, profile)
    return swing_mv(where / "loop.txt")


# ----------------------------------------------------------------------
# PRBS check
# ----------------------------------------------------------------------
def lock_time(figures):
    """The model's lock time in us, from the log's figures; a run that never locked fails."""
    if "lock_us" not in figures:
        raise measure.MeasureError("the model never locked")
    return measure.finite(figures["lock_us"], "lock_us")


def prbs_errors(figures, bits):
    """Bit errors of one PRBS run, which must have decided all its bits."""
    for name in ("bits", "bit_errors"):
        if name not in figures:
            raise measure.MeasureError(f"the model's log does not print {name}")
    if figures["bits"] != bits:
        raise measure.MeasureError(f"the model decided {figures['bits']:.0f} bits, not {bits}")
    errors = figures["bit_errors"]
    if errors != int(errors) or not 0 <= errors <= bits:
        raise measure.MeasureError(f"{errors} is not a count of errors in {bits} bits")
    return int(errors)


def prbs_figures(runs, bits):
    """Errors at each offset, their total and the slower lock, from each run's figures."""
    figures = {}
    for name, result in runs.items():
        figures[f"prbs_errors_{name}"] = prbs_errors(result, bits)
    figures["prbs_errors"] = sum(figures.values())
    figures["lock_us"] = max(lock_time(result) for result in runs.values())
    return figures


def prbs_run(binary, params, offset, folder, bits):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / PARAMS
    write_params(path, dict(params, slicer_offset_v=offset), f"slicer offset {offset * 1e3:+.0f} mV")
    return run_model(binary, path, [f"+prbs={bits}"], folder)


def prbs_check(binary, params, folder, bits=PRBS_BITS, offsets=None):
    """bits of PRBS-15 after the preamble at each slicer offset, side by side."""
    offsets = offsets or PRBS_OFFSETS
    with concurrent.futures.ThreadPoolExecutor(len(offsets)) as pool:
        jobs = {name: pool.submit(prbs_run, binary, params, offset, Path(folder) / f"prbs_{name}", bits)
                for name, offset in offsets.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    return prbs_figures(runs, bits)


# ----------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------
def loop_figures(params, vco_figures):
    """Kv, the lock point, fn and the damping of the parameters."""
    figures = dict(vco_figures)
    wn = math.sqrt(params["kf_v_per_rad"] * 2 * math.pi * vco_figures["kv_mhz_per_v"] * 1e6
                   / params["tau1_s"])
    figures["fn_khz"] = wn / (2 * math.pi) / 1e3
    figures["zeta"] = params["tau2_s"] * wn / 2
    return figures


def agreement(folder, corner, profile):
    """The model bench: the model's swing on the acceptance timeline against the transistors'."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        transistors = pool.submit(transistor_run, folder, profile)
        params, vco_figures = block_params(block_jobs(pool, folder, profile))
        params_path = folder / PARAMS
        write_params(params_path, params, f"block benches at {corner}")
        binary = build_model(folder)
        result = run_model(binary, params_path, [f"+track_ns={TRACK_NS}", "+wave=model.txt"], folder)
        figures = {"model_swing_mv": swing_mv(folder / "model.txt"),
                   "model_bit_errors": result["bit_errors"],
                   "transistor_swing_mv": transistors.result()}
    figures["swing_error_pct"] = swing_error(figures["model_swing_mv"], figures["transistor_swing_mv"])
    figures.update(printed(params))
    figures.update(loop_figures(params, vco_figures))
    return figures


def parameters(folder, corner, profile):
    """The model_params bench: the parameter file, and the model's lock time and PRBS errors."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        params, vco_figures = block_params(block_jobs(pool, folder, profile))
    write_params(folder / PARAMS, params, f"block benches at {corner}")
    binary = build_model(folder)
    figures = prbs_check(binary, params, folder)
    figures.update(printed(params))
    figures.update(loop_figures(params, vco_figures))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["model", "model_params"],
                        help="model: the swing against the transistors; model_params: the "
                             "parameter file, lock time and PRBS errors")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    started = time.time()
    profile = loop.Profile()
    run = agreement if options.bench == "model" else parameters
    figures = run(folder, corner, profile)
    figures["cpu_s"] = cpu.process_seconds()
    figures["wall_s"] = time.time() - started
    figures.update(profile.printed())
    for name, value in figures.items():
        print(f"{name} = {measure.finite(value, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
