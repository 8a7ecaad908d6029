"""Crossing and lock-point tables from signoff sim logs with known contents."""

import pytest

from mastlock import crossings

CONFIG = """include = "limits.toml"
[[spec]]
name = "ota_phase_margin"
figure = "ota.phase_margin_deg"
min = 45
"""

LIMITS = """[[spec]]
name = "power"
figure = "demod.power_uw"
max = 30
corners = ["tt"]
[[spec]]
name = "slicer_offset"
figure = "slicer.offset_mv"
max = 10
samples = 40
"""


def ota_log(corner, margin, status="met on the schematic", code=0):
    return (f"ota {corner}: gain_dc_db=55.7, gbw_mhz=5.1, phase_margin_deg={margin}, cross_mhz=2.2\n"
            f"row ota_phase_margin, {status}: {margin} deg (at least 45) at {corner}\n"
            "Not a sign-off. Schematic of ota; runs in build/x\n"
            f"exit status {code}\n")


def time_text(user, system, wall, code=0):
    head = f"Command exited with non-zero status {code}\n" if code else ""
    return f"{head}user_s = {user}\nsystem_s = {system}\nwall_s = {wall}\n"


def add_run(folder, run, log, cpu_s=None, user=60.0, system=0.0, wall=61.0):
    """A run's log and time file, and its deck's cpu.txt when cpu_s is given."""
    code = int(log.strip().splitlines()[-1].split()[-1])
    (folder / f"{run}.log").write_text(log)
    (folder / f"{run}.time").write_text(time_text(user, system, wall, code))
    bench, corner = run.split("@")[:2]
    deck = folder / run / "spec" / bench / corner
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("ngspice log\n")
    if cpu_s is not None:
        (deck / "cpu.txt").write_text(f"cpu_s = {cpu_s}\n")


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG.replace("limits.toml", str(tmp_path / "limits.toml")))
    return tmp_path


def test_rows_of_follows_the_include_and_skips_rows_of_named_corners(folder):
    assert crossings.rows_of(folder / "crossings.toml") == {"ota_phase_margin": "ota.phase_margin_deg"}


def test_bars_of_word_each_row_as_signoff_does(folder):
    config = folder / "crossings.toml"
    config.write_text(config.read_text() + """[[spec]]
name = "hold"
figure = "filter.hold_tau_us"
min = 250
max = 700
""")
    assert crossings.bars_of(folder / "crossings.toml") == {
        "ota_phase_margin": "at least 45", "hold": "at least 250, at most 700"}


def test_a_row_that_no_run_measured_takes_its_limit_from_the_configuration(folder):
    add_run(folder, "ota@cold", "ota cold: vco can't be extracted\nexit status 1\n")
    text, _ = crossings.table(folder, ["ota@cold"], folder / "crossings.toml")
    assert "| phase_margin_deg | at least 45 (ota_phase_margin) | run failed |" in text.splitlines()


def test_table_of_two_corners_in_run_order(folder):
    print("two OTA runs, one missing its row")
    add_run(folder, "ota@cold", ota_log("cold", 68.7), cpu_s=50)
    add_run(folder, "ota@hot", ota_log("hot", 41.2, "missed on the schematic", 1), cpu_s=50)
    text, faults = crossings.table(folder, ["ota@hot", "ota@cold"], folder / "crossings.toml")
    assert faults == []
    lines = text.splitlines()
    assert "| Figure | Limit | hot | cold |" in lines
    assert "| phase_margin_deg | at least 45 (ota_phase_margin) | 41.2 missed | 68.7 |" in lines
    assert "| gbw_mhz | no row | 5.1 | 5.1 |" in lines
    assert "| wide_at_4ns" not in text


def test_a_failed_simulation_is_listed_and_fails(folder, capsys):
    add_run(folder, "pfd@cold", "pfd cold: ngspice: timestep too small; see build/run.log\nexit status 1\n")
    text, faults = crossings.table(folder, ["pfd@cold"], folder / "crossings.toml")
    assert "| area_4_ns | no row | run failed |" in text
    assert faults == ["pfd at cold: ngspice: timestep too small; see build/run.log"]
    assert crossings.main([str(folder), "pfd@cold"]) == 1


def test_an_unprinted_figure_reads_none(folder):
    add_run(folder, "startup@cold", "startup cold: bias_us=0, ready_us=none\nexit status 1\n")
    text, _ = crossings.table(folder, ["startup@cold"], folder / "crossings.toml")
    assert "| ready_us | no row | none |" in text
    assert "| vco_us | no row | none |" in text


def test_a_missing_figure_counts_as_a_failed_run_even_with_a_clean_exit(folder):
    add_run(folder, "ota@cold", "ota cold: gain_dc_db=55.7, gbw_mhz=5.1, phase_margin_deg=68.7\n"
            "exit status 0\n", cpu_s=10)
    text, faults = crossings.table(folder, ["ota@cold"], folder / "crossings.toml")
    assert "| cross_mhz | no row | none |" in text.splitlines()
    assert faults == ["ota at cold: no cross_mhz"]
    add_run(folder, "startup@cold", "startup cold: bias_us=0, ready_us=none\nexit status 1\n")
    _, faults = crossings.table(folder, ["startup@cold"], folder / "crossings.toml")
    assert faults == ["startup at cold: no ready_us, vref_us, limiter_us, vco_us, vco_final_mhz"]
    assert crossings.main([str(folder), "startup@cold"]) == 1


def test_a_missing_log_fails(folder):
    with pytest.raises(crossings.CrossingError, match="no log"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_log_cut_before_its_exit_status_fails(folder):
    (folder / "ota@cold.log").write_text(ota_log("cold", 68.7).rsplit("exit", 1)[0])
    with pytest.raises(crossings.CrossingError, match="exit status"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_log_without_its_summary_fails(folder):
    (folder / "ota@cold.log").write_text("garbage\nexit status 0\n")
    with pytest.raises(crossings.CrossingError, match="summary"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def add_command_log(folder, run, text):
    bench, corner = run.split("@")
    logs = folder / run / "spec" / bench / corner
    logs.mkdir(parents=True, exist_ok=True)
    (logs / "command.log").write_text(text)


def test_a_cut_summary_takes_its_figures_from_the_command_log(folder):
    add_run(folder, "ota@cold", "ota cold: gain_dc_db=55.7, gbw_mhz=5.1 and 3 more\nexit status 0\n")
    add_command_log(folder, "ota@cold", "deck ota done\ngain_dc_db = 55.7012\ngbw_mhz = 5.1\n"
                    "phase_margin_deg = 68.7\ncross_mhz = 2.2\ncpu_s = 10\n")
    text, faults = crossings.table(folder, ["ota@cold"], folder / "crossings.toml")
    assert faults == []
    assert "| phase_margin_deg | at least 45 (ota_phase_margin) | 68.7 |" in text.splitlines()
    assert "| gain_dc_db | no row | 55.7012 |" in text.splitlines()


@pytest.mark.parametrize("command_log, message", [
    ("gain_dc_db = 55.7\ngbw_mhz = 5.1\nphase_margin_deg = 68.7\n", "hold 3 figures, the summary 5"),
    ("gain_dc_db = 57.7\ngbw_mhz = 5.1\nphase_margin_deg = 68.7\ncross_mhz = 2\ncpu_s = 1\n",
     "gain_dc_db=55.7 of the summary"),
    ("gain_dc_db = 55.7\ngbw_mhz = 5.1\ngbw_mhz = 5.3\ncross_mhz = 2\ncpu_s = 1\n", "twice"),
    (None, "no log"),
])
def test_a_cut_summary_that_its_logs_do_not_bear_out_fails(folder, command_log, message):
    add_run(folder, "ota@cold", "ota cold: gain_dc_db=55.7, gbw_mhz=5.1 and 3 more\nexit status 0\n")
    if command_log is not None:
        add_command_log(folder, "ota@cold", command_log)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_fault_with_a_clean_exit_fails(folder):
    (folder / "ota@cold.log").write_text("ota cold: the deck ran no analysis\nexit status 0\n")
    with pytest.raises(crossings.CrossingError, match="exit status 0"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_garbled_configuration_fails(folder):
    (folder / "crossings.toml").write_text("include = [\n")
    add_run(folder, "ota@cold", ota_log("cold", 68.7), cpu_s=50)
    with pytest.raises(crossings.CrossingError):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_an_unknown_bench_or_run_name_fails(folder):
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.table(folder, ["logic@cold"], folder / "crossings.toml")
    with pytest.raises(crossings.CrossingError, match="BENCH@CORNER"):
        crossings.table(folder, ["ota"], folder / "crossings.toml")


# CPU of the runs

def test_read_time_adds_user_and_system(tmp_path):
    (tmp_path / "a.time").write_text(time_text(300.5, 20.25, 400, code=1))
    assert crossings.read_time(tmp_path / "a.time") == {"cpu_s": 320.75, "wall_s": 400.0}


@pytest.mark.parametrize("text, message", [
    ("user_s = 3\nsystem_s = 1\n", "lacks wall_s"),
    ("user_s = 3\nsystem_s = 1\nwall_s = 4\nsignoff: killed\n", "unread line"),
    ("user_s = 3.x\nsystem_s = 1\nwall_s = 4\n", "unread line"),
    ("", "lacks"),
])
def test_a_garbled_time_file_fails(tmp_path, text, message):
    (tmp_path / "a.time").write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.read_time(tmp_path / "a.time")


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_two_core_wall_is_half_the_cpu_or_the_longest_run(order):
    even = {"a": {"cpu_s": 100.0}, "b": {"cpu_s": 300.0}, "c": {"cpu_s": 200.0}}
    assert crossings.two_core_wall({run: even[run] for run in order}) == (300.0, "b")
    lopsided = {"a": {"cpu_s": 100.0}, "b": {"cpu_s": 900.0}, "c": {"cpu_s": 200.0}}
    assert crossings.two_core_wall({run: lopsided[run] for run in order}) == (900.0, "b")


def test_whole_run_cpu_and_simulator_cpu_are_listed(folder):
    add_run(folder, "ota@cold", ota_log("cold", 68.7), cpu_s=240, user=300, system=60, wall=400)
    add_run(folder, "ota@hot", ota_log("hot", 68.7), cpu_s=90, user=100, system=20, wall=130)
    text, _ = crossings.table(folder, ["ota@cold", "ota@hot"], folder / "crossings.toml")
    lines = text.splitlines()
    assert "| ota@cold | 6.0 | 4.0 | 6.7 |" in lines
    assert "| ota@hot | 2.0 | 1.5 | 2.2 |" in lines
    assert "| all 2 | 8.0 | 5.5 (2 runs) | |" in lines
    # 480 s shared by two cores is 4.0 min, under the longest run's 6.0 min
    assert "the longest is ota@cold, 6.0 min. Estimated wall time on two cores: 6.0 min." in text


def test_a_failed_run_keeps_its_whole_cpu_and_has_no_simulator_cpu(folder):
    add_run(folder, "pfd@cold", "pfd cold: ngspice: timestep too small\nexit status 1\n",
            user=120, system=0, wall=125)
    text, _ = crossings.table(folder, ["pfd@cold"], folder / "crossings.toml")
    assert "| pfd@cold | 2.0 | none, run failed | 2.1 |" in text.splitlines()
    assert "| all 1 | 2.0 | 0.0 (0 runs) | |" in text.splitlines()


def test_a_clean_run_without_its_cpu_figure_fails(folder):
    add_run(folder, "ota@cold", ota_log("cold", 68.7))
    with pytest.raises(crossings.CrossingError, match="cpu_s"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_missing_time_file_fails(folder):
    add_run(folder, "ota@cold", ota_log("cold", 68.7), cpu_s=50)
    (folder / "ota@cold.time").unlink()
    with pytest.raises(crossings.CrossingError, match="no time file"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


# Slicer at the lock points

def slicer_log(corner, volts, offset, walk, code=0):
    return (f"slicer {corner} cm={volts}: offset_mv={offset}, walk_uv={walk}, i_ua=0.19\n"
            f"Not a sign-off. Schematic of slicer; runs in build/x\nexit status {code}\n")


def test_lock_points_table_in_run_order(folder):
    add_run(folder, "slicer@hot@0.60", slicer_log("hot", "0.6", 0.9, -4.1), cpu_s=55)
    add_run(folder, "slicer@cold@0.60", slicer_log("cold", "0.6", 0.2, -1.5), cpu_s=55)
    add_run(folder, "slicer@hot@0.40", slicer_log("hot", "0.4", -0.3, 2.5), cpu_s=55)
    add_run(folder, "slicer@cold@0.40", slicer_log("cold", "0.4", 0.35, -2.4), cpu_s=55)
    runs = ["slicer@hot@0.60", "slicer@cold@0.60", "slicer@hot@0.40", "slicer@cold@0.40"]
    text, faults = crossings.lock_points(folder, runs)
    assert faults == []
    lines = text.splitlines()
    assert ("| Corner | offset_mv at 0.60 V | walk_uv at 0.60 V | offset_mv at 0.40 V "
            "| walk_uv at 0.40 V |") in lines
    assert "| hot | 0.9 | -4.1 | -0.3 | 2.5 |" in lines
    assert "| cold | 0.2 | -1.5 | 0.35 | -2.4 |" in lines


def test_a_failed_lock_point_run_is_listed(folder):
    add_run(folder, "slicer@cold@0.40", "slicer cold cm=0.4: slicer: OUT never read high on the ramp\n"
            "exit status 1\n")
    text, faults = crossings.lock_points(folder, ["slicer@cold@0.40"])
    assert "| cold | run failed | run failed |" in text.splitlines()
    assert faults == ["slicer at cold, 0.40 V: slicer: OUT never read high on the ramp"]
    assert crossings.main(["--lock-points", str(folder), "slicer@cold@0.40"]) == 1


def test_a_lock_point_run_without_its_walk_fails(folder):
    add_run(folder, "slicer@cold@0.40", "slicer cold cm=0.4: offset_mv=0.35, i_ua=0.19\n"
            "exit status 0\n", cpu_s=55)
    text, faults = crossings.lock_points(folder, ["slicer@cold@0.40"])
    assert "| cold | 0.35 | none |" in text.splitlines()
    assert faults == ["slicer at cold, 0.40 V: no walk_uv"]


def test_a_lock_point_log_of_another_common_mode_fails(folder):
    add_run(folder, "slicer@cold@0.40", slicer_log("cold", "0.6", 0.2, -1.5), cpu_s=55)
    with pytest.raises(crossings.CrossingError, match="summary"):
        crossings.lock_points(folder, ["slicer@cold@0.40"])


def test_a_lock_point_table_with_a_hole_fails(folder):
    add_run(folder, "slicer@cold@0.40", slicer_log("cold", "0.4", 0.35, -2.4), cpu_s=55)
    add_run(folder, "slicer@hot@0.60", slicer_log("hot", "0.6", 0.9, -4.1), cpu_s=55)
    with pytest.raises(crossings.CrossingError, match="no run of slicer at cold and 0.60 V"):
        crossings.lock_points(folder, ["slicer@cold@0.40", "slicer@hot@0.60"])


@pytest.mark.parametrize("run", ["slicer@cold", "ota@cold@0.40", "slicer@cold@low"])
def test_a_badly_named_lock_point_run_fails(folder, run):
    with pytest.raises(crossings.CrossingError):
        crossings.lock_points(folder, [run])
