"""CPU cost of each bench in a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

from mastlock import measure

# ngspice's `rusage all`, summed over every deck of a run
RUSAGE = {
    "iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.M),
    "points": re.compile(r"^Transient timepoints = (\d+)\s*$", re.M),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)\s*$", re.M),
}
CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.M)
LOGS = ("run.log", "command.log")
SAMPLE = "_sample_"


def runs(corner_folder):
    """The run folders of one bench at one corner: the highest folders that hold a log."""
    corner_folder = Path(corner_folder)
    if any((corner_folder / log).is_file() for log in LOGS):
        return [corner_folder]
    found = []
    for child in sorted(path for path in corner_folder.iterdir() if path.is_dir()):
        found += runs(child)
    return found


def cpu_seconds(folder):
    """CPU of one run: a deck's cpu.txt, or the cpu_s that a command printed."""
    folder = Path(folder)
    if (folder / "command.log").is_file():
        text = (folder / "command.log").read_text(errors="replace")
        where = "command.log"
    else:
        text = (folder / "cpu.txt").read_text() if (folder / "cpu.txt").is_file() else ""
        where = "cpu.txt"
    values = CPU.findall(text)
    if len(values) != 1:
        raise measure.MeasureError(f"{folder}: {len(values)} cpu_s lines in {where}, not one")
    return measure.finite(float(values[0]), f"{folder} cpu_s")


def rusage(folder):
    """Transient iterations, time points and rejected points over every deck log below folder."""
    totals = dict.fromkeys(RUSAGE, 0)
    decks = 0
    for log in sorted(Path(folder).rglob("run.log")):
        text = log.read_text(errors="replace")
        found = {name: pattern.findall(text) for name, pattern in RUSAGE.items()}
        if not found["points"]:
            # an AC or operating-point deck has no transient
            continue
        counts = {len(values) for values in found.values()}
        if counts != {1}:
            raise measure.MeasureError(f"{log}: the transient statistics are incomplete")
        for name, values in found.items():
            totals[name] += int(values[0])
        decks += 1
    return totals, decks


def cost(spec_folder):
    """Rows of (bench, corner, runs, CPU s, iterations a point, rejected share) of a spec folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise measure.MeasureError(f"no run folder {spec_folder}")
    rows = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        # Mismatch samples of one corner, CORNER_sample_N, count as runs of that corner.
        corners = {}
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = runs(folder)
            if not found:
                raise measure.MeasureError(f"{folder} holds no run")
            corners.setdefault(folder.name.split(SAMPLE)[0], []).extend(found)
        for corner, folders in corners.items():
            seconds = sum(cpu_seconds(folder) for folder in folders)
            totals = dict.fromkeys(RUSAGE, 0)
            for folder in folders:
                counts, _ = rusage(folder)
                for name in totals:
                    totals[name] += counts[name]
            per_point = totals["iterations"] / totals["points"] if totals["points"] else None
            rejected = totals["rejected"] / totals["points"] if totals["points"] else None
            rows.append((bench.name, corner, len(folders), seconds, per_point, rejected))
    if not rows:
        raise measure.MeasureError(f"{spec_folder} holds no bench")
    return rows


def table(rows):
    """The rows as a Markdown table, with the total."""
    lines = ["| Bench | Corner | Runs | CPU min | Iterations a point | Rejected points |",
             "|---|---|---|---|---|---|"]
    for bench, corner, count, seconds, per_point, rejected in rows:
        iterations = f"{per_point:.2f}" if per_point is not None else "no transient"
        share = f"{100 * rejected:.0f}%" if rejected is not None else ""
        lines.append(f"| {bench} | {corner} | {count} | {seconds / 60:.1f} | {iterations} | {share} |")
    total = sum(row[3] for row in rows)
    lines.append(f"| all | | {sum(row[2] for row in rows)} | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a run's spec folder, such as build/signoff/mast-lock/spec")
    options = parser.parse_args(argv)
    print(table(cost(options.spec)))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
