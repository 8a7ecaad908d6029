"""Crossing and lock-point tables from the runs of make crossings and make slicer-lock-points."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from mastlock import budget, measure

CONFIG = Path("bench/crossings.toml")

# Figures shown for each bench, in table order
FIGURES = {
    "demod": ["bit_errors", "lock_us", "lock_drops", "track_us", "swing_mv", "avg_walk_uv",
              "vctrl_after_en_v", "transistor_uw", "logic_uw", "power_uw"],
    "startup": ["ready_us", "bias_us", "vref_us", "limiter_us", "vco_us", "vco_final_mhz"],
    "limiter": ["freq_mhz", "duty_pct", "delay_ns", "i_ua", "freq_hi_mhz", "freq_lo_mhz",
                "freq_25mv_mhz", "duty_25mv_pct"],
    "pfd": ["area_0p5_ns", "area_4_ns", "area_20_ns", "min_pulse_ns", "wide_at_4ns",
            "wide_at_20ns", "i_ua"],
    "ota": ["phase_margin_deg", "cross_mhz", "gain_dc_db", "gbw_mhz"],
    "vco": ["fmin_mhz", "fmax_mhz", "f_vref_mhz", "kv_mhz_per_v", "vlock_v", "i_ua"],
    "vco_hold": ["f_track_mhz", "hold_step_pct", "hold_drift_pct", "i_track_ua", "i_step_pct"],
    "filter": ["mux_r_kohm", "track_tau_us", "inject_mv", "dat_tau_us", "hold_tau_us",
               "run16_mv"],
    "slicer": ["offset_mv", "walk_uv", "i_ua"],
    "count": ["error_pct", "count_mhz", "transient_mhz", "vctrl_v", "code"],
    "loop": ["phase_margin_deg", "crossover_khz", "kf_mv_per_rad", "kv_mhz_per_v", "vlock_v",
             "fn_khz", "zeta", "ota_gain_db"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}|none|{NUMBER}\.\.{NUMBER}.*)")
ROW = re.compile(r"row (\w+), ([^:]+): (.*)")
CUT = re.compile(rf"(\w+)=({NUMBER}) and (\d+) more")
PRINTED = re.compile(rf"(\w+) = ({NUMBER})")
LIMIT = re.compile(r"\((at (?:least|most) [^)]*|no limit)\)")


class CrossingError(Exception):
    """A run whose log cannot be read."""


def split_run(run):
    """Bench and corner of a run named BENCH@CORNER."""
    bench, _, corner = run.partition("@")
    if not bench or not corner:
        raise CrossingError(f"run {run!r} is not BENCH@CORNER")
    return bench, corner


def printed_figures(run_folder, bench, shown, more):
    """Every figure of a run whose summary signoff cut short, from the logs in its folder.

    A command bench's figures are in its command.log, a deck's in its run.log and post.log. The
    figures shown in the summary must agree with them, and there must be the number it left out.
    """
    corners = sorted(Path(run_folder).glob(f"spec/{bench}/*"))
    if len(corners) != 1:
        raise CrossingError(f"{run_folder} holds {len(corners)} runs of {bench}, not one")
    logs = [corners[0] / "command.log"]
    if not logs[0].is_file():
        logs = [corners[0] / "run.log", corners[0] / "post.log"]
    figures = {}
    for log in logs:
        if not log.is_file():
            raise CrossingError(f"no log {log}")
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.fullmatch(line.strip())
            if not match:
                continue
            name, value = match.groups()
            if name in figures and float(figures[name]) != float(value):
                raise CrossingError(f"{log} prints {name} twice, as {figures[name]} and {value}")
            figures[name] = value
    for name, value in shown.items():
        if name not in figures or abs(float(figures[name]) - float(value)) > 1e-4 * abs(float(value)):
            raise CrossingError(f"{corners[0]}: {name}={value} of the summary is not in its logs")
    if len(figures) < len(shown) + more:
        raise CrossingError(f"{corners[0]}: the logs hold {len(figures)} figures, the summary "
                            f"{len(shown) + more}")
    return figures


def read_log(path, bench, corner, at=None):
    """Figures, rows and fault of one run from the output of signoff sim.

    With at = (NAME, VALUE), the run is the --at NAME=VALUE one, which signoff labels
    "CORNER NAME=VALUE" with the value as a number it may print shorter.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no log {path}")
    lines = path.read_text().splitlines()
    status = re.fullmatch(r"exit status (\d+)", lines[-1].strip()) if lines else None
    if not status:
        raise CrossingError(f"{path} does not end with the run's exit status")

    found = {"exit": int(status.group(1)), "figures": {}, "rows": {}, "fault": None}
    if at:
        label = re.compile(rf"{re.escape(bench)} {re.escape(corner)} {re.escape(at[0])}=({NUMBER}): ")
        summary = [line for line in lines if (match := label.match(line))
                   and float(match.group(1)) == float(at[1])]
    else:
        summary = [line for line in lines if line.startswith(f"{bench} {corner}: ")]
    if len(summary) != 1:
        raise CrossingError(f"{path} has {len(summary)} summary lines for {bench} at {corner}")
    words = summary[0].split(": ", 1)[1].split(", ")
    matches = [FIGURE.fullmatch(word) for word in words]
    if all(matches):
        found["figures"] = {match.group(1): match.group(2) for match in matches}
    elif (cut := CUT.fullmatch(words[-1])) and all(matches[:-1]):
        shown = {match.group(1): match.group(2) for match in matches[:-1]}
        shown[cut.group(1)] = cut.group(2)
        found["figures"] = printed_figures(path.with_suffix(""), bench, shown, int(cut.group(3)))
    else:
        found["fault"] = summary[0].split(": ", 1)[1]

    # record rows
    for line in lines:
        match = ROW.fullmatch(line.strip())
        if match:
            limit = LIMIT.search(match.group(3))
            found["rows"][match.group(1)] = {
                "status": match.group(2),
                "limit": limit.group(1) if limit else "",
            }
    if found["exit"] == 0 and found["fault"]:
        raise CrossingError(f"{path} reports a fault with exit status 0")
    return found


def spec_rows(config):
    """The rows that hold at every corner, following includes."""
    config = Path(config)
    if not config.is_file():
        raise CrossingError(f"no configuration {config}")
    try:
        settings = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{config}: {error}") from error
    found = spec_rows(settings["include"]) if "include" in settings else []
    return found + [row for row in settings.get("spec", [])
                    if "corners" not in row and "samples" not in row]


def rows_of(config):
    """{row name: figure} of the rows that hold at every corner."""
    return {row["name"]: row["figure"] for row in spec_rows(config)}


def bars_of(config):
    """{row name: limit text} of the rows that hold at every corner, worded as signoff words it."""
    bars = {}
    for row in spec_rows(config):
        words = ([f"at least {row['min']:g}"] if "min" in row else []) + \
                ([f"at most {row['max']:g}"] if "max" in row else [])
        bars[row["name"]] = ", ".join(words)
    return bars


def cell(run, figure, rows):
    """One figure of one run, with the status of its row where it missed."""
    if run["fault"]:
        return "run failed"
    value = run["figures"].get(figure)
    if value is None or value == "none":
        return "none"
    for name in rows:
        status = run["rows"].get(name, {}).get("status", "")
        if status.startswith("missed"):
            return f"{value} missed"
    return value


def run_fault(run, figures):
    """Why a run failed: its stop, or the figures it did not print; empty if it did not."""
    if run["fault"]:
        return run["fault"]
    missing = [figure for figure in figures if run["figures"].get(figure, "none") == "none"]
    return f"no {', '.join(missing)}" if missing else ""


def limit_of(runs, rows, bars=None):
    """Limit text of a figure's rows as signoff printed it, or as the configuration sets it."""
    words = []
    for name in rows:
        limit = next((run["rows"][name]["limit"] for run in runs
                      if run["rows"].get(name, {}).get("limit")), (bars or {}).get(name, ""))
        words.append(f"{limit} ({name})" if limit else f"({name})")
    return ", ".join(words) or "no row"


def table(folder, runs, config=CONFIG, cpu=True):
    """Markdown tables of every bench's figures at each crossing, the faults and the CPU."""
    figure_rows, bars = rows_of(config), bars_of(config)
    benches, found = {}, {}
    for run in runs:
        bench, corner = split_run(run)
        if bench not in FIGURES:
            raise CrossingError(f"no figures are listed for bench {bench}")
        found[run] = read_log(Path(folder) / f"{run}.log", bench, corner)
        benches.setdefault(bench, {})[corner] = found[run]

    lines, faults = [], []
    for bench, by_corner in benches.items():
        corners = list(by_corner)
        lines += [f"### {bench}", "", "| Figure | Limit | " + " | ".join(corners) + " |",
                  "|---" * (len(corners) + 2) + "|"]
        for figure in FIGURES[bench]:
            rows = [name for name, source in figure_rows.items() if source == f"{bench}.{figure}"]
            values = [cell(by_corner[corner], figure, rows) for corner in corners]
            lines.append(f"| {figure} | {limit_of(by_corner.values(), rows, bars)} | "
                         + " | ".join(values) + " |")
        lines.append("")
        for corner, run in by_corner.items():
            fault = run_fault(run, FIGURES[bench])
            if fault:
                faults.append(f"{bench} at {corner}: {fault}")
    if faults:
        lines += ["Runs that failed:", ""] + [f"- {fault}" for fault in faults] + [""]
    if cpu:
        lines += cpu_table(costs_of(folder, runs, found))
    return "\n".join(lines), faults


# GNU time's lines in RUN.time, as the Makefile asks for them
TIME_LINE = re.compile(r"(user_s|system_s|wall_s) = (\d+\.?\d*)")
TIME_EXIT = re.compile(r"Command (exited with non-zero status|terminated by signal) \d+")


def read_time(path):
    """CPU and wall seconds of a whole run from GNU time's output."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no time file {path}")
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        match = TIME_LINE.fullmatch(line)
        if match:
            found[match.group(1)] = float(match.group(2))
        elif line and not TIME_EXIT.fullmatch(line):
            raise CrossingError(f"{path}: unread line {line!r}")
    missing = {"user_s", "system_s", "wall_s"} - set(found)
    if missing:
        raise CrossingError(f"{path} lacks {', '.join(sorted(missing))}")
    return {"cpu_s": found["user_s"] + found["system_s"], "wall_s": found["wall_s"]}


def simulator_cpu(folder):
    """CPU of the simulators of one run folder, from cpu.txt or cpu_s as mastlock.budget reads it."""
    rows = budget.cost(Path(folder) / "spec")
    return sum(row[3] for row in rows)


def run_cost(folder, run, exit_status):
    """Whole-run CPU and wall, and the simulators' CPU, or None where a failed run left none."""
    cost = read_time(Path(folder) / f"{run}.time")
    try:
        cost["simulator_s"] = simulator_cpu(Path(folder) / run)
    except (measure.MeasureError, OSError) as error:
        if exit_status == 0:
            raise CrossingError(f"{run}: {error}") from error
        cost["simulator_s"] = None
    return cost


def two_core_wall(costs, cores=2):
    """Wall time on a number of cores: the CPU shared out, or the longest run if longer."""
    if not costs:
        raise CrossingError("no runs to time")
    total = sum(cost["cpu_s"] for cost in costs.values())
    longest = max(costs, key=lambda run: costs[run]["cpu_s"])
    return max(total / cores, costs[longest]["cpu_s"]), longest


def cpu_table(costs):
    """Markdown table of each run's CPU, with the totals and the two-core estimate."""
    lines = ["### CPU", "", "| Run | CPU min | Simulator CPU min | Wall min |", "|---|---|---|---|"]
    for run, cost in costs.items():
        simulator = (f"{cost['simulator_s'] / 60:.1f}" if cost["simulator_s"] is not None
                     else "none, run failed")
        lines.append(f"| {run} | {cost['cpu_s'] / 60:.1f} | {simulator} | {cost['wall_s'] / 60:.1f} |")
    total = sum(cost["cpu_s"] for cost in costs.values())
    counted = [cost["simulator_s"] for cost in costs.values() if cost["simulator_s"] is not None]
    wall, longest = two_core_wall(costs)
    lines += [f"| all {len(costs)} | {total / 60:.1f} | {sum(counted) / 60:.1f} "
              f"({len(counted)} runs) | |", "",
              f"Total CPU {total / 60:.1f} min in {len(costs)} runs; the longest is {longest}, "
              f"{costs[longest]['cpu_s'] / 60:.1f} min. "
              f"Estimated wall time on two cores: {wall / 60:.1f} min.", ""]
    return lines


def costs_of(folder, runs, found):
    """Cost of each run, given each run's log as read."""
    return {run: run_cost(folder, run, found[run]["exit"]) for run in runs}


def split_lock_point(run):
    """Corner and common mode of a run named slicer@CORNER@VOLTS."""
    bench, _, rest = run.partition("@")
    corner, _, volts = rest.partition("@")
    if bench != "slicer" or not corner or not volts:
        raise CrossingError(f"run {run!r} is not slicer@CORNER@VOLTS")
    try:
        float(volts)
    except ValueError:
        raise CrossingError(f"run {run!r} has no common mode in volts") from None
    return corner, volts


def lock_points(folder, runs):
    """Markdown table of the slicer's offset and walk at each corner and common mode."""
    found, modes, corners = {}, [], []
    for run in runs:
        corner, volts = split_lock_point(run)
        found[run] = read_log(Path(folder) / f"{run}.log", "slicer", corner, ("cm", volts))
        modes += [volts] if volts not in modes else []
        corners += [corner] if corner not in corners else []

    header = ["Corner"] + [f"{figure} at {volts} V" for volts in modes
                           for figure in ("offset_mv", "walk_uv")]
    lines = ["### slicer at the lock points", "", "| " + " | ".join(header) + " |",
             "|---" * len(header) + "|"]
    faults = []
    for corner in corners:
        values = []
        for volts in modes:
            run = found.get(f"slicer@{corner}@{volts}")
            if run is None:
                raise CrossingError(f"no run of slicer at {corner} and {volts} V")
            values += [cell(run, figure, []) for figure in ("offset_mv", "walk_uv")]
            fault = run_fault(run, ("offset_mv", "walk_uv"))
            if fault:
                faults.append(f"slicer at {corner}, {volts} V: {fault}")
        lines.append(f"| {corner} | " + " | ".join(values) + " |")
    lines.append("")
    if faults:
        lines += ["Runs that failed:", ""] + [f"- {fault}" for fault in faults] + [""]
    lines += cpu_table(costs_of(folder, runs, found))
    return "\n".join(lines), faults


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lock-points", action="store_true",
                        help="runs named slicer@CORNER@VOLTS of make slicer-lock-points")
    parser.add_argument("folder")
    parser.add_argument("runs", nargs="+", help="BENCH@CORNER")
    options = parser.parse_args(argv)
    if options.lock_points:
        text, faults = lock_points(options.folder, options.runs)
    else:
        text, faults = table(options.folder, options.runs)
    print(text)
    if faults:
        print(f"crossings: {len(faults)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
