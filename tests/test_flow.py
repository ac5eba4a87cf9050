import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# routing

def test_route_report_counts_each_violation():
    assert flow.route_violations(case("flow_route_drc.rpt")) == 3


def test_clean_route_report_is_empty():
    assert flow.route_violations(case("flow_route_drc_clean.rpt")) == 0


@pytest.mark.parametrize("name", ["flow_route_drc_garbled.rpt", "flow_route_drc_truncated.rpt"])
def test_damaged_route_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_route_metric_is_the_final_count():
    assert flow.route_metric(case("flow_route_metrics.json")) == 3


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "3"}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 3'])
def test_bad_route_metric_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_metric(text)


# timing

def test_hold_bound_log():
    setup, hold = flow.worst_slacks(case("flow_timing_hold.txt"))
    assert setup == pytest.approx(6.9209)
    assert hold == pytest.approx(0.3906)
    assert flow.worst_slack(setup, hold) == pytest.approx(0.3906)


def test_setup_bound_log():
    setup, hold = flow.worst_slacks(case("flow_timing_setup.txt"))
    assert setup == pytest.approx(-0.125)
    assert hold == pytest.approx(0.45)
    assert flow.worst_slack(setup, hold) == pytest.approx(-0.125)


@pytest.mark.parametrize("setup, hold", [(1.5, -0.2), (-0.2, 1.5), (0.3, 0.7), (0.7, 0.3)])
def test_worst_of_setup_and_hold(setup, hold):
    assert flow.worst_slack(setup, hold) == min(setup, hold)


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.txt", "flow_timing_truncated.txt"])
def test_missing_or_infinite_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case(name))


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")
    with pytest.raises(flow.FlowError):
        flow.check_annotation("")


def test_repeated_slack_fails():
    text = case("flow_timing_hold.txt") + "worst slack min 0.9000\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_annotated_log_passes():
    flow.check_annotation(case("flow_timing_hold.txt"))
    flow.check_messages(case("flow_timing_hold.txt"))


def test_unannotated_drivers_fail():
    with pytest.raises(flow.FlowError):
        flow.check_annotation(case("flow_timing_unannotated.txt"))


def test_constraint_that_matches_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.check_messages(case("flow_timing_sdc_miss.txt"))


# flow variables

def test_variables_are_read():
    values = flow.make_variables(case("flow_variables.txt"), ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values["RESULTS_DIR"].endswith("holdtune_cal/base")
    assert values["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")


def test_empty_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.make_variables(case("flow_variables.txt"), ["RESULTS_DIR", "FAST_LIB_FILES"])
