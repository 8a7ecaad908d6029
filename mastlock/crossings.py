"""Crossing table from the runs of make crossings."""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("bench/crossings.toml")

# Figures shown for each bench, in table order
FIGURES = {
    "demod": ["bit_errors", "lock_us", "track_us", "swing_mv", "vctrl_after_en_v",
              "transistor_uw", "logic_uw", "power_uw"],
    "startup": ["ready_us", "bias_us", "vref_us", "limiter_us", "vco_us", "vco_final_mhz"],
    "limiter": ["freq_mhz", "duty_pct", "delay_ns", "i_ua", "freq_hi_mhz", "freq_lo_mhz",
                "freq_25mv_mhz", "duty_25mv_pct"],
    "pfd": ["area_0p5_ns", "area_4_ns", "area_20_ns", "min_pulse_ns", "wide_at_4ns",
            "wide_at_20ns", "i_ua"],
    "ota": ["phase_margin_deg", "cross_mhz", "gain_dc_db", "gbw_mhz"],
    "vco": ["fmin_mhz", "fmax_mhz", "f_vref_mhz", "kv_mhz_per_v", "vlock_v", "i_ua"],
    "filter": ["mux_r_kohm", "track_tau_us", "inject_mv", "dat_tau_us", "hold_tau_us",
               "run16_mv"],
    "slicer": ["offset_mv", "i_ua"],
    "loop": ["phase_margin_deg", "crossover_khz", "kf_mv_per_rad", "kv_mhz_per_v", "vlock_v",
             "fn_khz", "zeta", "ota_gain_db"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}|none|{NUMBER}\.\.{NUMBER}.*)")
ROW = re.compile(r"row (\w+), ([^:]+): (.*)")
LIMIT = re.compile(r"\((at (?:least|most) [^)]*|no limit)\)")


class CrossingError(Exception):
    """A run whose log cannot be read."""


def split_run(run):
    """Bench and corner of a run named BENCH@CORNER."""
    bench, _, corner = run.partition("@")
    if not bench or not corner:
        raise CrossingError(f"run {run!r} is not BENCH@CORNER")
    return bench, corner


def read_log(path, bench, corner):
    """Figures, rows and fault of one run from the output of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no log {path}")
    lines = path.read_text().splitlines()
    status = re.fullmatch(r"exit status (\d+)", lines[-1].strip()) if lines else None
    if not status:
        raise CrossingError(f"{path} does not end with the run's exit status")

    found = {"exit": int(status.group(1)), "figures": {}, "rows": {}, "fault": None}
    summary = [line for line in lines if line.startswith(f"{bench} {corner}: ")]
    if len(summary) != 1:
        raise CrossingError(f"{path} has {len(summary)} summary lines for {bench} at {corner}")
    words = summary[0].split(": ", 1)[1].split(", ")
    matches = [FIGURE.fullmatch(word) for word in words]
    if all(matches):
        found["figures"] = {match.group(1): match.group(2) for match in matches}
    elif re.fullmatch(r"\w+=\S+ and \d+ more", words[-1]) and all(matches[:-1]):
        raise CrossingError(f"{path} lists only some figures of {bench}")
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


def rows_of(config):
    """{row name: figure} of the rows that hold at every corner, following includes."""
    config = Path(config)
    if not config.is_file():
        raise CrossingError(f"no configuration {config}")
    try:
        settings = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{config}: {error}") from error
    found = {}
    if "include" in settings:
        found |= rows_of(settings["include"])
    for row in settings.get("spec", []):
        if "corners" not in row and "samples" not in row:
            found[row["name"]] = row["figure"]
    return found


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


def limit_of(runs, rows):
    """Limit text of a figure's rows as signoff printed it."""
    words = []
    for name in rows:
        limit = next((run["rows"][name]["limit"] for run in runs
                      if run["rows"].get(name, {}).get("limit")), "")
        words.append(f"{limit} ({name})" if limit else f"({name})")
    return ", ".join(words) or "no row"


def table(folder, runs, config=CONFIG):
    """Markdown tables of every bench's figures at each crossing, and the faults."""
    figure_rows = rows_of(config)
    benches = {}
    for run in runs:
        bench, corner = split_run(run)
        if bench not in FIGURES:
            raise CrossingError(f"no figures are listed for bench {bench}")
        benches.setdefault(bench, {})[corner] = read_log(Path(folder) / f"{run}.log", bench, corner)

    lines, faults = [], []
    for bench, by_corner in benches.items():
        corners = list(by_corner)
        lines += [f"### {bench}", "", "| Figure | Limit | " + " | ".join(corners) + " |",
                  "|---" * (len(corners) + 2) + "|"]
        for figure in FIGURES[bench]:
            rows = [name for name, source in figure_rows.items() if source == f"{bench}.{figure}"]
            values = [cell(by_corner[corner], figure, rows) for corner in corners]
            lines.append(f"| {figure} | {limit_of(by_corner.values(), rows)} | "
                         + " | ".join(values) + " |")
        lines.append("")
        for corner, run in by_corner.items():
            if run["fault"]:
                faults.append(f"{bench} at {corner}: {run['fault']}")
    if faults:
        lines += ["Runs that failed:", ""] + [f"- {fault}" for fault in faults] + [""]
    return "\n".join(lines), faults


def main(argv):
    if len(argv) < 2:
        raise CrossingError("usage: python3 -m mastlock.crossings FOLDER BENCH@CORNER ...")
    text, faults = table(argv[0], argv[1:])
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
