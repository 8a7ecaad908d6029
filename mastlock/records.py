"""Long records of the loop model."""

import argparse
import concurrent.futures
import datetime
import subprocess
import sys
from pathlib import Path

from mastlock import measure, model

ROOT = Path(__file__).resolve().parent.parent
JOBS = 2
PRBS_BITS = 10000
OFFSETS = (10e-3, -10e-3)
# Lock-in: a step from lock at 30 us, watched for 50 us
STEP_NS = 30000
WATCH_NS = 50000
RESOLUTION = 10e3
# The IF must stay positive; the VCO's range ends the search well inside these.
LARGEST_STEP = {1: 10e6, -1: 7.9e6}
LEAST_STEP = 10e3
PRBS_TIMEOUT = 3600


def corners(pairs):
    """Corner names and parameters from NAME=FILE arguments.

    A corner whose file is missing keeps the reason in place of its parameters, so that its
    rows are written as failed runs.
    """
    result = {}
    for pair in pairs:
        name, _, path = pair.partition("=")
        if not name or not path:
            raise measure.MeasureError(f"{pair!r} is not CORNER=FILE")
        if not Path(path).is_file():
            result[name] = f"no parameters, the block benches at {name} gave no {path}"
            continue
        result[name] = model.read_params(path)
    return result


def run_id():
    """Date and commit of this run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return date, commit + (" with uncommitted changes" if dirty else "")


def trial(binary, params, folder, args, timeout=model.MODEL_TIMEOUT):
    """One model run with its own parameter file; its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / model.PARAMS
    model.write_params(path, params, "long record")
    return model.run_model(binary, path, args, folder, timeout=timeout)


# ----------------------------------------------------------------------
# PRBS error counts
# ----------------------------------------------------------------------
def prbs_run(binary, name, params, offset, folder):
    if isinstance(params, str):
        return {"failed": params}
    params = dict(params, slicer_offset_v=offset)
    where = folder / f"prbs_{name}_{offset * 1e3:+.0f}mv"
    try:
        figures = trial(binary, params, where, [f"+prbs={PRBS_BITS}"], timeout=PRBS_TIMEOUT)
        return {"bits": int(figures["bits"]), "errors": int(figures["bit_errors"]),
                "lock_us": figures.get("lock_us"), "track_us": figures.get("track_us")}
    except (RuntimeError, KeyError, subprocess.TimeoutExpired, measure.MeasureError) as error:
        return {"failed": str(error).splitlines()[0]}


def prbs(tables, folder):
    """Errors over PRBS-15 at each corner and slicer offset."""
    binary = model.build_model(folder)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for name, params in tables.items():
            for offset in OFFSETS:
                print(f"prbs: {name} at {offset * 1e3:+.0f} mV, {PRBS_BITS} bits", file=sys.stderr,
                      flush=True)
                jobs[name, offset] = pool.submit(prbs_run, binary, name, params, offset, folder)
    return {key: job.result() for key, job in jobs.items()}


def prbs_table(results):
    rows = ["| Corner | Slicer offset | Bits | Errors | Lock | TRACK low |",
            "|---|---|---|---|---|---|"]
    for (name, offset), result in results.items():
        if "failed" in result:
            rows.append(f"| {name} | {offset * 1e3:+.0f} mV | | run failed: {result['failed']} | | |")
            continue
        lock = "never" if result["lock_us"] is None else f"{result['lock_us']:.2f} us"
        track = "never" if result["track_us"] is None else f"{result['track_us']:.2f} us"
        rows.append(f"| {name} | {offset * 1e3:+.0f} mV | {result['bits']} | {result['errors']} | "
                    f"{lock} | {track} |")
    return "\n".join(rows)


# ----------------------------------------------------------------------
# lock-in range
# ----------------------------------------------------------------------
def follows(binary, params, step, folder):
    """True if the loop, locked on the carrier, follows an IF step without a cycle slip."""
    figures = trial(binary, params, folder, [f"+step_hz={step:.0f}", f"+step_ns={STEP_NS}",
                                             f"+stop_ns={STEP_NS + WATCH_NS}"])
    if figures.get("lock_us") is None or figures["lock_us"] * 1e3 > STEP_NS:
        raise measure.MeasureError("the loop did not lock on the carrier before the step")
    return figures["slip_cycles"] <= 1


def lockin_side(binary, name, params, sign, folder):
    """Largest step of one sign followed without a slip, by bisection to the resolution."""
    where = folder / f"lockin_{name}_{'up' if sign > 0 else 'down'}"
    if isinstance(params, str):
        return {"failed": params}
    try:
        if not follows(binary, params, sign * LEAST_STEP, where):
            return {"failed": f"slips at {LEAST_STEP / 1e3:.0f} kHz"}
        low, high = LEAST_STEP, LARGEST_STEP[sign]
        if follows(binary, params, sign * high, where):
            return {"range": high, "bound": True}
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            if follows(binary, params, sign * middle, where):
                low = middle
            else:
                high = middle
        return {"range": low, "slip": high}
    except (RuntimeError, KeyError, subprocess.TimeoutExpired, measure.MeasureError) as error:
        return {"failed": str(error).splitlines()[0]}


def lockin(tables, folder):
    """Lock-in range of each sign at each corner."""
    binary = model.build_model(folder)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for name, params in tables.items():
            for sign in (1, -1):
                print(f"lockin: {name}, {'upward' if sign > 0 else 'downward'} steps",
                      file=sys.stderr, flush=True)
                jobs[name, sign] = pool.submit(lockin_side, binary, name, params, sign, folder)
    return {key: job.result() for key, job in jobs.items()}


def lockin_table(results):
    rows = ["| Corner | Step | Lock-in range | First step that slips |", "|---|---|---|---|"]
    for (name, sign), result in results.items():
        side = "upward" if sign > 0 else "downward"
        if "failed" in result:
            rows.append(f"| {name} | {side} | run failed: {result['failed']} | |")
        elif result.get("bound"):
            rows.append(f"| {name} | {side} | at least {result['range'] / 1e6:.2f} MHz | none searched |")
        else:
            rows.append(f"| {name} | {side} | {result['range'] / 1e6:.2f} MHz | "
                        f"{result['slip'] / 1e6:.2f} MHz |")
    return "\n".join(rows)


# ----------------------------------------------------------------------
# documents
# ----------------------------------------------------------------------
PRBS_TEXT = """# PRBS error counts

The loop model decides {bits} bits of PRBS-15 (x^15 + x^14 + 1, seed all ones) at each corner, with
the slicer's offset set to +10 mV and to -10 mV. Each record starts with the acceptance preamble:
EN rises at 1 us and the 8 MHz carrier runs to 21 us. TRACK falls 8 REF cycles after the model's
lock, which is 16 REF cycles in a row without WIDE, as the logic does. A one is the upper tone at
+300 kHz, each bit lasts 5 us, and SLICE is read at the CKS rise 3.0 us into the bit.

You repeat the run with `make prbs`. Each corner's parameters come from that corner's block
benches (the model_params bench, VCO {source}).

Run of {date}, commit {commit}.

{table}
"""

LOCKIN_TEXT = """# Lock-in range

The lock-in range is the largest step of the IF from lock that the loop follows without a cycle
slip. The loop model locks on the 8 MHz carrier, the IF steps at 30 us, and the REF and VCO rising
edges are counted from the step for 50 us. A difference of two or more is a slip. The step is
found by bisection to 10 kHz, upward and downward, at each corner.

Downward, a step ends where it asks the VCO for less than it gives at the OTA's lower limit of
0.15 V, so that side of the range is the tuning range's.

You repeat the run with `make lockin`. Each corner's parameters come from that corner's block
benches (the model_params bench, VCO {source}).

Run of {date}, commit {commit}.

{table}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the loop model.")
    parser.add_argument("record", choices=["prbs", "lockin"])
    parser.add_argument("corners", nargs="+", help="CORNER=PARAMETER_FILE")
    parser.add_argument("--out", required=True, help="the record's document")
    parser.add_argument("--work", default=str(ROOT / "build" / "model" / "records"))
    parser.add_argument("--source", default="extracted", help="the VCO's netlist in the block benches")
    options = parser.parse_args(argv)
    tables = corners(options.corners)
    folder = Path(options.work)
    folder.mkdir(parents=True, exist_ok=True)
    date, commit = run_id()
    if options.record == "prbs":
        results = prbs(tables, folder)
        text = PRBS_TEXT.format(bits=PRBS_BITS, source=options.source, date=date, commit=commit,
                                table=prbs_table(results))
    else:
        results = lockin(tables, folder)
        text = LOCKIN_TEXT.format(source=options.source, date=date, commit=commit,
                                  table=lockin_table(results))
    Path(options.out).write_text(text)
    print(text)
    failed = [key for key, result in results.items() if "failed" in result]
    if failed:
        print(f"records: {len(failed)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RuntimeError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
