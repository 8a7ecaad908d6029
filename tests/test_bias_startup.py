"""Bias start-up deck on stand-in waveforms with known settling times."""

import re
import shutil
import sys
from pathlib import Path

import pytest

from mastlock import spice

ROOT = Path(__file__).resolve().parent.parent
HEADER = f"""* typical corner
.lib {spice.MODELS / 'models' / 'cornerMOSlv.lib'} mos_tt
.temp 27
.param vdd=1.2
"""


def stand_in(iota, ivco, vref):
    """A bias subcircuit whose sinks and VREF follow the given PWL points (us, value)."""
    def pwl(points):
        return " ".join(f"{t}u {v}" for t, v in points)
    return (".subckt bias VDD VSS IOTA IVCO VREF\n"
            f"IA IOTA VSS pwl({pwl(iota)})\n"
            f"IB IVCO VSS pwl({pwl(ivco)})\n"
            f"VR VREF VSS pwl({pwl(vref)})\n"
            ".ends bias\n")


def run(tmp_path, iota, ivco, vref):
    deck = (ROOT / "bench" / "bias_startup.sp").read_text()
    deck = re.sub(r"^shell .*$", "", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    log = spice.run_ngspice("\n".join([title, HEADER, stand_in(iota, ivco, vref), body]), tmp_path, timeout=120)
    found = re.findall(r"^ready_us\s*=\s*(\S+)", log, flags=re.M)
    return float(found[0]) if found else None


@pytest.fixture(autouse=True)
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


SETTLED = [(0, 0), (10, 250e-9), (30, 250e-9)]
VREF = [(0, 0), (10, 0.6), (30, 0.6)]


def test_settled_at_the_ramp_end_reads_zero(tmp_path):
    assert run(tmp_path, SETTLED, SETTLED, VREF) == pytest.approx(0, abs=0.05)


def test_late_current_reads_its_settling_time(tmp_path):
    late = [(0, 0), (10, 100e-9), (14, 250e-9), (30, 250e-9)]
    # 2% of 250 nA is the last 0.13 us of a 150 nA rise over 4 us
    assert run(tmp_path, late, SETTLED, VREF) == pytest.approx(3.87, abs=0.05)


@pytest.mark.parametrize("order", ["iota last", "ivco last"])
def test_worst_of_two_currents(tmp_path, order):
    early = [(0, 0), (10, 200e-9), (12, 250e-9), (30, 250e-9)]
    late = [(0, 0), (10, 200e-9), (17, 250e-9), (30, 250e-9)]
    pair = (early, late) if order == "ivco last" else (late, early)
    # 2% of 250 nA is the last 0.7 us of a 50 nA rise over 7 us
    assert run(tmp_path, *pair, VREF) == pytest.approx(6.3, abs=0.05)


def test_late_vref_reads_its_step(tmp_path):
    vref = [(0, 0), (10, 0.5), (13, 0.5), (13.01, 0.6), (30, 0.6)]
    assert run(tmp_path, SETTLED, SETTLED, vref) == pytest.approx(3.0, abs=0.05)


def test_dead_reference_prints_nothing(tmp_path):
    dead = [(0, 0), (30, 0)]
    assert run(tmp_path, dead, dead, VREF) is None


def test_still_moving_at_the_end_prints_nothing(tmp_path):
    slow = [(0, 0), (10, 100e-9), (27, 250e-9), (30, 250e-9)]
    assert run(tmp_path, slow, SETTLED, VREF) is None


def test_vref_away_from_half_supply_prints_nothing(tmp_path):
    vref = [(0, 0), (10, 0.5), (30, 0.5)]
    assert run(tmp_path, SETTLED, SETTLED, vref) is None


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        run(tmp_path, SETTLED, SETTLED, VREF)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spice.run_ngspice("broken\n" + HEADER + stand_in(SETTLED, SETTLED, VREF) + "Xbias vdd 0 a b c nothing\n.end\n",
                          tmp_path, timeout=60)
