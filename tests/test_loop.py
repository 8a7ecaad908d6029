"""Loop-bench measurements against known answers."""

import math
import shutil

import numpy as np
import pytest

from mastlock import loop, measure, spice

TAU1 = 2.55e-6
TAU2 = 1.15e-6
KF = 0.0955
KV = 10.5e6


def pi_response(frequency, tau1=TAU1, tau2=TAU2, leak=1 / 600):
    s = 2j * math.pi * frequency
    return (1 + s * tau2) / (s * tau1 + leak)


def analytic_margin(kf, kv, tau1, tau2, delay):
    """Crossover of K (1 + s tau2) / (s^2 tau1) and its phase margin with a delay."""
    gain = kf * 2 * math.pi * kv
    # |G| = 1 gives w^4 tau1^2 - K^2 tau2^2 w^2 - K^2 = 0, a quadratic in w^2.
    a, b, c = tau1 ** 2, -(gain * tau2) ** 2, -gain ** 2
    w2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    omega = math.sqrt(w2)
    return math.degrees(math.atan(omega * tau2) - omega * delay), omega / (2 * math.pi)


FREQUENCY = np.logspace(3, 8, 101)


# PI constants

def test_pi_constants_of_a_leaky_integrator():
    tau1, tau2, leak = loop.pi_constants(FREQUENCY, pi_response(FREQUENCY))
    assert tau1 == pytest.approx(TAU1, rel=1e-3)
    assert tau2 == pytest.approx(TAU2, rel=1e-3)
    assert 1 / leak == pytest.approx(600, rel=1e-2)


def test_pi_constants_keep_tau1_and_tau2_apart():
    tau1, tau2, _ = loop.pi_constants(FREQUENCY, pi_response(FREQUENCY, tau1=TAU2, tau2=TAU1))
    assert tau1 == pytest.approx(TAU2, rel=1e-3)
    assert tau2 == pytest.approx(TAU1, rel=1e-3)


def test_pi_constants_need_a_band():
    with pytest.raises(measure.MeasureError):
        loop.pi_constants(FREQUENCY[-10:], pi_response(FREQUENCY[-10:]))


def test_pi_constants_reject_a_lowpass():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(measure.MeasureError):
        loop.pi_constants(FREQUENCY, 1 / (1 + s * TAU1))


# phase margin

def test_margin_of_an_ideal_loop_with_its_delay():
    expected, crossing = analytic_margin(KF, KV, TAU1, TAU2, loop.REF_PERIOD / 2)
    found, found_crossing = loop.margin(FREQUENCY, pi_response(FREQUENCY, leak=0), KF, KV)
    assert found == pytest.approx(expected, abs=0.3)
    assert found_crossing == pytest.approx(crossing, rel=0.01)


def test_margin_falls_with_a_quarter_of_the_gain():
    high, _ = loop.margin(FREQUENCY, pi_response(FREQUENCY, leak=0), KF, KV)
    low, _ = loop.margin(FREQUENCY, pi_response(FREQUENCY, leak=0), KF / 4, KV)
    expected_low, _ = analytic_margin(KF / 4, KV, TAU1, TAU2, loop.REF_PERIOD / 2)
    assert low == pytest.approx(expected_low, abs=0.3)
    assert low < high - 5


def test_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        loop.margin(FREQUENCY, pi_response(FREQUENCY, leak=0), KF * 1e-9, KV)


# PFD gain

def kf_log(slope, offset=0.0, points=11):
    offsets = [-4e-9, -2e-9, -1e-9, -0.5e-9, -0.25e-9, 0, 0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9][:points]
    lines = [f"kf_point {x:g} {offset + slope * 2 * math.pi * x / loop.REF_PERIOD:.6e}" for x in offsets]
    return "noise before\n" + "\n".join(lines) + "\nnoise after\n"


def test_pfd_gain_from_the_small_offsets():
    kd, wide, _ = loop.pfd_gain(kf_log(2.25e-7, offset=3e-9))
    assert kd == pytest.approx(2.25e-7, rel=1e-6)
    assert wide == pytest.approx(kd, rel=1e-6)


def test_pfd_gain_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        loop.pfd_gain(kf_log(-2.25e-7))


def test_pfd_gain_with_a_missing_point_fails():
    with pytest.raises(measure.MeasureError):
        loop.pfd_gain(kf_log(2.25e-7, points=10))


# VCO frequency

def test_vco_frequency_in_each_window(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.arange(0, 4e-6, 1e-10)
    frequency = np.where(time < 2e-6, 6e6, 9e6)
    phase = np.cumsum(frequency) * 1e-10
    wave = np.where((phase % 1) < 0.5, 1.2, 0.0)
    np.savetxt(tmp_path / "kv.txt", np.column_stack([time, wave]))
    low, high = loop.vco_frequency(tmp_path, [(0.2e-6, 1.9e-6), (2.2e-6, 3.9e-6)])
    assert low == pytest.approx(6e6, rel=2e-3)
    assert high == pytest.approx(9e6, rel=2e-3)


def test_vco_frequency_from_a_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "kv.txt").write_text("time v(fb)\n1e-9 oops\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        loop.vco_frequency(tmp_path, [(0, 1e-6)])


# deck profile

USAGE_LOG = """No. of Data Rows : 7378
Total elapsed time (seconds) = 53.500
Total iterations = 21763
Transient iterations = 20650
Transient timepoints = 8024
Accepted timepoints = 7378
Rejected timepoints = 646
Total analysis time (seconds) = 5.03632
Transient analysis time = 4.82152
"""


def test_deck_usage_reads_the_rusage_figures():
    figures = loop.deck_usage(USAGE_LOG, 7.5)
    assert figures == {"iterations": 21763, "timepoints": 8024, "rejected": 646,
                       "analysis_s": 5.03632, "elapsed_s": 53.5, "cpu_s": 7.5}


def test_deck_usage_keeps_the_last_analysis():
    figures = loop.deck_usage(USAGE_LOG.replace("646", "10") + USAGE_LOG, 7.5)
    assert figures["rejected"] == 646


@pytest.mark.parametrize("line", ["Total iterations", "Rejected timepoints", "Total analysis time",
                                  "Total elapsed time"])
def test_deck_usage_without_a_figure_fails(line):
    log = "\n".join(text for text in USAGE_LOG.splitlines() if not text.startswith(line))
    with pytest.raises(measure.MeasureError):
        loop.deck_usage(log, 7.5)


def test_deck_usage_with_a_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        loop.deck_usage(USAGE_LOG.replace("= 646", "= six"), 7.5)


def test_profile_refuses_a_label_twice():
    profile = loop.Profile()
    profile.add("loop_kf", {"cpu_s": 1.0})
    profile.add("loop_f", {"cpu_s": 2.0})
    assert profile.printed() == {"loop_kf_cpu_s": 1.0, "loop_f_cpu_s": 2.0}
    with pytest.raises(RuntimeError):
        profile.add("loop_kf", {"cpu_s": 3.0})


RC_DECK = """* RC step
V1 in 0 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
tran 1n {stop}
meas tran level find v(out) at={stop}
rusage all
.endc
.end
"""


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_ngspice_gives_the_log_and_its_cpu(ngspice, tmp_path):
    log, cpu = spice.run(RC_DECK.format(stop="300u"), tmp_path, timeout=120)
    assert measure.printed_value(log, "level") == pytest.approx(1 - math.exp(-299), abs=1e-6)
    figures = loop.deck_usage(log, cpu)
    assert figures["timepoints"] >= 3e5
    # ngspice's analysis time is wall-clock time, which a busy machine stretches past the CPU time.
    assert 0.1 < cpu < 3 * figures["analysis_s"]


def test_ngspice_error_fails(ngspice, tmp_path):
    with pytest.raises(RuntimeError):
        spice.run(RC_DECK.format(stop="3u").replace("C1 out 0 1n", "X1 out 0 nosuch"), tmp_path,
                     timeout=120)


def test_ngspice_time_out_fails(ngspice, tmp_path):
    with pytest.raises(RuntimeError, match="time-out"):
        spice.run(RC_DECK.format(stop="1"), tmp_path, timeout=1)
