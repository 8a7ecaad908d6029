"""Slicer offset, walk and current against tables with known answers."""

import numpy as np
import pytest

from mastlock import measure, slicer
from test_measure import square, write_table

VDD = 1.2
EDGES = 1e-6 + 5e-6 * np.arange(42)
STOP = 208e-6


def slicer_table(path, offset, walk=0.0, glitch=False, early_high=False):
    """A slicer bench record whose decisions flip where DAT - AVG passes offset.

    DAT alternates +-10 mV each clock from 3 us and AVG steps by its share of the
    difference plus walk after each rise, then DAT ramps 1 mV a clock from 88 us.
    """
    time = np.arange(0, STOP + 10e-9, 20e-9)
    clock = square(time, EDGES, 2.5e-6)
    dat = np.full_like(time, 0.6)
    avg = np.full_like(time, 0.6)
    out = np.zeros_like(time)
    level = 0.6
    walk_edges = 0
    for edge in EDGES:
        later = time >= edge + 100e-9
        if 3e-6 <= edge < 83e-6:
            # the first shared level is +10 mV
            drive = 0.6 + (0.01 if walk_edges % 2 == 0 else -0.01)
            walk_edges += 1
            dat[(time >= edge - 3e-6) & (time < edge + 2e-6)] = drive
            level += (drive - level) / 125 + walk
        avg[later] = level
    ramp = time >= 83e-6
    dat[ramp] = 0.6 - 0.012 + np.clip((time[ramp] - 88e-6) / 120e-6, 0, 1) * 0.024
    for edge in EDGES[EDGES >= 85e-6]:
        difference = np.interp(edge, time, dat) - np.interp(edge, time, avg)
        high = difference > offset or (early_high and edge < 88e-6)
        out[(time >= edge + 20e-9) & (time < edge + 5e-6)] = VDD if high else 0.0
        if glitch:
            # A pulse right after the edge that the bench must not read as a decision.
            out[(time >= edge + 20e-9) & (time < edge + 40e-9)] = VDD
    columns = {"v(dat)": dat, "v(avg)": avg, "v(out)": out, "v(clk)": clock,
               "i(vdds)": np.full_like(time, -0.2e-6)}
    write_table(path, time, columns)
    return path


def test_offset_of_either_sign(tmp_path):
    for offset in (3.1e-3, -4.2e-3, 7.45e-3):
        result = slicer.figures(slicer_table(tmp_path / "slicer.txt", offset), VDD)
        # The ramp moves 1 mV a clock, and the midpoint reads within half of it.
        assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=0.51)


def test_offset_reads_the_midpoint_of_the_step(tmp_path):
    # Trip points just above and just below a read level give readings a step apart.
    ramp_at_read = [0.6 - 0.012 + (edge - 88e-6) / 120e-6 * 0.024 - 0.6 for edge in EDGES
                    if edge >= 88e-6]
    level = ramp_at_read[10]
    above = slicer.figures(slicer_table(tmp_path / "a.txt", level + 0.05e-3), VDD)["offset_mv"]
    below = slicer.figures(slicer_table(tmp_path / "b.txt", level - 0.05e-3), VDD)["offset_mv"]
    assert above - below == pytest.approx(1.0, abs=0.05)
    assert below < level * 1e3 < above


def test_offset_ignores_a_glitch_at_the_edge(tmp_path):
    result = slicer.figures(slicer_table(tmp_path / "slicer.txt", 5e-3, glitch=True), VDD)
    assert result["offset_mv"] == pytest.approx(5, abs=0.51)


def test_output_high_before_the_ramp_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        slicer.figures(slicer_table(tmp_path / "slicer.txt", 0.0, early_high=True), VDD)


def test_output_never_high_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        slicer.figures(slicer_table(tmp_path / "slicer.txt", 0.1), VDD)


def test_walk_of_either_sign_without_the_hold_pull(tmp_path):
    # The pull on AVG's own sawtooth and drift leaves about 0.5 uV a clock.
    for walk in (4e-6, -9e-6):
        result = slicer.figures(slicer_table(tmp_path / "slicer.txt", 0.0, walk=walk), VDD)
        assert result["walk_uv"] == pytest.approx(walk * 1e6, abs=0.6)


def test_current_is_positive_into_the_slicer(tmp_path):
    result = slicer.figures(slicer_table(tmp_path / "slicer.txt", 0.0), VDD)
    assert result["i_ua"] == pytest.approx(0.2, rel=1e-6)


def test_missing_column_fails(tmp_path):
    path = slicer_table(tmp_path / "slicer.txt", 0.0)
    path.write_text(path.read_text().replace("v(out)", "v(oux)", 1))
    with pytest.raises(measure.MeasureError):
        slicer.figures(path, VDD)
