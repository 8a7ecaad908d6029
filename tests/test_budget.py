"""Tests of the CPU accounting of a sign-off run."""

import pytest

from mastlock import budget, cpu
from mastlock.measure import MeasureError

RUSAGE = """Transient iterations = {iterations}
Transient timepoints = {points}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
"""


def stat(pid, name, parent, user, system):
    """A /proc stat line with the fields that matter."""
    # pgrp to cmajflt, nine fields, stand between the parent and the user time
    middle = " ".join(["0"] * 9)
    return f"{pid} ({name}) S {parent} {middle} {user} {system} 0 0 20 0 1 0 5"


def deck_run(folder, seconds, iterations, points, rejected):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x = 1\n" + RUSAGE.format(
        iterations=iterations, points=points, accepted=points - rejected, rejected=rejected))
    (folder / "cpu.txt").write_text(f"cpu_s = {seconds}\n")


def test_stat_fields():
    print("reading a stat line with a space in the command name")
    name, parent, ticks = cpu.parse_stat(stat(40, "my sim", 7, 250, 50))
    assert (name, parent, ticks) == ("my sim", 7, 300)


def test_ancestor_found_through_shells():
    print("walking up from a shell to ngspice")
    lines = {30: stat(30, "python3", 20, 1, 1), 20: stat(20, "sh", 10, 2, 2),
             10: stat(10, "ngspice", 5, 6000, 40), 5: stat(5, "python3", 1, 9, 9)}
    assert cpu.ancestor_cpu("ngspice", lines.__getitem__, 30) == 6040


def test_ancestor_missing_fails():
    print("no ngspice above the caller must fail")
    lines = {30: stat(30, "sh", 1, 1, 1)}
    with pytest.raises(LookupError):
        cpu.ancestor_cpu("ngspice", lines.__getitem__, 30)


def test_garbled_stat_fails():
    print("a garbled stat line must fail")
    with pytest.raises(ValueError):
        cpu.parse_stat("12 (ngspice) S 1 2")
    with pytest.raises(ValueError):
        cpu.parse_stat("no parentheses here")


def test_cost_of_decks_and_samples(tmp_path):
    print("two corners of a deck bench, one with two samples")
    spec = tmp_path / "spec"
    deck_run(spec / "vco" / "tt", 120, 4000, 1000, 250)
    deck_run(spec / "slicer" / "tt_sample_1", 30, 3000, 1000, 100)
    deck_run(spec / "slicer" / "tt_sample_2", 90, 1000, 1000, 300)
    rows = budget.cost(spec)
    assert rows[0][:3] == ("slicer", "tt", 2)
    assert rows[0][3] == pytest.approx(120)
    assert rows[0][4] == pytest.approx(2.0)
    assert rows[0][5] == pytest.approx(0.2)
    assert rows[1] == ("vco", "tt", 1, 120, 4.0, 0.25)
    text = budget.table(rows)
    assert "| all | | 3 | 4.0 |" in text


def test_command_run_reads_its_own_cpu(tmp_path):
    print("a command bench's CPU comes from its log, its decks' statistics from theirs")
    corner = tmp_path / "spec" / "loop" / "tt"
    deck_run(corner / "loop_kv", 999, 600, 200, 20)
    (corner / "command.log").write_text("phase_margin_deg = 52\ncpu_s = 300\n")
    [row] = budget.cost(tmp_path / "spec")
    assert row == ("loop", "tt", 1, 300, 3.0, 0.1)


def test_missing_cpu_fails(tmp_path):
    print("a deck run without its CPU figure must fail")
    corner = tmp_path / "spec" / "vco" / "tt"
    deck_run(corner, 1, 10, 5, 1)
    (corner / "cpu.txt").unlink()
    with pytest.raises(MeasureError):
        budget.cost(tmp_path / "spec")


def test_incomplete_statistics_fail(tmp_path):
    print("a log with time points but no rejected count must fail")
    corner = tmp_path / "spec" / "vco" / "tt"
    deck_run(corner, 1, 10, 5, 1)
    (corner / "run.log").write_text("Transient iterations = 10\nTransient timepoints = 5\n")
    with pytest.raises(MeasureError):
        budget.cost(tmp_path / "spec")


def test_missing_folder_fails(tmp_path):
    print("a missing run folder must fail")
    with pytest.raises(MeasureError):
        budget.cost(tmp_path / "nothing")
