"""Reference loop step measurement against waveforms with known answers."""

import math

import numpy as np
import pytest

from mastlock import measure, vco

PERIOD = 125e-9


def second_order(zeta, fn=300e3, size=0.02, step=vco.REFERENCE_STEP, stop=13e-6):
    """Per-period means of a second-order step response of the given damping."""
    centres = np.arange(PERIOD / 2, stop, PERIOD)
    t = np.clip(centres - step, 0, None)
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return centres, 0.6 + size * np.where(centres > step, response, 0.0)


def test_overshoot_of_a_known_damping():
    for zeta in (0.3, 0.5, 0.7):
        centres, means = second_order(zeta)
        overshoot, settle, size = vco.step_response(centres, means)
        expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        assert overshoot == pytest.approx(expected, abs=1.0)
        assert size == pytest.approx(0.02, rel=0.02)
        assert 0 < settle < 6e-6


def test_falling_step_reads_the_same_overshoot():
    centres, means = second_order(0.4)
    rising = vco.step_response(centres, means)[0]
    falling = vco.step_response(centres, 1.2 - means)[0]
    assert falling == pytest.approx(rising, abs=0.1)


def test_lower_damping_reads_more_overshoot_and_longer_settling():
    light = vco.step_response(*second_order(0.3))
    heavy = vco.step_response(*second_order(0.8))
    assert light[0] > 30 > heavy[0]
    assert light[1] > heavy[1]


def test_no_step_fails():
    centres = np.arange(PERIOD / 2, 13e-6, PERIOD)
    with pytest.raises(measure.MeasureError):
        vco.step_response(centres, np.full_like(centres, 0.6))


def test_unsettled_response_fails():
    centres, means = second_order(0.02, fn=50e3)
    with pytest.raises(measure.MeasureError):
        vco.step_response(centres, means)


def test_period_means_of_a_square_ref(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    ref = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    wave = 0.5 + 0.1 * ((time % PERIOD) / PERIOD)
    centres, means = vco.period_means(time, wave, ref, 0.6)
    assert np.allclose(means, 0.55, atol=2e-3)
    assert np.allclose(np.diff(centres), PERIOD, rtol=1e-2)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "reference.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        vco.reference_figures(path, 1.2)
