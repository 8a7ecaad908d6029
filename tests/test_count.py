"""Count bench figures against waveforms with known answers."""

import numpy as np
import pytest

from mastlock import count, measure
from test_measure import write_table

VDD = 1.2
STEP = 2e-9
ENTRY = 1e-6
READ = 72e-6
CKS_PERIOD = 100e-9


def table(tmp_path, frequency, code, columns=None, cks_high_first=False, shift=0):
    """A count bench record: FB at frequency from EN, twelve CKS pulses, DATA MSB first.

    shift moves the code by that many bits, as a logic that spent an edge would.
    """
    time = np.arange(0, READ + 13 * CKS_PERIOD, STEP)
    en = np.where(time >= ENTRY, VDD, 0.0)
    phase = np.clip(time - ENTRY, 0, None) * frequency
    fb = np.where((phase % 1) < 0.5, 0.0, VDD) * (time >= ENTRY)
    pulses = ((time - READ) % CKS_PERIOD < CKS_PERIOD / 2) & (time >= READ)
    pulses &= time < READ + 12 * CKS_PERIOD
    cks = np.where(pulses, VDD, 0.0)
    bits = [(code >> (11 - k)) & 1 for k in range(12)]
    bits = ([0] * shift + bits)[:12]
    data = np.zeros_like(time)
    for index, bit in enumerate(bits):
        # DATA changes 5 ns after each rising edge
        later = time >= READ + index * CKS_PERIOD + 5e-9
        data[later] = VDD * bit
    wave = {"v(fb)": fb, "v(cks)": cks, "v(data)": data, "v(vctrl)": np.full_like(time, 0.45),
            "v(en)": en}
    path = tmp_path / "count.txt"
    write_table(path, time, {name: wave[name] for name in (columns or wave)})
    return path


def test_code_of_a_known_frequency(tmp_path):
    # 8.2 MHz over 64 us is 524.8 edges, which the logic reads as 525.
    result = count.figures(table(tmp_path, 8.2e6, 525), VDD)
    assert result["code"] == 525
    assert result["transient_mhz"] == pytest.approx(8.2, rel=1e-3)
    assert result["count_mhz"] == pytest.approx(525 * 8 / 512)
    assert result["error_pct"] == pytest.approx(100 * (525 / 524.8 - 1), abs=0.05)


def test_a_low_code_gives_a_negative_error(tmp_path):
    result = count.figures(table(tmp_path, 8.2e6, 520), VDD)
    assert result["error_pct"] < -0.7


def test_a_code_shifted_by_one_bit_reads_half(tmp_path):
    result = count.figures(table(tmp_path, 8.2e6, 525, shift=1), VDD)
    assert result["error_pct"] == pytest.approx(-50, abs=0.2)


def test_missing_data_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        count.figures(table(tmp_path, 8.2e6, 525, columns=["v(fb)", "v(cks)", "v(vctrl)", "v(en)"]), VDD)


def test_stopped_vco_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        count.figures(table(tmp_path, 0.0, 525), VDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "count.txt"
    path.write_text("time v(fb) v(cks) v(data) v(vctrl) v(en)\n0 0 0 0 oops 0\n")
    with pytest.raises(measure.MeasureError):
        count.figures(path, VDD)
