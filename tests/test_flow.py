"""Flow report readers on typed reports with known answers"""

import os
import shutil
import time
from pathlib import Path

import pytest

from apposite_peak import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Slack

def test_worst_slacks_of_each_corner():
    print("reading the slow and fast timing logs")
    assert flow.worst_slacks(case("timing_slow.log")) == pytest.approx((2.2476, 0.8266), abs=1e-9)
    assert flow.worst_slacks(case("timing_fast.log")) == pytest.approx((3.8772, 0.1113), abs=1e-9)


def test_negative_slack_keeps_its_sign():
    text = case("timing_fast.log").replace("worst slack min 0.1113", "worst slack min -0.1113")
    assert flow.worst_slacks(text)[1] == pytest.approx(-0.1113)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_slack_is_the_lower_corner_in_either_order(slow_first):
    slow, fast = flow.worst_slacks(case("timing_slow.log")), flow.worst_slacks(case("timing_fast.log"))
    setup = {"slow": slow[0], "fast": fast[0]}
    hold = {"slow": slow[1], "fast": fast[1]}
    if not slow_first:
        setup, hold = dict(reversed(setup.items())), dict(reversed(hold.items()))
    print(f"setup {setup}, hold {hold}")
    assert flow.worst_corner(setup, lowest=True) == ("slow", pytest.approx(2.2476))
    assert flow.worst_corner(hold, lowest=True) == ("fast", pytest.approx(0.1113))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_corner_follows_the_values_not_the_names(swap):
    values = {"slow": -0.3, "fast": 0.2}
    if swap:
        values = {"slow": 0.2, "fast": -0.3}
    worst = "fast" if swap else "slow"
    assert flow.worst_corner(values, lowest=True) == (worst, -0.3)
    assert flow.worst_corner(values, lowest=False)[1] == 0.2


def test_missing_or_untimed_slack_fails():
    print("checking that an absent, doubled or infinite slack is refused")
    with pytest.raises(flow.FlowError, match="no min worst slack"):
        flow.worst_slacks(case("timing_fast.log").replace("worst slack min 0.1113", ""))
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.worst_slacks(case("timing_untimed.log"))
    with pytest.raises(flow.FlowError, match="two max"):
        flow.worst_slacks(case("timing_fast.log") + "worst slack max 1.0\n")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.worst_slacks(case("timing_fast.log").replace("max 3.8772", "max 3.8.772"))
    with pytest.raises(flow.FlowError):
        flow.worst_corner({}, lowest=True)


# Parasitics and constraints

def test_unannotated_drivers_are_the_unloaded_ones():
    whole, partial = flow.unannotated(case("timing_slow.log"))
    print(f"unannotated {sorted(whole)}, partial {sorted(partial)}")
    assert whole == {"_318_/SUM", "clkload0/Y", "clkload1/Y"}
    assert partial == set()
    assert whole - flow.unloaded(case("timing_slow.log")) == set()


def test_loaded_driver_without_parasitics_shows():
    text = case("timing_untimed.log")
    whole, partial = flow.unannotated(text)
    assert whole - flow.unloaded(text) == {"_201_/Y"}
    assert partial == {"_118_/X"}


def test_annotation_count_that_disagrees_fails():
    text = case("timing_slow.log").replace("Found 3 unannotated", "Found 4 unannotated")
    with pytest.raises(flow.FlowError, match="counts 4 and lists 3"):
        flow.unannotated(text)
    with pytest.raises(flow.FlowError, match="no parasitic annotation"):
        flow.unannotated("worst slack max 1.0\n")


def test_reset_without_input_delay_is_allowed():
    assert flow.setup_problems(case("timing_slow.log")) == []


def test_untimed_inputs_and_endpoints_are_problems():
    problems = flow.setup_problems(case("timing_untimed.log"))
    print(f"problems: {problems}")
    assert problems == ["input ports missing set_input_delay: COMP RST_N", "unconstrained endpoint: CAL_FAIL"]


def test_garbled_or_missing_check_setup_fails():
    with pytest.raises(flow.FlowError, match="no check_setup"):
        flow.setup_problems(case("timing_slow.log").replace("check_setup begin", ""))
    with pytest.raises(flow.FlowError, match="unreadable check_setup"):
        flow.setup_problems(case("timing_slow.log").replace("Warning: There is 1", "Warning: 1"))


# Routing

def test_drc_report_counts_each_violation():
    assert flow.drc_violations(case("route_drc.rpt")) == 3
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    text = case("route_drc.rpt").replace("on Layer met2", "on met2")
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.drc_violations(text)
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.drc_violations("\tsrcs: net:net2\n")


def test_route_log_takes_the_last_counts():
    print("reading the route log: 46, 19 and 3 violations, then 2 and 1 antenna nets")
    assert flow.route_log(case("route.log")) == (3, 1)


def test_unfinished_route_log_fails():
    with pytest.raises(flow.FlowError, match="never completes"):
        flow.route_log(case("route.log").replace("Complete detail routing.", ""))
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_log(case("route.log").replace("net violations", "nets"))


# Power

def test_power_of_each_corner_in_milliwatts():
    powers = flow.power_mw(case("finish.rpt"))
    print(f"powers {powers}")
    assert powers == {"slow": pytest.approx(0.0346), "fast": pytest.approx(0.0489)}
    assert flow.worst_corner(powers, lowest=False) == ("fast", pytest.approx(0.0489))


def test_power_picks_the_higher_corner_in_either_order():
    swapped = case("finish.rpt").replace("Corner: slow", "Corner: first").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: first", "Corner: fast")
    assert flow.worst_corner(flow.power_mw(swapped), lowest=False) == ("slow", pytest.approx(0.0489))


def test_garbled_or_missing_power_fails():
    text = case("finish.rpt")
    with pytest.raises(flow.FlowError, match="does not add up"):
        flow.power_mw(text.replace("3.69e-05   1.19e-05", "3.69e-06   1.19e-05"))
    with pytest.raises(flow.FlowError, match="no power for the fast"):
        flow.power_mw(text[:text.index("Corner: fast\nGroup")])
    with pytest.raises(flow.FlowError, match="no report_power"):
        flow.power_mw(text.replace("finish report_power", "finish power"))
    with pytest.raises(flow.FlowError, match="no Total row"):
        flow.power_mw(text.replace("Total                  2.51e-05", "Sum 2.51e-05"))


def test_logic_power_from_the_project_tree(tmp_path):
    report = tmp_path / flow.REPORTS / "6_finish.rpt"
    with pytest.raises(flow.FlowError, match="missing; run make flow"):
        flow.logic_power_mw(tmp_path)
    report.parent.mkdir(parents=True)
    shutil.copy(CASES / "finish.rpt", report)
    print(f"reading {report}")
    assert flow.logic_power_mw(tmp_path) == pytest.approx(0.0489)
    report.write_text("finish report_power\n")
    with pytest.raises(flow.FlowError):
        flow.logic_power_mw(tmp_path)


# Libraries and sources

def test_libraries_of_each_corner():
    assert flow.libraries(case("report.log")) == {
        "slow": ["/kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"],
        "fast": ["/kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"],
    }


def test_missing_or_unknown_corner_fails():
    text = case("report.log")
    with pytest.raises(flow.FlowError, match="no Liberty for the fast"):
        flow.libraries(text.replace("-corner fast", "-corner"))
    with pytest.raises(flow.FlowError, match="does not know: typical"):
        flow.libraries(text + "read_liberty -corner typical /kit/lib/tt.lib\n")


def test_source_newer_than_the_results_fails(tmp_path):
    for source in flow.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("")
    odb = tmp_path / "6_final.odb"
    odb.write_text("")
    past = time.time() - 60
    for source in flow.SOURCES:
        os.utime(tmp_path / source, (past, past))
    flow.check_fresh(tmp_path, odb)
    os.utime(tmp_path / flow.SDC, (past + 120, past + 120))
    with pytest.raises(flow.FlowError, match="mi_logic.sdc changed"):
        flow.check_fresh(tmp_path, odb)
