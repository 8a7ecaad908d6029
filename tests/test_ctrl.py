"""Control logic in Icarus: reset, lock, and a pass through a test mode."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v")]


def run_bench(bench, tmp_path, source=ROOT / "rtl" / "ctrl.sv"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(source),
                    str(ROOT / "rtl" / "ctrl_cg.sv"), str(ROOT / "rtl" / "ctrl_count.sv"), *CELL_MODELS],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60, check=True)
    print(run.stdout)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert found, "the bench printed no failure count"
    return int(found.group(1)), run.stdout


def test_mode_change_clears_lock_and_rearms_track(tmp_path):
    failures, log = run_bench(ROOT / "tests" / "cases" / "ctrl_modes_tb.sv", tmp_path)
    assert failures == 0, log
    assert log.count("ok ") == 13


def test_bench_catches_a_mode_change_that_keeps_lock(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "ctrl.sv", copy / "rtl" / "ctrl.sv")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "ctrl_mode_keeps_lock.patch")],
                   cwd=copy, check=True, capture_output=True, text=True)
    assert (copy / "rtl" / "ctrl.sv").read_text() != (ROOT / "rtl" / "ctrl.sv").read_text()
    failures, log = run_bench(ROOT / "tests" / "cases" / "ctrl_modes_tb.sv", tmp_path, copy / "rtl" / "ctrl.sv")
    assert failures > 0, log
