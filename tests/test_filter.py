"""Hold time constant of the filter bench against tables with known answers."""

import numpy as np
import pytest

from mastlock import filter as hold
from mastlock import measure
from test_measure import square, write_table

PERIOD = 5e-6


def held_table(path, tau, dat=0.63, start=0.60, stop=1.026e-3, period=PERIOD, step=20e-9):
    """AVG that moves towards DAT once a clock, 100 ns after each rise, with time constant tau."""
    time = np.arange(0, stop, step)
    edges = 4e-6 + period * np.arange(int((stop - 4e-6) / period) + 1)
    clock = square(time, edges, period / 2)
    avg = np.full_like(time, start)
    ratio = np.exp(-period / tau)
    level = start
    for edge in edges[edges >= 20e-6]:
        level = dat + (level - dat) * ratio
        avg[time >= edge + 100e-9] = level
    columns = {"v(dat)": np.full_like(time, dat), "v(avg)": avg, "v(cks)": clock}
    write_table(path, time, columns)
    return path


def test_hold_time_constant_from_below_and_above(tmp_path):
    for tau, start in ((600e-6, 0.60), (300e-6, 0.66)):
        result = hold.figures(held_table(tmp_path / "filter.txt", tau, start=start), 1.2)
        assert result["hold_tau_us"] == pytest.approx(tau * 1e6, rel=1e-3)
        assert result["hold_offset_mv"] == pytest.approx(0, abs=1e-3)


def test_hold_offset_is_the_final_value_less_dat(tmp_path):
    path = held_table(tmp_path / "filter.txt", 500e-6, dat=0.632)
    time, wave = measure.read_table(path, hold.COLUMNS)
    wave["v(dat)"] = np.full_like(time, 0.630)
    write_table(path, time, wave)
    result = hold.figures(path, 1.2)
    assert result["hold_offset_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["hold_tau_us"] == pytest.approx(500, rel=1e-3)


def test_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        hold.figures(held_table(tmp_path / "filter.txt", 600e-6, stop=300e-6), 1.2)


def test_wrong_clock_period_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        hold.figures(held_table(tmp_path / "filter.txt", 600e-6, period=2.5e-6), 1.2)


def test_missing_column_fails(tmp_path):
    path = held_table(tmp_path / "filter.txt", 600e-6)
    path.write_text(path.read_text().replace("v(cks)", "v(ckx)", 1))
    with pytest.raises(measure.MeasureError):
        hold.figures(path, 1.2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        hold.figures(tmp_path / "absent.txt", 1.2)
