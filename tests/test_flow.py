# ==================================================================
# test_flow.py  figures of the sequencer's flow run
# ==================================================================
import pathlib

import pytest

from melcor import flow

CASES = pathlib.Path(__file__).parent / "cases"


def test_violations_after_the_last_iteration():
    assert flow.violations(CASES / "flow_route_clean.log", CASES / "flow_drc_empty.rpt") == 0
    assert flow.violations(CASES / "flow_route_three.log", CASES / "flow_drc_empty.rpt") == 3


def test_violations_take_the_larger_of_log_and_report():
    assert flow.violations(CASES / "flow_route_clean.log", CASES / "flow_drc_two.rpt") == 2
    assert flow.violations(CASES / "flow_route_three.log", CASES / "flow_drc_two.rpt") == 3


def test_violations_missing_report_or_count_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.violations(CASES / "flow_route_clean.log", tmp_path / "absent.rpt")
    with pytest.raises(flow.FlowError):
        flow.violations(CASES / "flow_route_no_count.log", CASES / "flow_drc_empty.rpt")


def test_slack_known_values_and_sign():
    assert flow.slack(CASES / "flow_sta_slow.log", "slow") == pytest.approx((78.975, 0.405))
    assert flow.slack(CASES / "flow_sta_fast.log", "fast") == pytest.approx((79.523, -0.052))


def test_slack_of_another_corner_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.slack(CASES / "flow_sta_slow.log", "fast")
    with pytest.raises(flow.FlowError):
        flow.slack(CASES / "flow_sta_no_hold.log", "slow")
    with pytest.raises(flow.FlowError):
        flow.slack(CASES / "flow_sta_garbled.log", "slow")


def test_power_in_microwatts():
    figures = flow.power(CASES / "flow_power_known.log")
    assert figures["power_uW"] == pytest.approx(14.9898151)
    assert figures["cells"] == 94
    assert figures["cell_area_um2"] == pytest.approx(1542.2)


def test_power_garbled_or_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.power(CASES / "flow_power_not_adding.log")
    with pytest.raises(flow.FlowError):
        flow.power(CASES / "flow_power_no_total.log")
    with pytest.raises(flow.FlowError):
        flow.power(CASES / "flow_sta_slow.log")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def run_main(capsys, first, second):
    status = flow.main(["--route-log", str(CASES / "flow_route_clean.log"),
                        "--drc-report", str(CASES / "flow_drc_empty.rpt"),
                        "--sta", first, "--sta", second,
                        "--power", str(CASES / "flow_power_known.log")])
    return status, figures(capsys.readouterr().out)


def test_worst_slack_over_corners_either_order(capsys):
    slow = f"slow={CASES / 'flow_sta_slow.log'}"
    fast = f"fast={CASES / 'flow_sta_fast.log'}"
    for first, second in ((slow, fast), (fast, slow)):
        status, values = run_main(capsys, first, second)
        assert status == 0
        assert values["setup_slack_ns"] == pytest.approx(78.975)
        assert values["hold_slack_ns"] == pytest.approx(-0.052)
        assert values["violations"] == 0
        assert values["power_uW"] == pytest.approx(14.990)


def test_main_fails_on_a_missing_log(capsys, tmp_path):
    status = flow.main(["--route-log", str(CASES / "flow_route_clean.log"),
                        "--drc-report", str(CASES / "flow_drc_empty.rpt"),
                        "--sta", f"slow={tmp_path / 'absent.log'}",
                        "--power", str(CASES / "flow_power_known.log")])
    assert status == 1
