"""Slicer offset deck on a stand-in comparator with a known trip point."""

import re
import shutil
from pathlib import Path

import pytest

from mastlock import spice

ROOT = Path(__file__).resolve().parent.parent
HEADER = f"""* typical corner
.lib {spice.MODELS / 'models' / 'cornerMOSlv.lib'} mos_tt
.temp 27
.param vdd=1.2
"""
BIAS = """.subckt bias VDD VSS IOTA IVCO VREF
IA IOTA VSS 250n
IB IVCO VSS 250n
VR VREF VSS 0.6
.ends bias
"""


def stand_in(trip_mv, hysteresis_mv=0.0, stuck=False):
    """A slicer whose OUT takes INP - INN > trip from about 20 to 40 ns after CLK rises, as the slicer's
    delayed clock does, with hysteresis about the trip."""
    decide = "0" if stuck else (f"(v(inp) - v(inn) > {trip_mv}m + {hysteresis_mv}m * (v(out) > 0.6 ? -1 : 1))"
                                " ? 1.2 : 0")
    return (".subckt slicer VDD VSS CLK IBIAS INP INN OUT\n"
            f"BD d VSS v = {decide}\n"
            "RA CLK CLKA 30k\n"
            "CA CLKA VSS 1p\n"
            "RB CLK CLKB 60k\n"
            "CB CLKB VSS 1p\n"
            "BW WINDOW VSS v = (v(CLKA) > 0.6 && v(CLKB) < 0.6) ? 1.2 : 0\n"
            "SH d OUT WINDOW VSS hold\n"
            "CH OUT VSS 10f\n"
            ".model hold sw vt=0.6 ron=1k roff=1e12\n"
            ".ends slicer\n")


def run(tmp_path, slicer):
    deck = (ROOT / "bench" / "slicer_offset.sp").read_text()
    deck = re.sub(r"^shell .*$", "", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    log = spice.run_ngspice("\n".join([title, HEADER, BIAS, slicer, body]), tmp_path, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(\w+_mv)\s*=\s*(\S+)", log, flags=re.M)}
    return found or None


@pytest.fixture(autouse=True)
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


@pytest.mark.parametrize("trip", [0.5, -0.8])
def test_trip_point_reads_with_its_sign(tmp_path, trip):
    # each trip point is good to half of the 0.15 mV step between decisions
    assert run(tmp_path, stand_in(trip))["offset_mv"] == pytest.approx(trip, abs=0.08)


def test_hysteresis_cancels_in_the_offset(tmp_path):
    found = run(tmp_path, stand_in(0.5, hysteresis_mv=1.0))
    assert found["trip_up_mv"] == pytest.approx(1.5, abs=0.08)
    assert found["trip_down_mv"] == pytest.approx(-0.5, abs=0.08)
    assert found["offset_mv"] == pytest.approx(0.5, abs=0.08)


def test_trip_beyond_the_ramp_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no trip on a ramp"):
        run(tmp_path, stand_in(5.0))


def test_stuck_output_fails(tmp_path):
    with pytest.raises(RuntimeError, match="OUT not low, high and low"):
        run(tmp_path, stand_in(0.0, stuck=True))


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        run(tmp_path, stand_in(0.5))
