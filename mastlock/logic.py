"""Logic bench: the self-checking bench around the loop model, the reset test and the
logic's power on the acceptance timeline, all in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from mastlock import cpu, demod, measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
MODEL = ROOT / "model" / "loop_model.sv"
NETLIST = ROOT / "build" / "synth" / "ctrl.v"
RTL = [ROOT / "rtl" / "ctrl_cg.sv", ROOT / "rtl" / "ctrl_count.sv", ROOT / "rtl" / "ctrl.sv"]
# Icarus runs of about a second each; a run past this is hung.
TIMEOUT = 600


class LogicError(Exception):
    """A bench that did not compile, did not run, or printed no figure."""


def figure(log, name):
    """The one count a bench log printed as 'name = N'."""
    try:
        value = measure.printed_value(log, name)
    except measure.MeasureError as error:
        raise LogicError(str(error)) from error
    if value != int(value) or value < 0:
        raise LogicError(f"'{name} = {value:g}' is not a count")
    return int(value)


def failed_checks(log):
    """Names of the checks that a bench log marks FAIL."""
    return re.findall(r"^FAIL (.*?)(?: at [\d.]+ ns)?\s*$", log, re.M)


def bench_failures(log):
    """Failure count of the main bench, which must match its FAIL lines."""
    count = figure(log, "failures")
    names = failed_checks(log)
    if count != len(names):
        raise LogicError(f"failures = {count} but {len(names)} FAIL lines")
    if "ok   " not in log and count == 0:
        raise LogicError("the bench passed no check")
    return count, names


def run(sources, top_name, folder, plusargs=()):
    """Compile the sources with Icarus and run them in folder; return the run's output."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing {source}")
    binary = Path(folder) / f"{top_name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "bench"), "-o", str(binary),
                                  *map(str, sources)],
                                 capture_output=True, text=True, timeout=TIMEOUT)
    if compile_run.returncode != 0:
        raise LogicError(f"{top_name} did not compile:\n{compile_run.stderr[-2000:]}")
    sim = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                         timeout=TIMEOUT, cwd=folder)
    (Path(folder) / f"{top_name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise LogicError(f"{top_name} stopped with status {sim.returncode}:\n{sim.stdout[-2000:]}")
    return sim.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # bench around the model, on the RTL
    log = run([ROOT / "bench" / "logic_tb.sv", MODEL, *RTL, *CELL_MODELS], "logic_tb", folder)
    failures, names = bench_failures(log)
    for line in log.splitlines():
        if line.startswith("     "):
            print(line.strip())

    # reset test on the RTL and on the gate netlist
    unknowns = {}
    for label, design in (("rtl", RTL), ("gates", [NETLIST])):
        reset_log = run([ROOT / "bench" / "logic_reset_tb.sv", *design, *CELL_MODELS],
                        f"logic_reset_{label}", folder)
        unknowns[label] = figure(reset_log, "reset_unknowns")

    # gate netlist on the acceptance timeline, for its power
    run([ROOT / "bench" / "logic_power_tb.sv", MODEL, NETLIST, *CELL_MODELS], "logic_power", folder)
    vcd = folder / "ctrl.vcd"
    cells, share = demod.logic_power(vcd, vdd)
    tree = demod.clock_tree(vcd, vdd)

    for name in names:
        print(f"failed: {name}")
    print(f"failures = {failures}")
    print(f"reset_unknowns_rtl = {unknowns['rtl']}")
    print(f"reset_unknowns_gates = {unknowns['gates']}")
    print(f"reset_unknowns = {unknowns['rtl'] + unknowns['gates']}")
    print(f"logic_cells_uw = {cells:.6g}")
    print(f"clock_tree_uw = {tree:.6g}")
    print(f"logic_uw = {cells + tree:.6g}")
    print(f"logic_annotated = {share:.6g}")
    print(f"cpu_s = {cpu.process_seconds():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
