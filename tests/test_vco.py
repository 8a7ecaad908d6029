"""VCO bench measurements against waveforms with known answers."""

import numpy as np
import pytest

from mastlock import measure, vco

VDD = 1.2
# the deck's maximum step
STEP = 1e-9


def schedule(time):
    """CTRL of bench/vco.sp: the bottom, a 50 mV grid about VDD/2, the top."""
    grid = [0.15] + [VDD / 2 + 0.05 * k for k in range(-7, 8)] + [VDD - 0.15]
    # Each step holds through its last instant, as the deck's 20 ns edges do.
    ends = vco.FIRST_END + np.cumsum(vco.STEPS)
    index = np.where(time <= vco.FIRST_END, 0, 1 + np.searchsorted(ends, time - 1e-12))
    return np.array(grid)[np.minimum(index, len(grid) - 1)]


def table(tmp_path, tuning, current=lambda v: 2e-6 + 1e-6 * v, stop_after=None, columns=None):
    """A bench table for a VCO whose frequency follows tuning(CTRL), enabled at 0.5 us."""
    time = np.arange(0, 26.6e-6 + STEP / 2, STEP)
    ctrl = schedule(time)
    frequency = np.where(time < vco.ENABLE, 0.0, tuning(ctrl))
    if stop_after is not None:
        frequency[time > stop_after] = 0.0
    phase = np.cumsum(frequency) * STEP
    out = np.where((phase % 1) < 0.5, 0.0, VDD)
    supply = np.where(time < vco.ENABLE, 1e-9, current(ctrl))
    wave = {"v(out)": out, "v(ctrl)": ctrl, "v(vdd)": np.full_like(time, VDD), "i(VIVCO)": supply}
    names = columns or list(wave)
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{x:.9e}" for x in row)
              for row in np.column_stack([time] + [wave[name] for name in names])]
    path = tmp_path / "vco.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def linear(v):
    return 3e6 + 12e6 * (v - 0.15)


def test_range_gain_and_lock_point_of_a_linear_vco(tmp_path):
    result, _ = vco.figures(table(tmp_path, linear), VDD)
    assert result["fmin_mhz"] == pytest.approx(3.0, rel=2e-3)
    assert result["fmax_mhz"] == pytest.approx(linear(VDD - 0.15) / 1e6, rel=2e-3)
    assert result["f_vref_mhz"] == pytest.approx(linear(VDD / 2) / 1e6, rel=2e-3)
    assert result["kv_mhz_per_v"] == pytest.approx(12.0, rel=0.02)
    assert result["vlock_v"] == pytest.approx(0.15 + 5 / 12, abs=2e-3)
    assert result["i_ua"] == pytest.approx(2 + 0.15 + 5 / 12, rel=0.01)
    assert result["i_off_ua"] == pytest.approx(1e-3, rel=0.01)
    assert result["out_low_when_disabled"] == 1


def test_gain_is_the_local_slope_of_a_bent_curve(tmp_path):
    # 4 + 25 (v - 0.1)^2 MHz reaches 8 MHz at 0.5 V with a slope of 20 MHz/V.
    result, _ = vco.figures(table(tmp_path, lambda v: 4e6 + 25e6 * (v - 0.1) ** 2), VDD)
    assert result["vlock_v"] == pytest.approx(0.5, abs=3e-3)
    assert result["kv_mhz_per_v"] == pytest.approx(20.0, rel=0.02)


def test_falling_tuning_curve_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.figures(table(tmp_path, lambda v: 15e6 - 10e6 * v), VDD)


def test_carrier_outside_the_range_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.figures(table(tmp_path, lambda v: 3e6 + 2e6 * v), VDD)


def test_stopped_vco_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.figures(table(tmp_path, linear, stop_after=20e-6), VDD)


def test_missing_current_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.figures(table(tmp_path, linear, columns=["v(out)", "v(ctrl)", "v(vdd)"]), VDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "vco.txt"
    path.write_text("time v(out) v(ctrl) v(vdd) i(VIVCO)\n0 0 0.15 1.2 oops\n")
    with pytest.raises(measure.MeasureError):
        vco.figures(path, VDD)


def range_table(tmp_path, tuning, levels=(0.15, VDD - 0.15)):
    """A range-deck table: CTRL at the first level to 8.5 us, then the second to 10 us."""
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    ctrl = np.where(time <= vco.FIRST_END, levels[0], levels[1])
    frequency = np.where(time < vco.ENABLE, 0.0, tuning(ctrl))
    phase = np.cumsum(frequency) * STEP
    out = np.where((phase % 1) < 0.5, 0.0, VDD)
    wave = [out, ctrl, np.full_like(time, VDD), np.full_like(time, 2e-6)]
    lines = ["time v(out) v(ctrl) v(vdd) i(VIVCO)"]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in np.column_stack([time] + wave)]
    path = tmp_path / "vco.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_range_deck_reads_both_ends(tmp_path):
    result, _ = vco.range_figures(range_table(tmp_path, linear), VDD)
    assert result["fmin_mhz"] == pytest.approx(3.0, rel=2e-3)
    assert result["fmax_mhz"] == pytest.approx(linear(VDD - 0.15) / 1e6, rel=2e-3)


def test_range_deck_with_its_levels_swapped_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.range_figures(range_table(tmp_path, linear, levels=(VDD - 0.15, 0.15)), VDD)


def hold_table(tmp_path, step=0.0, before=8e6, track_edges=("fall",), drift=0.0, columns=None):
    """A hold-deck table: TRACK changes at 12.012 us and the frequency moves by step after it."""
    # A finer step than the deck's, so the square wave's edges fall within 0.25 ns.
    step_s = STEP / 4
    time = np.arange(0, 15e-6 + step_s / 2, step_s)
    track = np.full_like(time, VDD)
    if track_edges == ("fall",):
        track[time > 12.012e-6] = 0.0
    elif track_edges == ("rise",):
        track[:] = 0.0
        track[time > 12.012e-6] = VDD
    # drift: fractional change of the frequency per second before the hold
    frequency = np.where(time < 12.012e-6, before * (1 + drift * time), before * (1 + step))
    frequency[time < vco.ENABLE] = 0.0
    phase = np.cumsum(frequency) * step_s
    out = np.where((phase % 1) < 0.5, 0.0, VDD)
    supply = np.where(time < 12.012e-6, 6e-6, 6e-6 * (1 + step))
    wave = {"v(out)": out, "v(track)": track, "i(VIVCO)": supply}
    names = columns or list(wave)
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{x:.9e}" for x in row)
              for row in np.column_stack([time] + [wave[name] for name in names])]
    path = tmp_path / "hold.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hold_step_of_known_size_and_sign(tmp_path):
    for step in (-0.079, 0.004):
        result = vco.hold_figures(hold_table(tmp_path, step), VDD)
        assert result["hold_step_pct"] == pytest.approx(100 * step, abs=0.01)
        assert result["i_step_pct"] == pytest.approx(100 * step, abs=0.01)
        assert result["f_track_mhz"] == pytest.approx(8.0, rel=1e-4)
        assert result["i_track_ua"] == pytest.approx(6.0, rel=1e-3)
        assert abs(result["hold_drift_pct"]) < 0.03


def test_hold_without_a_step_reads_zero(tmp_path):
    result = vco.hold_figures(hold_table(tmp_path, 0.0, before=9.3e6), VDD)
    assert abs(result["hold_step_pct"]) < 0.01
    assert result["f_track_mhz"] == pytest.approx(9.3, rel=1e-4)


def test_hold_with_track_rising_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.hold_figures(hold_table(tmp_path, 0.01, track_edges=("rise",)), VDD)


def test_hold_without_track_falling_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.hold_figures(hold_table(tmp_path, 0.01, track_edges=()), VDD)


def test_hold_before_the_reference_settles_fails(tmp_path):
    # 2% a microsecond before the hold
    with pytest.raises(measure.MeasureError):
        vco.hold_figures(hold_table(tmp_path, 0.0, drift=2e4), VDD)


def test_hold_table_without_track_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.hold_figures(hold_table(tmp_path, 0.0, columns=["v(out)", "i(VIVCO)"]), VDD)
