"""Crossing table from signoff sim logs with known contents."""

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


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG.replace("limits.toml", str(tmp_path / "limits.toml")))
    return tmp_path


def test_rows_of_follows_the_include_and_skips_rows_of_named_corners(folder):
    assert crossings.rows_of(folder / "crossings.toml") == {"ota_phase_margin": "ota.phase_margin_deg"}


def test_table_of_two_corners_in_run_order(folder):
    print("two OTA runs, one missing its row")
    (folder / "ota@cold.log").write_text(ota_log("cold", 68.7))
    (folder / "ota@hot.log").write_text(ota_log("hot", 41.2, "missed on the schematic", 1))
    text, faults = crossings.table(folder, ["ota@hot", "ota@cold"], folder / "crossings.toml")
    assert faults == []
    lines = text.splitlines()
    assert "| Figure | Limit | hot | cold |" in lines
    assert "| phase_margin_deg | at least 45 (ota_phase_margin) | 41.2 missed | 68.7 |" in lines
    assert "| gbw_mhz | no row | 5.1 | 5.1 |" in lines
    assert "| wide_at_4ns" not in text


def test_a_failed_simulation_is_listed_and_fails(folder, capsys):
    (folder / "pfd@cold.log").write_text(
        "pfd cold: ngspice: timestep too small; see build/run.log\nexit status 1\n")
    text, faults = crossings.table(folder, ["pfd@cold"], folder / "crossings.toml")
    assert "| area_4_ns | no row | run failed |" in text
    assert faults == ["pfd at cold: ngspice: timestep too small; see build/run.log"]
    assert crossings.main([str(folder), "pfd@cold"]) == 1


def test_an_unprinted_figure_reads_none(folder):
    (folder / "startup@cold.log").write_text("startup cold: bias_us=0, ready_us=none\nexit status 1\n")
    text, _ = crossings.table(folder, ["startup@cold"], folder / "crossings.toml")
    assert "| ready_us | no row | none |" in text
    assert "| vco_us | no row | none |" in text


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


def test_a_cut_list_of_figures_fails(folder):
    (folder / "ota@cold.log").write_text("ota cold: gain_dc_db=55.7, a=1 and 12 more\nexit status 0\n")
    with pytest.raises(crossings.CrossingError, match="only some"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_fault_with_a_clean_exit_fails(folder):
    (folder / "ota@cold.log").write_text("ota cold: the deck ran no analysis\nexit status 0\n")
    with pytest.raises(crossings.CrossingError, match="exit status 0"):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_a_garbled_configuration_fails(folder):
    (folder / "crossings.toml").write_text("include = [\n")
    (folder / "ota@cold.log").write_text(ota_log("cold", 68.7))
    with pytest.raises(crossings.CrossingError):
        crossings.table(folder, ["ota@cold"], folder / "crossings.toml")


def test_an_unknown_bench_or_run_name_fails(folder):
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.table(folder, ["count@cold"], folder / "crossings.toml")
    with pytest.raises(crossings.CrossingError, match="BENCH@CORNER"):
        crossings.table(folder, ["ota"], folder / "crossings.toml")
