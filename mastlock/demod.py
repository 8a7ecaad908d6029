"""Acceptance-run figures from the demod bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from mastlock import measure

# Timeline of bench/demod.sp
ENABLE = 1e-6
DATA_START = 21e-6
BIT_TIME = 5e-6
PATTERN = "10111000"
CARRIER = 8e6
POWER_WINDOW = (16e-6, 20e-6)
SETTLE_CHECK = 125e-9
LEAST_ANNOTATED = 0.9
# AVG is read this long before each slicer clock rise, clear of the edge's own coupling.
BEFORE_EDGE = 20e-9

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["v(xcore.vctrl)", "v(xcore.dat)", "v(xcore.avg)", "v(data)", "v(lock)",
           "v(xcore.track)", "v(fb)", "v(ref)", "v(cks)", "v(en)", "i(vdd)"]


def figures(path, vdd):
    """Every figure of the run from its waveform table."""
    time, wave = measure.read_table(path, COLUMNS)
    half = vdd / 2
    enable = measure.crossings(time, wave["v(en)"], half, "rise")
    if len(enable) != 1:
        raise measure.MeasureError(f"EN rose {len(enable)} times")
    enable = float(enable[0])

    result = {}
    result["bit_errors"] = measure.bit_errors(time, wave["v(data)"], wave["v(cks)"], PATTERN,
                                              DATA_START, half)
    edges = measure.crossings(time, wave["v(fb)"], half, "rise")
    lock = measure.lock_time(edges, CARRIER, enable, DATA_START)
    if lock is not None:
        result["lock_us"] = lock * 1e6
    fall = measure.first_fall(time, wave["v(xcore.track)"], half, enable)
    if fall is not None:
        result["track_us"] = (fall - enable) * 1e6
    result["avg_walk_uv"] = measure.walk_per_clock(time, wave["v(xcore.avg)"], wave["v(cks)"], half,
                                                   DATA_START, len(PATTERN), BEFORE_EDGE) * 1e6
    result["swing_mv"] = measure.swing(time, wave["v(xcore.vctrl)"], PATTERN, DATA_START,
                                       BIT_TIME) * 1e3
    pulse = measure.shortest_pulse(time, wave["v(data)"], half, DATA_START)
    if pulse is not None:
        result["data_shortest_pulse_us"] = pulse * 1e6
    result["vctrl_after_en_v"] = float(measure.sample(time, wave["v(xcore.vctrl)"],
                                                      enable + SETTLE_CHECK)[0])
    current = measure.average(time, wave["i(vdd)"], enable + POWER_WINDOW[0],
                              enable + POWER_WINDOW[1])
    result["transistor_uw"] = measure.finite(-current * vdd * 1e6, "transistor power")
    return result


def logic_power(vcd, vdd):
    """Logic power in uW from OpenSTA on the synthesised netlist at the run's activity."""
    netlist = ROOT / "build" / "synth" / "ctrl.v"
    for needed in (netlist, vcd):
        if not Path(needed).is_file():
            raise measure.MeasureError(f"missing {needed}")
    script = Path(vcd).with_name("power.tcl")
    script.write_text((ROOT / "flow" / "power.tcl").read_text()
                      .replace("@NETLIST@", str(netlist)).replace("@VCD@", str(vcd))
                      .replace("@LIBERTY@", liberty()))
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, timeout=300)
    found = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise measure.MeasureError(f"OpenSTA gave no power report:\n{run.stdout[-1500:]}{run.stderr[-500:]}")
    share = annotated_share(run.stdout)
    if share < LEAST_ANNOTATED:
        raise measure.MeasureError(f"only {share:.0%} of the netlist's pins have activity from the run")
    # The library is characterised at 1.2 V; scale to the run's supply as CV^2.
    return float(found.group(4)) * 1e6 * (vdd / 1.2) ** 2, share


def annotated_share(report):
    """Share of the netlist's pins whose activity came from the VCD, from report_activity_annotation."""
    counts = dict(re.findall(r"^([a-z]+)\s+(\d+)\s*$",
                             report.split("Total", 1)[-1], re.M))
    if "vcd" not in counts or "unannotated" not in counts:
        raise measure.MeasureError("OpenSTA printed no activity annotation report")
    total = sum(int(count) for count in counts.values())
    if total == 0:
        raise measure.MeasureError("the activity annotation report counts no pins")
    return int(counts["vcd"]) / total


def liberty():
    """The kit's typical standard-cell Liberty."""
    return str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" /
               "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = figures(folder / "demod.txt", vdd)
    result["logic_uw"], result["logic_annotated"] = logic_power(folder / "ctrl.vcd", vdd)
    result["power_uw"] = result["transistor_uw"] + result["logic_uw"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "lock_us" not in result:
        print("the VCO never stayed within 1% of the carrier for 2 us before the data")
    if "track_us" not in result:
        print("TRACK never fell after enable")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"demod: {error}", file=sys.stderr)
        sys.exit(1)
