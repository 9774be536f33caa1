import pytest

from flow.flow import (FlowError, cell_counts, clock_period, derate_pct, design_area, figures, main,
                       route_violations, sections, step_times, time_unit_ns, worst_path)

SETUP = """Startpoint                           Endpoint                               Slack
--------------------------------------------------------------------------------
reset_sync.reset_n$_DFF_PN0_/QN (DFFASRHQNx1_ASAP7_75t_L) dcc_ctrl.stage[0]$_DFF_PN1_/SETN (DFFASRHQNx1_ASAP7_75t_L)  180.66
register_address[3] (input)          regs.register_read_data[0]$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_L)   -2.04
register_address[1] (input)          regs.settle[1]$_DFFE_PN0P_/D (DFFASRHQNx1_ASAP7_75t_L)    6.42
"""

CELLS = """Cell type report:                       Count       Area
  Fill cell                              2300     160.82
  Tap cell                                156       4.55
  Tie cell                                299      13.08
  Timing Repair Buffer                    222      17.98
  Sequential cell                         298     112.97
  Multi-Input combinational cell         1329     137.55
  Total                                  4604     446.94
"""

DERATE = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]


def lines(text):
    return [line for line in text.splitlines() if line.strip()]


def path_section(slack):
    return f"{SETUP.splitlines()[0]}\n{SETUP.splitlines()[1]}\nck2_reg/Q (DFFHQNx1) d[0] (output)   {slack}\n"


def report(corners=("slow", "fast"), **slacks):
    text = "read_liberty noise before the sections\n== units\n time 1ps\n capacitance 1fF\n"
    text += "== clocks\nClock                   Period          Waveform\n"
    text += "----------------------------------------------------\nck2   500.00   0.00   250.00\n"
    for corner in corners:
        for check in ("setup", "hold"):
            text += f"== {check} {corner}\n" + path_section(slacks.get(f"{check}_{corner}", "10.00"))
            text += f"== data {check} {corner}\n" + path_section("100.00")
    text += "== derate\n" + "\n".join(DERATE) + "\n"
    text += "== area\nDesign area 286 um^2 64% utilization.\n== cells\n" + CELLS + "== end\n"
    return text


def test_sections_read_and_ended():
    found = sections("noise\n== a\n1\n2\n== b\n== end\n")
    assert found == {"a": ["1", "2"], "b": [], "end": []}
    with pytest.raises(FlowError, match="ended early"):
        sections("== a\n1\n")
    with pytest.raises(FlowError, match="twice"):
        sections("== a\n== a\n== end\n")


def test_worst_path_over_groups_in_either_order():
    header, recovery, worst, other = lines(SETUP)[:2], *lines(SETUP)[2:]
    assert worst_path(header + [recovery, worst, other]) == (
        -2.04, "register_address[3]", "regs.register_read_data[0]$_DFF_PN0_/D")
    assert worst_path(header + [other, worst, recovery])[0] == -2.04
    assert worst_path(header + [recovery, other])[0] == 6.42
    assert worst_path(header + [other, recovery])[0] == 6.42


def test_worst_path_missing_or_garbled():
    with pytest.raises(FlowError, match="no constrained path"):
        worst_path(lines(SETUP)[:2])
    with pytest.raises(FlowError, match="unreadable"):
        worst_path(lines(SETUP)[:2] + ["register_address[3] (input) regs.x/D (DFF) slack"])


def test_derate_combined_lines():
    assert derate_pct(DERATE) == pytest.approx(5.0)


def test_derate_smallest_of_kinds_in_either_order():
    split = ["set_timing_derate -early 0.9500",
             "set_timing_derate -cell_delay -late 1.0500",
             "set_timing_derate -net_delay -late 1.0700"]
    assert derate_pct(split) == pytest.approx(5.0)
    assert derate_pct(split[::-1]) == pytest.approx(5.0)
    early = ["set_timing_derate -cell_delay -early 0.9000", "set_timing_derate -net_delay -early 0.9800",
             "set_timing_derate -late 1.0500"]
    assert derate_pct(early) == pytest.approx(2.0)
    assert derate_pct(early[::-1]) == pytest.approx(2.0)


def test_derate_missing_part_counts_as_none():
    assert derate_pct(["set_timing_derate -early 0.9500"]) == pytest.approx(0.0)
    assert derate_pct(DERATE[:1] + ["set_timing_derate -cell_delay -late 1.0500"]) == pytest.approx(0.0)
    assert derate_pct(DERATE[:1] + ["set_timing_derate -late -data 1.0500"]) == pytest.approx(0.0)
    on_cells = DERATE + ["set_timing_derate -cell_delay -late 1.0100 [get_cells {regs}]"]
    assert derate_pct(on_cells) == pytest.approx(1.0)


def test_derate_garbled():
    with pytest.raises(FlowError):
        derate_pct(["set_timing_derate -early"])
    with pytest.raises(FlowError):
        derate_pct(["set_timing_derate -early 0.9x"])
    with pytest.raises(FlowError):
        derate_pct(["set_timing_derate 1.05"])
    with pytest.raises(FlowError):
        derate_pct(["set_load 2 d"])


def test_time_unit():
    assert time_unit_ns([" time 1ps", " capacitance 1fF"]) == pytest.approx(1e-3)
    assert time_unit_ns([" time 1ns"]) == pytest.approx(1.0)
    with pytest.raises(FlowError):
        time_unit_ns([" time 10ps"])
    with pytest.raises(FlowError):
        time_unit_ns([" capacitance 1fF"])


def test_clock_period_fastest_in_either_order():
    header = ["Clock  Period  Waveform", "-" * 20]
    clocks = ["ck2   500.00   0.00   250.00", "word   2000.00   0.00   1000.00"]
    assert clock_period(header + clocks) == 500.0
    assert clock_period(header + clocks[::-1]) == 500.0
    with pytest.raises(FlowError):
        clock_period(header)
    with pytest.raises(FlowError):
        clock_period(header + ["ck2 fast 0 250"])


def test_area_and_cells():
    assert design_area(["Design area 286 um^2 64% utilization."]) == (286.0, 64.0)
    with pytest.raises(FlowError):
        design_area(["Design area um^2 utilization."])
    assert cell_counts(lines(CELLS)) == (4604 - 2300 - 156, 298)
    with pytest.raises(FlowError, match="Sequential"):
        cell_counts([line for line in lines(CELLS) if "Sequential" not in line])
    with pytest.raises(FlowError, match="unreadable"):
        cell_counts(lines(CELLS) + ["  Inverter  many  7.00"])


def test_route_violations_agree_with_log():
    markers = ("violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 1.1, 2 ) on Layer M2\n"
               "violation type: Metal Spacing\n\tsrcs: net:c\n\tbbox = ( 3, 4 ) - ( 3.1, 4 ) on Layer M3\n")
    log = "Number of violations = 40.\nNumber of violations = 2.\n"
    assert route_violations(markers, log) == 2
    assert route_violations("", "Number of violations = 9.\nNumber of violations = 0.\n") == 0
    with pytest.raises(FlowError, match="markers"):
        route_violations(markers, "Number of violations = 0.\n")
    with pytest.raises(FlowError, match="no violation count"):
        route_violations(markers, "")


def test_step_times(tmp_path):
    (tmp_path / "2_1_floorplan.log").write_text(
        "noise\nElapsed time: 1:02.50[h:]min:sec. CPU time: user 100.50 sys 2.50 (165%). Peak memory: 1KB.\n")
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 1:00:05.00[h:]min:sec. CPU time: user 7000.00 sys 10.00 (194%). Peak memory: 1KB.\n")
    (tmp_path / "run.log").write_text("no timing here\n")
    assert step_times(tmp_path) == [("2_1_floorplan", 62.5, 103.0), ("5_2_route", 3605.0, 7010.0)]
    (tmp_path / "3_3_place_gp.log").write_text("cut short\n")
    with pytest.raises(FlowError, match="3_3_place_gp"):
        step_times(tmp_path)


def test_figures_in_ns():
    found, paths = figures(report(setup_slow="-12.50", hold_fast="3.40"), "", "Number of violations = 0.\n")
    assert "clock_period_ns = 0.5" in found
    assert "derate_pct = 5" in found
    assert "setup_slack_slow_ns = -0.0125" in found
    assert "hold_slack_fast_ns = 0.0034" in found
    assert "setup_slack_fast_ns = 0.0100" in found
    assert "data_setup_slack_slow_ns = 0.1000" in found
    assert "route_violations = 0" in found
    assert "cells = 2148" in found and "flops = 298" in found
    assert "area_um2 = 286" in found
    assert any(line.startswith("worst setup slow: ck2_reg/Q to d[0], -12.5 ps") for line in paths)


def test_figures_keep_corners_apart_in_either_order():
    slacks = {"setup_slow": "-5.00", "setup_fast": "7.00", "hold_slow": "30.00", "hold_fast": "2.00"}
    for corners in (("slow", "fast"), ("fast", "slow")):
        found, _ = figures(report(corners, **slacks), "", "Number of violations = 0.\n")
        assert "setup_slack_slow_ns = -0.0050" in found
        assert "setup_slack_fast_ns = 0.0070" in found
        assert "hold_slack_slow_ns = 0.0300" in found
        assert "hold_slack_fast_ns = 0.0020" in found


def test_figures_missing_section():
    text = report().replace("== hold fast\n", "== other\n")
    with pytest.raises(FlowError, match="hold fast"):
        figures(text, "", "Number of violations = 0.\n")


def test_no_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert main(["--folder", str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


@pytest.mark.parametrize("cores", ["0", "-2", "four"])
def test_cores_refused_before_the_flow(tmp_path, monkeypatch, capsys, cores):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit) as stop:
        main(["--folder", str(tmp_path / "run"), "--cores", cores])
    assert stop.value.code == 2
    assert "--cores" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
