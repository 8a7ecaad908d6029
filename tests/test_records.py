"""Long-record search and tables of the loop model."""

from pathlib import Path

import pytest

from mastlock import measure, model, records
from prbs_reference import prbs_ones

CASES = Path(__file__).resolve().parent / "cases"


def threshold(limit_up, limit_down):
    def follows(binary, params, step, folder):
        return step <= limit_up if step > 0 else -step <= limit_down
    return follows


@pytest.mark.parametrize("up, down", [(4.23e6, 3.81e6), (3.81e6, 4.23e6)])
def test_lockin_bisection_finds_each_side(monkeypatch, tmp_path, up, down):
    monkeypatch.setattr(records, "follows", threshold(up, down))
    high = records.lockin_side(None, "tt", {}, 1, tmp_path)
    low = records.lockin_side(None, "tt", {}, -1, tmp_path)
    assert up - records.RESOLUTION <= high["range"] <= up < high["slip"]
    assert down - records.RESOLUTION <= low["range"] <= down < low["slip"]


def test_lockin_reports_a_loop_that_slips_at_once(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "follows", threshold(0, 0))
    assert "failed" in records.lockin_side(None, "tt", {}, 1, tmp_path)


def test_lockin_reports_a_search_without_a_slip(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "follows", threshold(1e9, 1e9))
    result = records.lockin_side(None, "tt", {}, 1, tmp_path)
    assert result["bound"] and result["range"] == records.LARGEST_STEP[1]
    assert "at least" in records.lockin_table({("tt", 1): result})


def test_lockin_table_names_failures():
    table = records.lockin_table({("slow_cold", -1): {"failed": "the loop model failed"}})
    assert "slow_cold | downward | run failed: the loop model failed" in table


def test_prbs_table_shows_errors_and_failures():
    table = records.prbs_table({
        ("tt", 10e-3): {"bits": 10000, "errors": 3, "lock_us": 5.5, "track_us": 6.6},
        ("tt", -10e-3): {"failed": "time-out"},
    })
    assert "| tt | +10 mV | 10000 | 3 | 5.50 us | 6.60 us |" in table
    assert "| tt | -10 mV | | run failed: time-out | | |" in table


def test_corners_need_name_and_file():
    assert records.corners([f"tt={CASES / 'model_step.params'}"])["tt"]["kf_v_per_rad"] == 0.0973
    with pytest.raises(measure.MeasureError):
        records.corners([str(CASES / "model_step.params")])
    missing = records.corners([f"slow_cold={CASES / 'none.params'}"])["slow_cold"]
    assert "no parameters" in missing
    assert "failed" in records.lockin_side(None, "slow_cold", missing, 1, CASES)
    assert "failed" in records.prbs_run(None, "slow_cold", missing, 10e-3, CASES)
    with pytest.raises(measure.MeasureError):
        records.corners([f"tt={CASES / 'model_garbled.params'}"])


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build_model(tmp_path_factory.mktemp("records"))


@pytest.mark.parametrize("offset, errors", [(10e-3, 0), (-10e-3, 0), (30e-3, "ones"),
                                            (-30e-3, "zeros")])
def test_prbs_run_counts_the_model_errors(monkeypatch, binary, tmp_path, offset, errors):
    monkeypatch.setattr(records, "PRBS_BITS", 60)
    params = model.read_params(CASES / "model_typical.params")
    result = records.prbs_run(binary, "tt", params, offset, tmp_path)
    expected = {"ones": prbs_ones(60), "zeros": 60 - prbs_ones(60)}.get(errors, errors)
    assert result["bits"] == 60
    # An offset beyond half the swing loses one tone; a bit or two near a run's end may survive.
    assert abs(result["errors"] - expected) <= 2
