"""Logic power: the activity annotation that the estimate rests on."""

import pytest

from mastlock import demod, measure

POWER_TABLE = """Annotated 243 pin activities.
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Sequential           8.1797e-06 2.2915e-08 9.1187e-09 8.2118e-06  99.3%
----------------------------------------------------------------
Total                8.2063e-06 4.8513e-08 1.4361e-08 8.2692e-06 100.0%
                          99.2%       0.6%       0.2%
"""


def test_every_pin_from_the_run():
    assert demod.annotated_share(POWER_TABLE + "vcd           243\nunannotated     0\n") == 1.0


def test_activity_named_after_the_rtl_reaches_few_pins():
    share = demod.annotated_share(POWER_TABLE + "vcd            12\nunannotated   231\n")
    assert share == pytest.approx(12 / 243)
    assert share < demod.LEAST_ANNOTATED


def test_other_sources_count_against_the_share():
    share = demod.annotated_share(POWER_TABLE + "vcd           200\nconstant       20\nunannotated    20\n")
    assert share == pytest.approx(200 / 240)


def test_report_without_annotation_section_fails():
    with pytest.raises(measure.MeasureError):
        demod.annotated_share(POWER_TABLE)


def test_garbled_annotation_section_fails():
    with pytest.raises(measure.MeasureError):
        demod.annotated_share(POWER_TABLE + "vcd  many\nunannotated none\n")


# clock-tree share

NETLIST = r"""module ctrl (a, b);
  sg13g2_dfrbpq_1 _1_ (
    .CLK(busy_clk),
    .D(x),
    .Q(y),
    .RESET_B(r)
  );
  sg13g2_lgcp_1 \busy_gate.latch_gate  (
    .CLK(ref_clk),
    .GATE(e),
    .GCLK(busy_clk)
  );
""" + "".join(f"""  sg13g2_dfrbpq_1 _{i}_ (
    .CLK(\\check_timer.count_gate.gclk ),
    .D(x),
    .Q(y{i}),
    .RESET_B(r)
  );
""" for i in range(2, 11)) + "endmodule\n"

VCD = """$timescale 1ps $end
$scope module ctrl_cosim $end
$scope module dut $end
$var wire 1 ! busy_clk $end
$var wire 1 " \\check_timer.count_gate.gclk $end
$var wire 4 # count [3:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
0"
b0000 #
#1000
1!
b0001 #
#2000
0!
1"
#3000
1!
0"
#4000
0!
1"
#1000000
0!
"""


def test_clock_loads_count_flip_flops_only():
    assert demod.clock_loads(NETLIST) == {"busy_clk": 1, "check_timer.count_gate.gclk": 9}


def test_netlist_without_flip_flops_fails():
    with pytest.raises(measure.MeasureError):
        demod.clock_loads("module ctrl; endmodule\n")


def test_vcd_rises_of_two_nets(tmp_path):
    path = tmp_path / "ctrl.vcd"
    path.write_text(VCD)
    rises, duration = demod.vcd_rises(path, demod.SCOPE, ["busy_clk", "check_timer.count_gate.gclk"])
    assert rises == {"busy_clk": 2, "check_timer.count_gate.gclk": 2}
    assert duration == pytest.approx(1e-6)


def test_clock_tree_counts_a_buffer_for_each_eight_flip_flops_or_part():
    loads = {"busy_clk": 1, "check_clk": 9}
    rises = {"busy_clk": 8, "check_clk": 4}
    # one buffer at 8 MHz and two at 4 MHz
    expected = (1 * 8e6 + 2 * 4e6) * demod.BUFFER_ENERGY * 1e6
    assert demod.clock_tree_uw(loads, rises, 1e-6, 1.2) == pytest.approx(expected)
    assert expected == pytest.approx(0.25, rel=0.1)


def test_vcd_without_a_clock_net_fails(tmp_path):
    path = tmp_path / "ctrl.vcd"
    path.write_text(VCD)
    with pytest.raises(measure.MeasureError):
        demod.vcd_rises(path, demod.SCOPE, ["busy_clk", "shift_clk"])


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        demod.vcd_rises(tmp_path / "absent.vcd", demod.SCOPE, ["busy_clk"])


def test_garbled_vcd_fails(tmp_path):
    path = tmp_path / "ctrl.vcd"
    path.write_text(VCD.replace("#3000", "#3x00"))
    with pytest.raises(measure.MeasureError):
        demod.vcd_rises(path, demod.SCOPE, ["busy_clk"])


# power by block

# Supply current of each block in uA inside the window; outside it every block draws twice as much.
BLOCK_CURRENTS = {"bias": 1.0, "limiter": 2.5, "pfd": 1.25, "pi_network": 0.25, "ota": 3.0,
                  "test_mux": 0.05, "vco": 2.0, "data_filter": 0.1, "slicer": 0.75, "buffers": 0.1}
WINDOW = (2e-6, 4e-6)


def power_table(path, currents, total=None, drop=None):
    """A wrdata table of the supply currents, the core's source carrying the negative sum."""
    total = sum(currents.values()) if total is None else total
    names = [column for block, column in demod.BLOCK_COLUMNS.items() if block != drop]
    lines = [" time i(VDD) " + " ".join(names)]
    for step in range(61):
        time = step * 1e-7
        scale = 1.0 if WINDOW[0] <= time <= WINDOW[1] else 2.0
        values = [-total * scale] + [currents[block] * scale for block in demod.BLOCKS if block != drop]
        lines.append(f" {time:.6e} " + " ".join(f"{value * 1e-6:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def read_power(path):
    time, wave = measure.read_table(path, ["i(vdd)", *demod.BLOCK_COLUMNS.values()])
    return demod.power_by_block(time, wave, 1.2, *WINDOW)


def test_blocks_that_add_up(tmp_path):
    total, blocks = read_power(power_table(tmp_path / "demod.txt", BLOCK_CURRENTS))
    assert total == pytest.approx(11.0 * 1.2, rel=1e-6)
    for block, current in BLOCK_CURRENTS.items():
        assert blocks[block] == pytest.approx(current * 1.2, rel=1e-6), block


def test_blocks_two_percent_over_the_core_fail(tmp_path):
    path = power_table(tmp_path / "demod.txt", BLOCK_CURRENTS, total=11.0 / 1.02)
    with pytest.raises(measure.MeasureError):
        read_power(path)


def test_blocks_two_percent_under_the_core_fail(tmp_path):
    path = power_table(tmp_path / "demod.txt", BLOCK_CURRENTS, total=11.0 * 1.02)
    with pytest.raises(measure.MeasureError):
        read_power(path)


def test_half_a_percent_apart_passes(tmp_path):
    total, _ = read_power(power_table(tmp_path / "demod.txt", BLOCK_CURRENTS, total=11.0 * 1.005))
    assert total == pytest.approx(11.0 * 1.005 * 1.2, rel=1e-6)


def test_missing_block_column_fails(tmp_path):
    path = power_table(tmp_path / "demod.txt", BLOCK_CURRENTS, drop="slicer")
    with pytest.raises(measure.MeasureError):
        read_power(path)


def test_missing_block_in_the_waveforms_fails():
    time = [0.0, 1e-6, 5e-6]
    wave = {"i(vdd)": [-1e-5] * 3}
    with pytest.raises(measure.MeasureError):
        demod.power_by_block(time, wave, 1.2, *WINDOW)


def test_core_current_of_the_wrong_sign_fails(tmp_path):
    path = power_table(tmp_path / "demod.txt", BLOCK_CURRENTS, total=-11.0)
    with pytest.raises(measure.MeasureError):
        read_power(path)


def run_table(path, drop=None):
    """A run's table: EN rising at 1 us, then the blocks' currents of BLOCK_CURRENTS."""
    names = [column for block, column in demod.BLOCK_COLUMNS.items() if block != drop]
    lines = [" time v(en) i(VDD) " + " ".join(names)]
    for step in range(251):
        time = step * 1e-7
        values = [-sum(BLOCK_CURRENTS.values()) * 1e-6]
        values += [BLOCK_CURRENTS[block] * 1e-6 for block in demod.BLOCKS if block != drop]
        lines.append(f" {time:.6e} {1.2 if time > 1.05e-6 else 0.0} " + " ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_block_figures_of_a_run(tmp_path):
    result = demod.block_figures(run_table(tmp_path / "demod.txt"), 1.2)
    assert result["power_ota_uw"] == pytest.approx(3.6, rel=1e-6)
    assert result["power_buffers_uw"] == pytest.approx(0.12, rel=1e-6)
    assert len(result) == len(demod.BLOCKS)


def test_block_figures_without_a_block_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        demod.block_figures(run_table(tmp_path / "demod.txt", drop="vco"), 1.2)
