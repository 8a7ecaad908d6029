"""Kv from two count-mode captures, against captures with known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mastlock import kv

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def code_of(name, **options):
    return kv.decode(*kv.read_capture(CASES / name), **options)


def command(*arguments):
    """Run the command line as a tester would, from the project's root."""
    return subprocess.run([sys.executable, "-m", "mastlock.kv", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# known answers
def test_known_codes_and_frequencies():
    assert code_of("kv_384.csv") == 384
    assert code_of("kv_640.csv") == 640
    assert kv.frequency_hz(384) == 6e6
    assert kv.frequency_hz(640) == 10e6
    assert kv.frequency_hz(1) == 15625


def test_known_kv_in_both_orders():
    assert kv.kv_hz_per_v(6e6, 0.3, 10e6, 0.7) == pytest.approx(10e6, rel=1e-12)
    assert kv.kv_hz_per_v(10e6, 0.7, 6e6, 0.3) == pytest.approx(10e6, rel=1e-12)


def test_command_line_prints_codes_frequencies_and_kv():
    result = command(CASES / "kv_384.csv", 0.3, CASES / "kv_640.csv", 0.7)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(printed["code_1"]) == 384
    assert int(printed["code_2"]) == 640
    assert float(printed["frequency_1_mhz"]) == 6.0
    assert float(printed["frequency_2_mhz"]) == 10.0
    assert float(printed["kv_mhz_per_v"]) == pytest.approx(10.0, rel=1e-9)


def test_bits_read_one_edge_off_would_halve_or_double():
    assert code_of("kv_1000.csv") == 1000


def test_decode_on_arrays_with_their_own_time_origin():
    time, cks, data = kv.read_capture(CASES / "kv_640.csv")
    assert kv.decode(time + 3e-3, cks, data) == 640


def test_decode_from_a_later_entry():
    time, cks, data = kv.read_capture(CASES / "kv_640.csv")
    before = np.linspace(-20e-6, -1e-6, 5)
    time = np.concatenate([before, time])
    cks = np.concatenate([np.zeros(5), cks])
    data = np.concatenate([np.ones(5) * 1.2, data])
    assert kv.decode(time, cks, data, entry=0.0) == 640
    with pytest.raises(kv.CaptureError):
        kv.decode(time, cks, data, entry=10e-6)


# refusals
def test_swapped_edge_is_refused():
    for name in ("kv_falling_shift.csv", "kv_inverted_cks.csv"):
        with pytest.raises(kv.CaptureError):
            code_of(name)
        result = command(CASES / name, 0.3, CASES / "kv_640.csv", 0.7)
        assert result.returncode != 0 and not result.stdout
        assert "swapped" in result.stderr


def test_swapped_or_equal_levels_are_refused():
    with pytest.raises(kv.CaptureError):
        kv.kv_hz_per_v(6e6, 0.7, 10e6, 0.3)
    with pytest.raises(kv.CaptureError):
        kv.kv_hz_per_v(10e6, 0.3, 6e6, 0.7)
    with pytest.raises(kv.CaptureError):
        kv.kv_hz_per_v(6e6, 0.5, 10e6, 0.5)
    for levels in ((0.7, 0.3), (0.5, 0.5)):
        result = command(CASES / "kv_384.csv", levels[0], CASES / "kv_640.csv", levels[1])
        assert result.returncode != 0 and "kv_mhz_per_v" not in result.stdout


def test_garbled_files_are_refused():
    for name in ("kv_no_header.csv", "kv_bad_cell.csv", "kv_time_backwards.csv", "kv_absent.csv"):
        with pytest.raises(kv.CaptureError):
            kv.read_capture(CASES / name)
        result = command(CASES / name, 0.3, CASES / "kv_640.csv", 0.7)
        assert result.returncode != 0 and not result.stdout


def test_truncated_or_early_captures_are_refused():
    for name in ("kv_truncated.csv", "kv_early_edge.csv"):
        with pytest.raises(kv.CaptureError):
            code_of(name)
    with pytest.raises(kv.CaptureError):
        code_of("kv_640.csv", ready_us=80)
    time, cks, data = kv.read_capture(CASES / "kv_640.csv")
    last_fall = np.nonzero((cks[:-1] > 0.6) & (cks[1:] <= 0.6))[0][11]
    with pytest.raises(kv.CaptureError):
        kv.decode(time[:last_fall], cks[:last_fall], data[:last_fall])


def test_stuck_or_overflowed_counter_is_refused():
    for name in ("kv_code_0.csv", "kv_code_4095.csv"):
        with pytest.raises(kv.CaptureError):
            code_of(name)
    for code in (0, 4095):
        with pytest.raises(kv.CaptureError):
            kv.frequency_hz(code)


def test_wrong_arguments_are_refused():
    assert command(CASES / "kv_384.csv", 0.3).returncode != 0
    assert command(CASES / "kv_384.csv", "low", CASES / "kv_640.csv", 0.7).returncode != 0
