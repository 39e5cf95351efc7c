"""Report readers of the flow bench on known reports."""
from pathlib import Path

import pytest

import flow_bench
from flow_bench import FlowError

# Report excerpts cut down from a run of the flow bench on rx_logic, with the corners' reports as the flow wrote them
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_take_the_last_iteration():
    print("flow_bench: routing violations of a known route log")
    log = case("flow_route.log")
    assert flow_bench.route_violations(log) == 0
    assert flow_bench.route_violations(log.replace("Number of violations = 0.", "Number of violations = 2.")) == 2


def test_route_violations_need_the_router():
    with pytest.raises(FlowError):
        flow_bench.route_violations(case("flow_route.log").replace("DRT-0199", "DRT-0000"))


@pytest.mark.parametrize("first, last", [(5, 2), (1, 4)])
def test_antennas_take_the_last_check(first, last):
    print(f"flow_bench: antenna checks of {first} then {last} pins")
    text = (f"[INFO ANT-0002] Found {first} net violations.\n[INFO ANT-0001] Found {first} pin violations.\n"
            f"[INFO ANT-0002] Found {last} net violations.\n[INFO ANT-0001] Found {last} pin violations.\n")
    assert flow_bench.antenna_violations(text) == last


def test_antennas_of_the_route_log():
    assert flow_bench.antenna_violations(case("flow_route.log")) == 0
    with pytest.raises(FlowError):
        flow_bench.antenna_violations(case("flow_route.log").replace("ANT-0001", "ANT-0009"))


def test_drc_count():
    print("flow_bench: KLayout DRC counts")
    assert flow_bench.drc_errors("0\n") == 0
    assert flow_bench.drc_errors("17\n") == 17
    for garbled in ("", "\n", "grep: 6_drc.lyrdb: No such file or directory\n", "-1\n"):
        with pytest.raises(FlowError):
            flow_bench.drc_errors(garbled)


def test_electrical_violations():
    print("flow_bench: slew, capacitance and fanout counts of a known finish report")
    report = case("flow_finish.rpt")
    assert flow_bench.electrical_violations(report) == {"slew": 0, "cap": 0, "fanout": 0}
    report = (report.replace("max slew violation count 0", "max slew violation count 3")
              .replace("max cap violation count 0", "max cap violation count 5")
              .replace("max fanout violation count 0", "max fanout violation count 7"))
    assert flow_bench.electrical_violations(report) == {"slew": 3, "cap": 5, "fanout": 7}


def test_electrical_violations_need_every_count():
    report = case("flow_finish.rpt").replace("max fanout violation count 0\n", "")
    with pytest.raises(FlowError):
        flow_bench.electrical_violations(report)


def test_area_and_cells():
    print("flow_bench: area and cells of a known final report")
    area, cells = flow_bench.area_and_cells(case("flow_report.log"))
    assert area == pytest.approx(5031)
    assert cells == 1152 - 697 - 108
    with pytest.raises(FlowError):
        flow_bench.area_and_cells(case("flow_report.log").replace("Cell type report:", "Cell report:"))
    with pytest.raises(FlowError):
        flow_bench.area_and_cells(case("flow_report.log").replace("Design area", "Area"))


def test_derate_of_the_final_sdc():
    print("flow_bench: derate of a known final SDC")
    assert flow_bench.derate_pct(case("flow_final.sdc")) == pytest.approx(5)


@pytest.mark.parametrize("early, late, expected", [("0.9700", "1.0500", 3), ("0.9500", "1.0200", 2)])
def test_derate_takes_the_smaller_side(early, late, expected):
    sdc = case("flow_final.sdc").replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert flow_bench.derate_pct(sdc) == pytest.approx(expected)


def test_derate_of_one_instance_is_not_the_design_derate():
    sdc = case("flow_final.sdc") + "set_timing_derate -late 1.1000 [get_cells {shift.shift_gate}]\n"
    assert flow_bench.derate_pct(sdc) == pytest.approx(5)


def test_derate_needs_both_sides():
    for removed in ("set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.0500\n"):
        with pytest.raises(FlowError):
            flow_bench.derate_pct(case("flow_final.sdc").replace(removed, ""))
    with pytest.raises(FlowError):
        flow_bench.derate_pct(case("flow_final.sdc").replace("-late 1.0500", "-late"))


def test_corner_slacks():
    print("flow_bench: per-corner slack of a known timing log")
    slacks = flow_bench.corner_slacks(case("flow_corner_slack.log"))
    assert slacks == {("slow", "max"): pytest.approx(17.6278), ("slow", "min"): pytest.approx(0.6813),
                      ("fast", "max"): pytest.approx(19.3849), ("fast", "min"): pytest.approx(0.2060)}


def timing_log(slow_setup):
    """Timing log in the flow bench's layout with the given setup slacks at the slow corner, in that order."""
    sections = {("slow", "max"): slow_setup, ("slow", "min"): [0.68], ("fast", "max"): [19.38], ("fast", "min"): [0.21]}
    lines = []
    for (corner, delay), slacks in sections.items():
        lines.append(f"corner {corner} {delay}")
        for slack in slacks:
            lines += [f"{delay}_delay group rxc", "", "Endpoint  Delay  Delay  Slack", "-" * 20,
                      f"shift.cfg[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)  1.0000  2.0000  {slack:.4f} (MET)", ""]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [[499.1572, 17.6278], [17.6278, 499.1572]])
def test_corner_slacks_take_the_worst_group_in_either_order(order):
    print(f"flow_bench: setup groups in the order {order}")
    assert flow_bench.corner_slacks(timing_log(order))["slow", "max"] == pytest.approx(17.6278)


def test_corner_slacks_keep_the_sign():
    violated = case("flow_corner_slack.log").replace("0.2060 (MET)", "-0.0500 (VIOLATED)")
    assert flow_bench.corner_slacks(violated)["fast", "min"] == pytest.approx(-0.05)


def test_corner_slacks_need_every_corner():
    log = case("flow_corner_slack.log")
    with pytest.raises(FlowError):
        flow_bench.corner_slacks(log.split("corner fast min\n")[0])
    with pytest.raises(FlowError):
        flow_bench.corner_slacks(log.split("corner fast min\n")[0] + "corner fast min\nNo paths found.\n")


def test_flow_worst():
    print("flow_bench: the flow's worst slack from known metrics")
    assert flow_bench.flow_worst(case("flow_metrics.json")) == (pytest.approx(17.6278), pytest.approx(0.206017))
    with pytest.raises(FlowError):
        flow_bench.flow_worst(case("flow_metrics.json").replace("finish__timing__hold__ws", "finish__hold"))
    with pytest.raises(FlowError):
        flow_bench.flow_worst(case("flow_metrics.json")[:40])


def test_missing_report(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read(tmp_path / "6_finish.rpt")
