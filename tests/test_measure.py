"""Acceptance-run measurements against waveforms with known answers."""

import numpy as np
import pytest

from mastlock import demod, measure

CARRIER = 8e6


def vco_edges(frequency_of, start=0.0, stop=21e-6):
    """Rising-edge times of an oscillator whose frequency follows a function of time."""
    edges, t = [], start
    while t < stop:
        edges.append(t)
        t += 1 / frequency_of(t)
    return np.array(edges)


def square(time, edges_at, width):
    """A 0 to 1.2 V pulse train with rises at the given times."""
    wave = np.zeros_like(time)
    for edge in edges_at:
        wave[(time >= edge) & (time < edge + width)] = 1.2
    return wave


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# lock time

def test_lock_time_of_a_locking_loop():
    edges = vco_edges(lambda t: 6e6 if t < 9e-6 else CARRIER)
    lock = measure.lock_time(edges, CARRIER, 1e-6, 21e-6)
    assert lock == pytest.approx(8e-6 + 8 / CARRIER, abs=0.2e-6)


def test_lock_time_of_a_loop_that_never_locks():
    edges = vco_edges(lambda t: 7.5e6)
    assert measure.lock_time(edges, CARRIER, 1e-6, 21e-6) is None


def test_lock_time_of_a_late_lock_shorter_than_two_microseconds():
    edges = vco_edges(lambda t: 6e6 if t < 19.5e-6 else CARRIER)
    assert measure.lock_time(edges, CARRIER, 1e-6, 21e-6) is None


def test_lock_time_takes_the_last_stretch_not_the_first():
    edges = vco_edges(lambda t: CARRIER if t < 5e-6 or t > 12e-6 else 7e6)
    lock = measure.lock_time(edges, CARRIER, 1e-6, 21e-6)
    assert lock == pytest.approx(11e-6 + 8 / CARRIER, abs=0.2e-6)


def test_lock_time_counts_an_excursion_of_just_over_one_percent():
    edges = vco_edges(lambda t: CARRIER * 1.02 if 14e-6 < t < 15e-6 else CARRIER)
    lock = measure.lock_time(edges, CARRIER, 1e-6, 21e-6)
    assert lock == pytest.approx(14.5e-6, abs=0.2e-6)


def test_lock_time_refuses_a_stopped_vco():
    edges = vco_edges(lambda t: CARRIER, stop=12e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges, CARRIER, 1e-6, 21e-6)


# edges, bits and swing

def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 1e-6, 1001)
    wave = square(time, [0.2e-6], 0.3e-6)
    assert measure.crossings(time, wave, 0.6, "rise")[0] == pytest.approx(0.2e-6, abs=2e-9)
    assert measure.crossings(time, wave, 0.6, "fall")[0] == pytest.approx(0.5e-6, abs=2e-9)


def test_bit_errors_count_each_wrong_bit():
    time = np.linspace(0, 61e-6, 61001)
    clock = square(time, 24e-6 + 5e-6 * np.arange(8), 2.5e-6)
    for pattern, errors in (("10111000", 0), ("10111001", 1), ("01000111", 8)):
        data = np.zeros_like(time)
        for index, bit in enumerate(demod.PATTERN):
            data[(time >= 21e-6 + 5e-6 * index + 3.2e-6) & (time < 21e-6 + 5e-6 * index + 8e-6)] = 1.2 * int(bit)
        assert measure.bit_errors(time, data, clock, pattern, 21e-6, 0.6) == errors


def test_bit_errors_sample_after_the_rising_edge_only():
    time = np.linspace(0, 61e-6, 61001)
    clock = square(time, 24e-6 + 5e-6 * np.arange(8), 2.5e-6)
    data = np.zeros_like(time)
    # DATA is high only in the second microsecond after each falling clock edge.
    for index in range(8):
        edge = 26.5e-6 + 5e-6 * index
        data[(time >= edge + 0.5e-6) & (time < edge + 1.5e-6)] = 1.2
    assert measure.bit_errors(time, data, clock, "00000000", 21e-6, 0.6) == 0


def test_bit_errors_refuse_missing_clock_edges():
    time = np.linspace(0, 61e-6, 6101)
    clock = square(time, [24e-6, 29e-6], 2.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(time, np.zeros_like(time), clock, "10111000", 21e-6, 0.6)


def test_swing_is_ones_less_zeros_with_sign():
    time = np.linspace(0, 61e-6, 6101)
    wave = np.full_like(time, 0.6)
    for index, bit in enumerate("10111000"):
        inside = (time >= 21e-6 + 5e-6 * index) & (time < 26e-6 + 5e-6 * index)
        wave[inside] += 0.025 if bit == "1" else -0.025
    assert measure.swing(time, wave, "10111000", 21e-6, 5e-6) == pytest.approx(0.05, rel=1e-3)
    assert measure.swing(time, 1.2 - wave, "10111000", 21e-6, 5e-6) == pytest.approx(-0.05, rel=1e-3)


def test_swing_uses_only_the_centre_of_each_bit():
    time = np.linspace(0, 61e-6, 61001)
    wave = np.full_like(time, 0.6)
    for index, bit in enumerate("10111000"):
        start = 21e-6 + 5e-6 * index
        # Spikes at the bit edges, outside the centre 40 %, must not count.
        wave[(time >= start) & (time < start + 1e-6)] += 0.2 if bit == "0" else -0.2
        wave[(time >= start + 1.2e-6) & (time < start + 3.8e-6)] += 0.02 if bit == "1" else -0.02
    assert measure.swing(time, wave, "10111000", 21e-6, 5e-6) == pytest.approx(0.04, rel=1e-3)


def test_average_of_unequal_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    wave = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.average(time, wave, 0.0, 4.0) == pytest.approx((1.0 + 1.0 + 2.5 * 3.0) / 4.0)


# the whole run's table

def synthetic_run(tmp_path, lock_after=8e-6, vdd=1.2, flag_after=9e-6):
    """A run on the bench's timeline; lock and the flag's rise are times after enable."""
    enable, data_start = demod.ENABLE, demod.DATA_START
    stop = data_start + 40e-6
    time = np.arange(0, stop, 2e-9)
    edges = vco_edges(lambda t: 6e6 if t < enable + lock_after else CARRIER, stop=stop)
    vctrl = np.full_like(time, 0.6)
    for index, bit in enumerate(demod.PATTERN):
        inside = (time >= data_start + 5e-6 * index) & (time < data_start + 5e-6 * (index + 1))
        vctrl[inside] += 0.03 if bit == "1" else -0.03
    data = np.zeros_like(time)
    for index, bit in enumerate(demod.PATTERN):
        inside = (time >= data_start + 3.3e-6 + 5e-6 * index) & (time < data_start + 8.3e-6 + 5e-6 * index)
        data[inside] = vdd * int(bit)
    columns = {
        "v(xcore.vctrl)": vctrl, "v(xcore.dat)": vctrl, "v(xcore.avg)": np.full_like(time, 0.6),
        "v(data)": data, "v(lock)": np.where(time > enable + flag_after, vdd, 0.0),
        "v(xcore.track)": np.where(time < enable + 11e-6, vdd, 0.0),
        "v(fb)": square(time, edges, 60e-9),
        "v(ref)": np.zeros_like(time),
        "v(cks)": square(time, enable + 3e-6 + 5e-6 * np.arange(12), 2.5e-6),
        "v(en)": np.where(time > enable, vdd, 0.0),
        "i(vdd)": np.full_like(time, -10e-6),
    }
    path = tmp_path / "demod.txt"
    write_table(path, time, columns)
    return path


def test_run_figures_from_a_known_table(tmp_path):
    result = demod.figures(synthetic_run(tmp_path), 1.2)
    assert result["bit_errors"] == 0
    assert result["lock_us"] == pytest.approx(8 + 1, abs=0.3)
    assert result["track_us"] == pytest.approx(11, abs=0.01)
    assert result["swing_mv"] == pytest.approx(60, rel=1e-3)
    assert result["transistor_uw"] == pytest.approx(12, rel=1e-6)


def test_run_without_lock_prints_no_lock_time(tmp_path):
    result = demod.figures(synthetic_run(tmp_path, lock_after=29e-6), 1.2)
    assert "lock_us" not in result


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        demod.figures(tmp_path / "absent.txt", 1.2)


def test_garbled_table_fails(tmp_path):
    path = synthetic_run(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        demod.figures(path, 1.2)


def test_table_missing_a_column_fails(tmp_path):
    path = synthetic_run(tmp_path)
    text = path.read_text().replace("i(vdd)", "i(vxx)", 1)
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        demod.figures(path, 1.2)


# shortest DATA pulse

def test_shortest_pulse_finds_a_glitch_of_either_sign():
    time = np.linspace(0, 60e-6, 60001)
    high = ((time > 25e-6) & (time < 35e-6)) | ((time > 40e-6) & (time < 40.009e-6))
    wave = np.where(high, 1.2, 0.0)
    assert measure.shortest_pulse(time, wave, 0.6, 21e-6) == pytest.approx(9e-9, abs=2e-9)
    dip = np.where((time > 25e-6) & ~((time > 30e-6) & (time < 30.02e-6)), 1.2, 0.0)
    assert measure.shortest_pulse(time, dip, 0.6, 21e-6) == pytest.approx(20e-9, abs=2e-9)


def test_shortest_pulse_ignores_edges_before_the_data():
    time = np.linspace(0, 60e-6, 60001)
    wave = np.where(((time > 5e-6) & (time < 5.01e-6)) | ((time > 25e-6) & (time < 35e-6)), 1.2, 0.0)
    assert measure.shortest_pulse(time, wave, 0.6, 21e-6) == pytest.approx(10e-6, abs=2e-9)


def test_shortest_pulse_of_a_quiet_wave_is_none():
    time = np.linspace(0, 60e-6, 6001)
    assert measure.shortest_pulse(time, np.zeros_like(time), 0.6, 21e-6) is None


# AVG walk per slicer clock

def stepped_avg(time, edges, step, start=0.6):
    """A held node that steps by a fixed amount 10 ns after each clock rise."""
    wave = np.full_like(time, start)
    for edge in edges:
        wave[time >= edge + 10e-9] += step
    return wave


def test_walk_per_clock_of_either_sign():
    time = np.arange(0, 61e-6, 2e-9)
    edges = 24e-6 + 5e-6 * np.arange(8)
    clock = square(time, edges, 2.5e-6)
    for step in (30e-6, -12e-6):
        wave = stepped_avg(time, edges, step)
        walk = measure.walk_per_clock(time, wave, clock, 0.6, 21e-6, 8, demod.BEFORE_EDGE)
        assert walk == pytest.approx(step, rel=1e-6)


def test_walk_per_clock_reads_before_the_edge_not_after():
    time = np.arange(0, 61e-6, 1e-9)
    edges = 24e-6 + 5e-6 * np.arange(8)
    clock = square(time, edges, 2.5e-6)
    # A kick that lasts 100 ns after each rise must not count.
    wave = np.full_like(time, 0.6)
    for edge in edges:
        wave[(time >= edge) & (time < edge + 100e-9)] += 5e-3
    assert measure.walk_per_clock(time, wave, clock, 0.6, 21e-6, 8, demod.BEFORE_EDGE) == pytest.approx(0, abs=1e-9)


def test_walk_per_clock_refuses_too_few_edges():
    time = np.arange(0, 61e-6, 2e-9)
    edges = 24e-6 + 5e-6 * np.arange(5)
    clock = square(time, edges, 2.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.walk_per_clock(time, stepped_avg(time, edges, 1e-5), clock, 0.6, 21e-6, 8, 20e-9)


def test_run_figures_give_the_avg_walk(tmp_path):
    path = synthetic_run(tmp_path)
    time, wave = measure.read_table(path, demod.COLUMNS)
    edges = demod.ENABLE + 3e-6 + 5e-6 * np.arange(12)
    wave["v(xcore.avg)"] = stepped_avg(time, edges, -40e-6)
    write_table(path, time, wave)
    assert demod.figures(path, 1.2)["avg_walk_uv"] == pytest.approx(-40, rel=1e-6)


def test_run_without_avg_fails(tmp_path):
    path = synthetic_run(tmp_path)
    path.write_text(path.read_text().replace("v(xcore.avg)", "v(xcore.avx)", 1))
    with pytest.raises(measure.MeasureError):
        demod.figures(path, 1.2)


# hold fit

def test_hold_fit_finds_tau_and_final_value():
    clocks = np.arange(200)
    for tau, final in ((125.0, 0.63), (60.0, 0.57)):
        values = final + (0.60 - final) * np.exp(-clocks / tau)
        fitted, asymptote = measure.hold_fit(values)
        assert fitted == pytest.approx(tau, rel=1e-6)
        assert asymptote == pytest.approx(final, abs=1e-9)


def test_hold_fit_refuses_a_node_that_does_not_settle():
    with pytest.raises(measure.MeasureError):
        measure.hold_fit(0.6 + 1e-3 * np.exp(np.arange(50) / 40))
    with pytest.raises(measure.MeasureError):
        measure.hold_fit(np.full(50, 0.6))
    with pytest.raises(measure.MeasureError):
        measure.hold_fit([0.6, 0.61, 0.62])



# LOCK falls after its first rise

def lock_wave(time, rises_and_falls):
    """A 0 to 1.2 V flag that toggles at the given times, starting low."""
    wave = np.zeros_like(time)
    for index, at in enumerate(rises_and_falls):
        wave[time >= at] = 1.2 if index % 2 == 0 else 0.0
    return wave


def test_lock_drops_of_a_lock_that_never_falls():
    time = np.linspace(0, 61e-6, 6101)
    assert measure.lock_drops(time, lock_wave(time, [6e-6]), 0.6, 1e-6) == 0


def test_lock_drops_of_a_lock_that_falls_once_after_its_first_rise():
    time = np.linspace(0, 61e-6, 6101)
    wave = lock_wave(time, [6e-6, 30e-6, 32e-6])
    assert measure.lock_drops(time, wave, 0.6, 1e-6) == 1


def test_lock_drops_ignore_a_fall_before_the_first_rise_after_enable():
    time = np.linspace(0, 61e-6, 6101)
    wave = lock_wave(time, [0.2e-6, 0.5e-6, 6e-6, 40e-6])
    assert measure.lock_drops(time, wave, 0.6, 1e-6) == 1


def test_lock_drops_of_a_lock_that_never_rises():
    time = np.linspace(0, 61e-6, 6101)
    assert measure.lock_drops(time, np.zeros_like(time), 0.6, 1e-6) is None


def test_first_rise_after_a_time():
    time = np.linspace(0, 61e-6, 6101)
    wave = lock_wave(time, [0.2e-6, 0.5e-6, 6e-6, 40e-6])
    assert measure.first_rise(time, wave, 0.6, 1e-6) == pytest.approx(6e-6, abs=0.02e-6)
    assert measure.first_rise(time, wave, 0.6, 0) == pytest.approx(0.2e-6, abs=0.02e-6)


def test_first_rise_of_a_flag_that_only_falls():
    time = np.linspace(0, 61e-6, 6101)
    wave = 1.2 - lock_wave(time, [6e-6])
    assert measure.first_rise(time, wave, 0.6, 1e-6) is None


def test_run_figures_give_the_lock_flag_lag_after_lock(tmp_path):
    result = demod.figures(synthetic_run(tmp_path, flag_after=13e-6), 1.2)
    assert result["lock_flag_us"] == pytest.approx(13, abs=0.01)
    assert result["lock_flag_lag_us"] == pytest.approx(13 - result["lock_us"], abs=1e-9)
    assert result["lock_flag_lag_us"] == pytest.approx(4, abs=0.3)


def test_run_figures_give_a_negative_lag_for_a_flag_before_lock(tmp_path):
    result = demod.figures(synthetic_run(tmp_path, flag_after=3e-6), 1.2)
    assert result["lock_flag_lag_us"] == pytest.approx(3 - 9, abs=0.3)


def test_run_without_lock_gives_no_lock_flag_lag(tmp_path):
    result = demod.figures(synthetic_run(tmp_path, lock_after=29e-6), 1.2)
    assert "lock_flag_us" in result
    assert "lock_flag_lag_us" not in result


def test_run_figures_give_lock_drops(tmp_path):
    assert demod.figures(synthetic_run(tmp_path), 1.2)["lock_drops"] == 0


def test_run_whose_lock_never_rises_gives_no_lock_drops(tmp_path):
    path = synthetic_run(tmp_path)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(lock)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert "lock_drops" not in demod.figures(path, 1.2)


# printed figures
def test_printed_reads_every_figure():
    log = "Circuit: x\nswing_mv = 4.2e+01\nv(vctrl) = 6.012e-01\nnote: text\n"
    assert measure.printed(log) == {"swing_mv": pytest.approx(42.0), "v(vctrl)": pytest.approx(0.6012)}


def test_printed_value_reads_one_print():
    assert measure.printed_value("x\nv(vctrl) = 6.012e-01\n", "v(vctrl)") == pytest.approx(0.6012)


def test_printed_value_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.printed_value("x\n", "v(vctrl)")


def test_printed_twice_fails():
    with pytest.raises(measure.MeasureError):
        measure.printed_value("a = 1\na = 2\n", "a")


def test_printed_garbled_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.printed("swing_mv = 4.2e+0x1\n")
