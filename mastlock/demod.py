"""Acceptance-run figures from the demod bench."""

import math
import os
import re
import subprocess
import sys
from collections import Counter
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
# Clock tree: one kit buffer (sg13g2_buf_1) for every eight flip-flops on a clock net, or part
# of eight. Its energy a clock cycle at 1.2 V and 25 C, from the kit's typical Liberty: internal
# 6.1 fJ rising and 6.1 fJ falling into about 8 clock pins, and 2.26 fF of input pin at 1.2 V.
FLOPS_PER_BUFFER = 8
BUFFER_ENERGY = 6.1e-15 + 6.1e-15 + 2.26e-15 * 1.2 ** 2
SCOPE = ("ctrl_cosim", "dut")
FLOP = re.compile(r"^\s*(sg13g2_s?df\w*)\s+\S+\s*\((.*?)\);", re.M | re.S)
CLOCK_PIN = re.compile(r"\.CLK\(([^()]*)\)")

# Blocks of the core, each behind its own 0 V supply source; the buffers are the logic outputs' kit cells.
BLOCKS = ("bias", "limiter", "pfd", "pi_network", "ota", "test_mux", "vco", "data_filter", "slicer",
          "buffers")
BLOCK_COLUMNS = {block: f"i(v.xcore.vsupply_{block})" for block in BLOCKS}
# The blocks' supply currents add up to the core's by construction; a wider gap means a lost column.
BLOCK_SUM_TOLERANCE = 0.01

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["v(xcore.vctrl)", "v(xcore.dat)", "v(xcore.avg)", "v(data)", "v(lock)",
           "v(xcore.track)", "v(fb)", "v(ref)", "v(cks)", "v(en)", "i(vdd)"]


def figures(path, vdd):
    """Every figure of the run from its waveform table."""
    time, wave = measure.read_table(path, COLUMNS)
    half = vdd / 2
    enable = enable_time(time, wave["v(en)"], half)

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
    flag = measure.first_rise(time, wave["v(lock)"], half, enable)
    if flag is not None:
        result["lock_flag_us"] = (flag - enable) * 1e6
        if lock is not None:
            result["lock_flag_lag_us"] = result["lock_flag_us"] - result["lock_us"]
    drops = measure.lock_drops(time, wave["v(lock)"], half, enable)
    if drops is not None:
        result["lock_drops"] = drops
    pulse = measure.shortest_pulse(time, wave["v(data)"], half, DATA_START)
    if pulse is not None:
        result["data_shortest_pulse_us"] = pulse * 1e6
    result["vctrl_after_en_v"] = float(measure.sample(time, wave["v(xcore.vctrl)"],
                                                      enable + SETTLE_CHECK)[0])
    current = measure.average(time, wave["i(vdd)"], enable + POWER_WINDOW[0],
                              enable + POWER_WINDOW[1])
    result["transistor_uw"] = measure.finite(-current * vdd * 1e6, "transistor power")
    return result


def enable_time(time, en, half):
    """The one rise of EN."""
    enable = measure.crossings(time, en, half, "rise")
    if len(enable) != 1:
        raise measure.MeasureError(f"EN rose {len(enable)} times")
    return float(enable[0])


def block_figures(path, vdd):
    """Each block's supply power in uW over the power window, as power_BLOCK_uw."""
    time, wave = measure.read_table(path, ["v(en)", "i(vdd)", *BLOCK_COLUMNS.values()])
    enable = enable_time(time, wave["v(en)"], vdd / 2)
    _, blocks = power_by_block(time, wave, vdd, enable + POWER_WINDOW[0], enable + POWER_WINDOW[1])
    return {f"power_{block}_uw": power for block, power in blocks.items()}


def power_by_block(time, wave, vdd, start, stop):
    """Supply power of the core and of each block in uW over a window; the blocks must add up."""
    missing = [column for column in ["i(vdd)", *BLOCK_COLUMNS.values()] if column not in wave]
    if missing:
        raise measure.MeasureError(f"no supply current {', '.join(missing)}")
    # The bench's source delivers negative current; each block's source carries it into the block.
    total = measure.finite(-measure.average(time, wave["i(vdd)"], start, stop) * vdd * 1e6,
                           "transistor power")
    if total <= 0:
        raise measure.MeasureError(f"the core draws {total:.6g} uW")
    blocks = {block: measure.finite(measure.average(time, wave[column], start, stop) * vdd * 1e6,
                                    f"{block} power")
              for block, column in BLOCK_COLUMNS.items()}
    gap = sum(blocks.values()) - total
    if abs(gap) > BLOCK_SUM_TOLERANCE * total:
        raise measure.MeasureError(f"the blocks draw {sum(blocks.values()):.6g} uW, the core "
                                   f"{total:.6g} uW, {gap / total:+.1%} apart")
    return total, blocks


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


def net_name(name):
    """A net's name as the netlist and the VCD both spell it: no escape, no spaces."""
    return name.strip().lstrip("\\").replace(" ", "")


def clock_loads(netlist):
    """Flip-flops on each clock net of a gate netlist's text."""
    loads = Counter()
    for _, pins in FLOP.findall(netlist):
        clock = CLOCK_PIN.search(pins)
        if not clock:
            raise measure.MeasureError("a flip-flop in the netlist has no clock pin")
        loads[net_name(clock.group(1))] += 1
    if not loads:
        raise measure.MeasureError("the netlist has no flip-flops")
    return dict(loads)


def vcd_rises(path, scope, nets):
    """Rising edges of each named one-bit net in a VCD scope, and the record's length in s."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no VCD {path}")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    tokens = path.read_text().split()
    step = None
    stack = []
    codes = {}
    rises = {name: 0 for name in nets}
    now = first = 0
    i = 0
    while i < len(tokens):
        token = tokens[i]
        if token == "$timescale":
            text = "".join(tokens[i + 1:tokens.index("$end", i)])
            found = re.fullmatch(r"(\d+)(s|ms|us|ns|ps|fs)", text)
            if not found:
                raise measure.MeasureError(f"{path} has an unread timescale {text!r}")
            step = int(found.group(1)) * units[found.group(2)]
            i = tokens.index("$end", i) + 1
        elif token == "$scope":
            stack.append(tokens[i + 2])
            i += 4
        elif token == "$upscope":
            stack.pop()
            i += 2
        elif token == "$var":
            width, code, name = tokens[i + 2], tokens[i + 3], net_name(tokens[i + 4])
            if tuple(stack) == tuple(scope) and name in rises and width == "1":
                codes.setdefault(code, []).append(name)
            i = tokens.index("$end", i) + 1
        elif token.startswith("$"):
            i = tokens.index("$end", i) + 1 if token not in ("$end",) else i + 1
        elif token[0] in "bBrR":
            # a vector or real change names its net in the next token
            i += 2
        elif token.startswith("#"):
            try:
                now = int(token[1:])
            except ValueError as error:
                raise measure.MeasureError(f"{path} has an unread time {token!r}") from error
            i += 1
        else:
            if token[0] == "1" and token[1:] in codes:
                for name in codes[token[1:]]:
                    rises[name] += 1
            i += 1
    if step is None:
        raise measure.MeasureError(f"{path} has no timescale")
    missing = sorted(set(nets) - {name for names in codes.values() for name in names})
    if missing:
        raise measure.MeasureError(f"{path} lacks clock nets {', '.join(missing)}")
    if now <= first:
        raise measure.MeasureError(f"{path} spans no time")
    return rises, (now - first) * step


def clock_tree_uw(loads, rises, duration, vdd):
    """Power of the clock buffers that a flow would add, in uW, at each net's own rate."""
    energy = BUFFER_ENERGY * (vdd / 1.2) ** 2
    return sum(math.ceil(count / FLOPS_PER_BUFFER) * rises[net] / duration * energy
               for net, count in loads.items()) * 1e6


def clock_tree(vcd, vdd):
    """Clock-tree share of the logic power at the run's activity, in uW."""
    netlist = ROOT / "build" / "synth" / "ctrl.v"
    if not netlist.is_file():
        raise measure.MeasureError(f"missing {netlist}")
    loads = clock_loads(netlist.read_text())
    rises, duration = vcd_rises(vcd, SCOPE, loads)
    return clock_tree_uw(loads, rises, duration, vdd)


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
    result.update(block_figures(folder / "demod.txt", vdd))
    result["logic_cells_uw"], result["logic_annotated"] = logic_power(folder / "ctrl.vcd", vdd)
    result["clock_tree_uw"] = clock_tree(folder / "ctrl.vcd", vdd)
    result["logic_uw"] = result["logic_cells_uw"] + result["clock_tree_uw"]
    result["power_uw"] = result["transistor_uw"] + result["logic_uw"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "lock_us" not in result:
        print("the VCO never stayed within 1% of the carrier for 2 us before the data")
    if "track_us" not in result:
        print("TRACK never fell after enable")
    if "lock_flag_lag_us" not in result:
        print("LOCK never rose after enable, or the loop never locked, so lock_flag_lag_us has no figure")
    if "lock_drops" not in result:
        print("LOCK never rose after enable, so lock_drops has no figure")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"demod: {error}", file=sys.stderr)
        sys.exit(1)
