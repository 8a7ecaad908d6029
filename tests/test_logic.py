"""Logic bench: reading the Icarus logs."""

import pytest

from mastlock import logic

GOOD = """loop_model: no +model_params, built-in typical parameters
ok   lock from enable: LOCK high
FAIL IF step: LOCK high at 865375.0 ns
ok   IF step: TRACK falls 8 REF cycles after LOCK
FAIL count at 0.25 V, CKS 10 MHz: code within 1 of the VCO frequency at 502076.0 ns
failures = 2
"""


def test_good_log_gives_its_count_and_names():
    count, names = logic.bench_failures(GOOD)
    assert count == 2
    assert names == ["IF step: LOCK high", "count at 0.25 V, CKS 10 MHz: code within 1 of the VCO frequency"]


def test_log_missing_the_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures(GOOD.replace("failures = 2\n", ""))


def test_log_whose_count_disagrees_with_its_fail_lines_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures(GOOD.replace("failures = 2", "failures = 0"))


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures(GOOD.replace("failures = 2", "failures = two"))


def test_log_that_passed_no_check_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures("failures = 0\n")


def test_reset_unknowns_figure():
    assert logic.figure("unknown LOCK after reset\nreset_unknowns = 1\n", "reset_unknowns") == 1


def test_reset_log_cut_short_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("unknown LOCK after reset\n", "reset_unknowns")


def test_fractional_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("reset_unknowns = 1.5\n", "reset_unknowns")


def test_negative_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("reset_unknowns = -1\n", "reset_unknowns")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([tmp_path / "absent.sv"], "absent", tmp_path)


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end\n")
    with pytest.raises(logic.LogicError):
        logic.run([source], "broken", tmp_path)
