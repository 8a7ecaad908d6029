"""Loop model bench: its measurements, its parameter file and the model itself."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mastlock import measure, model
from prbs_reference import prbs_ones

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 8e6


# data filter and hold measurements

def lowpass_step(time, tau):
    return 1 - np.exp(-time / tau)


def cascade_step(time, first, second):
    return 1 - (first * np.exp(-time / first) - second * np.exp(-time / second)) / (first - second)


def test_rise_time_of_a_first_order_step():
    time = np.linspace(0, 10e-6, 10001)
    wave = 0.6 + 0.03 * lowpass_step(np.clip(time - 2e-6, 0, None), 0.3e-6)
    assert model.rise_time(time, wave, 2e-6, 8e-6) == pytest.approx(0.3e-6, rel=1e-3)


def test_rise_time_of_a_falling_step():
    time = np.linspace(0, 10e-6, 10001)
    wave = 0.6 - 0.03 * lowpass_step(np.clip(time - 2e-6, 0, None), 0.3e-6)
    assert model.rise_time(time, wave, 2e-6, 8e-6) == pytest.approx(0.3e-6, rel=1e-3)


def test_rise_time_needs_a_step():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        model.rise_time(time, np.full_like(time, 0.6), 2e-6, 8e-6)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6), (0.3e-6, 2e-6)])
def test_cascade_tau_recovers_the_second_stage(first, second):
    time = np.linspace(0, 20 * (first + second), 200001)
    total = np.interp(model.SETTLED, cascade_step(time, first, second), time)
    assert model.cascade_tau(first, total) == pytest.approx(second, rel=1e-3)


def test_cascade_tau_refuses_a_response_faster_than_its_input():
    with pytest.raises(measure.MeasureError):
        model.cascade_tau(1e-6, 0.5e-6)


def synthetic_hold(path, dat_tau=0.3e-6, dat_track_tau=0.66e-6, track_tau=0.6e-6,
                   hold_tau=600e-6, walk=-30e-6, inject=2e-3, vdd=1.2):
    """The hold deck's timeline on an ideal filter, written as ngspice writes it."""
    step = 5e-9
    time = np.arange(0, 300e-6 + step / 2, step)
    points = [(0, 0), (8e-6, 0), (8.001e-6, 30e-3), (16e-6, 30e-3), (16.001e-6, 0), (21e-6, 0)]
    level = 10e-3
    for edge in np.arange(21e-6, 96e-6, 5e-6):
        points += [(edge + 1e-9, level), (edge + 5e-6, level)]
        level = -level
    points += [(96.001e-6, 30e-3), (300e-6, 30e-3)]
    x, y = np.array(points).T
    vctrl = vdd / 2 + np.interp(time, x, y)
    clock = np.where(((time - 4e-6) % 5e-6 < 2.5e-6) & (time >= 4e-6), vdd, 0.0)
    dat = np.empty_like(time)
    avg = np.empty_like(time)
    dat[0] = avg[0] = vdd / 2
    ratio = math.exp(-5e-6 / hold_tau)
    for k in range(1, len(time)):
        tau = dat_track_tau if time[k] < model.TRACK_FALL else dat_tau
        dat[k] = dat[k - 1] + (vctrl[k] - dat[k - 1]) * (1 - math.exp(-step / tau))
        if time[k] < model.TRACK_FALL:
            avg[k] = avg[k - 1] + (dat[k] - avg[k - 1]) * (1 - math.exp(-step / track_tau))
        else:
            avg[k] = avg[k - 1]
            if time[k - 1] < model.TRACK_FALL:
                avg[k] += inject
            if clock[k] > clock[k - 1]:
                avg[k] += (dat[k] - avg[k]) * (1 - ratio) + walk
    table = np.column_stack([time, vctrl, dat, avg, clock])
    np.savetxt(path, table, header="time v(vctrl) v(dat) v(avg) v(cks)", comments="")


def test_hold_figures_of_an_ideal_filter(tmp_path):
    synthetic_hold(tmp_path / "hold.txt")
    figures = model.hold_figures(tmp_path / "hold.txt", 1.2)
    assert figures["dat_tau_s"] == pytest.approx(0.3e-6, rel=0.03)
    assert figures["dat_track_tau_s"] == pytest.approx(0.66e-6, rel=0.03)
    assert figures["track_tau_s"] == pytest.approx(0.6e-6, rel=0.03)
    assert figures["hold_tau_s"] == pytest.approx(600e-6, rel=0.02)
    assert figures["walk_v_per_clock"] == pytest.approx(-30e-6, rel=0.05)
    assert figures["track_inject_v"] == pytest.approx(2e-3, rel=0.02)


def test_hold_figures_keep_the_walk_sign(tmp_path):
    synthetic_hold(tmp_path / "hold.txt", walk=30e-6, inject=-2e-3)
    figures = model.hold_figures(tmp_path / "hold.txt", 1.2)
    assert figures["walk_v_per_clock"] == pytest.approx(30e-6, rel=0.05)
    assert figures["track_inject_v"] == pytest.approx(-2e-3, rel=0.02)


def test_hold_figures_need_the_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.hold_figures(tmp_path / "hold.txt", 1.2)


# swing error

def test_swing_error_is_positive_for_a_larger_model_swing():
    assert model.swing_error(44.0, 40.0) == pytest.approx(10.0)
    assert model.swing_error(40.0, 44.0) == pytest.approx(-100 * 4 / 44)


def test_swing_error_needs_a_transistor_swing():
    with pytest.raises(measure.MeasureError):
        model.swing_error(40.0, 0.0)


# parameter file

def step_params():
    return model.read_params(CASES / "model_step.params")


def test_parameter_file_round_trip(tmp_path):
    params = step_params()
    model.write_params(tmp_path / "p.params", params, "test")
    assert model.read_params(tmp_path / "p.params") == params
    levels, hertz = model.vco_table(params)
    assert list(levels) == [0.15, 1.05]
    assert list(hertz) == [4e6, 17.5e6]


def test_parameter_file_needs_every_scalar(tmp_path):
    params = step_params()
    del params["tau2_s"]
    with pytest.raises(measure.MeasureError):
        model.write_params(tmp_path / "p.params", params, "test")


def test_garbled_parameter_file_fails():
    with pytest.raises(measure.MeasureError):
        model.read_params(CASES / "model_garbled.params")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_params(tmp_path / "none.params")


def test_printed_names_carry_units():
    figures = model.printed(step_params())
    assert figures["kf_mv_per_rad"] == pytest.approx(97.3)
    assert figures["tau2_us"] == pytest.approx(2.2282)
    assert figures["vco_point_1_mhz"] == pytest.approx(17.5)


# the model in Icarus

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return model.build_model(tmp_path_factory.mktemp("model"))


def vvp(binary, folder, *args):
    return subprocess.run(["vvp", "-n", str(binary)] + list(args), cwd=folder,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("name", ["model_garbled", "model_unknown", "model_missing", "no_such_file"])
def test_model_stops_on_a_bad_parameter_file(binary, tmp_path, name):
    result = vvp(binary, tmp_path, f"+model_params={CASES / name}.params", "+stop_ns=1000")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_says_when_it_uses_built_in_values(binary, tmp_path):
    result = vvp(binary, tmp_path, "+stop_ns=2000", "+bits=")
    assert result.returncode == 0
    assert "built-in typical parameters" in result.stdout


def edge_frequency(path, start, stop):
    edges = np.loadtxt(path, ndmin=1)
    edges = edges[(edges >= start) & (edges <= stop)]
    return (len(edges) - 1) / (edges[-1] - edges[0])


@pytest.mark.parametrize("level", [0.25, 0.5, 0.9])
def test_open_loop_vco_follows_the_tuning_curve(binary, tmp_path, level):
    params = CASES / "model_step.params"
    result = vvp(binary, tmp_path, f"+model_params={params}", "+open", f"+atest_v={level}",
                 "+bits=", "+stop_ns=30000", "+edges=edges.txt")
    assert result.returncode == 0, result.stdout
    expected = 4e6 + (level - 0.15) * 15e6
    assert edge_frequency(tmp_path / "edges.txt", 10e-6, 30e-6) == pytest.approx(expected, rel=1e-3)


def second_order_step(time, fn, zeta):
    """VCO frequency step response of a type 2 loop, H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * wn * time)
    return 1 - decay * (np.cos(wd * time) - zeta * wn / wd * np.sin(wd * time))


def fit_second_order(time, response):
    best = None
    for fn in np.arange(60e3, 140e3, 0.5e3):
        for zeta in np.arange(0.35, 0.99, 0.005):
            error = np.sum((second_order_step(time, fn, zeta) - response) ** 2)
            if best is None or error < best[0]:
                best = (error, fn, zeta)
    return best[1], best[2]


@pytest.mark.parametrize("step", [50e3, -50e3])
def test_small_if_step_settles_as_a_second_order_loop(binary, tmp_path, step):
    params = CASES / "model_step.params"
    result = vvp(binary, tmp_path, f"+model_params={params}", f"+step_hz={step}",
                 "+step_ns=60000", "+stop_ns=120000", "+edges=edges.txt")
    assert result.returncode == 0, result.stdout
    edges = np.loadtxt(tmp_path / "edges.txt")
    middle = (edges[1:] + edges[:-1]) / 2
    frequency = 1 / np.diff(edges)
    before = frequency[(middle > 50e-6) & (middle < 60e-6)]
    assert np.mean(before) == pytest.approx(CARRIER, rel=1e-4)
    after = middle > 60e-6
    response = (frequency[after] - CARRIER) / step
    fn, zeta = fit_second_order(middle[after] - 60e-6, response)
    assert fn == pytest.approx(100e3, rel=0.1)
    assert zeta == pytest.approx(0.7, rel=0.1)


def test_model_demodulates_the_acceptance_pattern(binary, tmp_path):
    result = vvp(binary, tmp_path, "+track_ns=8000", "+wave=wave.txt")
    assert result.returncode == 0, result.stdout
    assert "bit_errors = 0" in result.stdout
    # 600 kHz between the tones over the built-in Kv of 14.9 MHz/V
    assert model.swing_mv(tmp_path / "wave.txt") == pytest.approx(600e3 / 14.9e6 * 1e3, rel=0.05)


def test_open_loop_vco_meets_a_point_of_a_bent_curve(binary, tmp_path):
    result = vvp(binary, tmp_path, "+open", "+atest_v=0.39", "+bits=", "+stop_ns=20000",
                 "+edges=edges.txt")
    assert result.returncode == 0, result.stdout
    assert edge_frequency(tmp_path / "edges.txt", 5e-6, 20e-6) == pytest.approx(8e6, rel=1e-3)


# VCO tuning curve

def synthetic_vco(path, levels, frequency, vdd=1.2):
    """A ring output whose frequency steps with the control as the tuning deck's timeline does."""
    pwl, stop, windows = model.vco_steps(levels)
    points = np.array(pwl.split(), dtype=float).reshape(-1, 2)
    time = np.arange(0, float(stop), 0.2e-9)
    control = np.interp(time, points[:, 0], points[:, 1])
    rate = np.interp(control, levels, frequency)
    phase = np.cumsum(rate) * 0.2e-9
    out = np.where(np.sin(2 * math.pi * phase) > 0, vdd, 0.0)
    np.savetxt(path, np.column_stack([time, out, control]), header="time v(out) v(ctrl)",
               comments="")
    return windows


def test_tuning_curve_of_a_known_ring(tmp_path):
    levels = model.vco_levels(1.2)
    frequency = 4e6 + 15e6 * (np.array(levels) - 0.15) + 2e6 * (np.array(levels) - 0.15) ** 2
    windows = synthetic_vco(tmp_path / "vco.txt", levels, frequency)
    table = model.tuning_curve(tmp_path / "vco.txt", windows, 1.2)
    assert table[:, 0] == pytest.approx(levels, abs=1e-6)
    assert table[:, 1] == pytest.approx(frequency, rel=2e-3)


def test_tuning_curve_refuses_a_falling_step(tmp_path):
    levels = model.vco_levels(1.2)
    frequency = 4e6 + 15e6 * (np.array(levels) - 0.15)
    frequency[5], frequency[6] = frequency[6], frequency[5]
    windows = synthetic_vco(tmp_path / "vco.txt", levels, frequency)
    with pytest.raises(measure.MeasureError):
        model.tuning_curve(tmp_path / "vco.txt", windows, 1.2)


def test_tuning_levels_end_at_the_ota_range():
    assert model.vco_levels(1.2)[-1] == pytest.approx(1.05)
    assert model.vco_levels(1.08)[-1] == pytest.approx(0.93)
    assert all(step > 0 for step in np.diff(model.vco_levels(1.08)))


# PRBS check and lock time

def test_prbs_figures_add_both_offsets_and_keep_the_slower_lock():
    runs = {"plus_10mv": {"bits": 2000, "bit_errors": 3, "lock_us": 5.5},
            "minus_10mv": {"bits": 2000, "bit_errors": 460, "lock_us": 7.25}}
    figures = model.prbs_figures(runs, 2000)
    assert figures["prbs_errors_plus_10mv"] == 3
    assert figures["prbs_errors_minus_10mv"] == 460
    assert figures["prbs_errors"] == 463
    assert figures["lock_us"] == 7.25
    runs["plus_10mv"]["lock_us"], runs["minus_10mv"]["lock_us"] = 7.25, 5.5
    assert model.prbs_figures(runs, 2000)["lock_us"] == 7.25


@pytest.mark.parametrize("change", [{"bits": 1999}, {"bit_errors": 2.5}, {"bit_errors": -1},
                                    {"bit_errors": None}, {"bits": None}, {"lock_us": None}])
def test_prbs_figures_refuse_a_short_or_garbled_run(change):
    good = {"bits": 2000, "bit_errors": 0, "lock_us": 5.5}
    bad = {name: value for name, value in dict(good, **change).items() if value is not None}
    with pytest.raises(measure.MeasureError):
        model.prbs_figures({"plus_10mv": good, "minus_10mv": bad}, 2000)


def test_prbs_figures_need_a_number():
    with pytest.raises(measure.MeasureError):
        measure.printed("bits = 2000\nbit_errors = x3\nlock_us = 5.5\n")


def test_lock_time_of_a_vco_aligned_with_ref(binary, tmp_path):
    # 8 MHz at ATEST, both first rising edges 62.5 ns after an edge of REF's 125 ns grid: no
    # pulse sets WIDE, so the bench locks at the 16th REF rise after EN, 1.9375 us.
    params = CASES / "model_step.params"
    figures = model.run_model(binary, params, ["+open", f"+atest_v={0.15 + 4 / 15:.10f}", "+bits="],
                              tmp_path)
    assert model.lock_time(figures) == pytest.approx(1.9375, abs=0.01)


def test_lock_time_fails_for_a_loop_that_never_locks(binary, tmp_path):
    # 9.25 MHz against 8 MHz: the pulses grow by 17 ns a REF cycle.
    params = CASES / "model_step.params"
    figures = model.run_model(binary, params, ["+open", "+atest_v=0.5", "+bits="], tmp_path)
    with pytest.raises(measure.MeasureError):
        model.lock_time(figures)


def test_prbs_check_of_the_typical_loop(binary, tmp_path):
    params = model.read_params(CASES / "model_typical.params")
    figures = model.prbs_check(binary, params, tmp_path, bits=100)
    assert figures["prbs_errors"] == 0
    assert 3 < figures["lock_us"] < 10


def test_prbs_check_counts_each_offset_apart(binary, tmp_path):
    # An offset beyond the whole swing of about 40 mV loses a tone: 16 ones and 84 zeros in the
    # first 100 bits.
    params = model.read_params(CASES / "model_typical.params")
    figures = model.prbs_check(binary, params, tmp_path, bits=100,
                               offsets={"up": 60e-3, "down": -60e-3})
    assert prbs_ones(100) == 16
    assert figures["prbs_errors_up"] == 16
    assert figures["prbs_errors_down"] == 84
    assert figures["prbs_errors"] == figures["prbs_errors_up"] + figures["prbs_errors_down"]


def test_prbs_check_fails_a_loop_with_little_damping(binary, tmp_path):
    params = dict(model.read_params(CASES / "model_typical.params"), tau2_s=0.11e-6)
    figures = model.prbs_check(binary, params, tmp_path, bits=400)
    assert figures["prbs_errors_minus_10mv"] > 0
