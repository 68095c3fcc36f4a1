import pytest

from olive import sinc3_flow
from olive.sinc3_flow import FlowError

FINAL_SDC = """create_clock -name clk -period 100.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_worst_slack_known_answer():
    assert sinc3_flow.parse_worst_slack("worst slack max 46.2418\nworst slack min 0.1265\n") == (46.2418, 0.1265)


def test_worst_slack_in_either_order_and_sign():
    assert sinc3_flow.parse_worst_slack("worst slack min -0.0300\nworst slack max 1.5000\n") == (1.5, -0.03)
    assert sinc3_flow.parse_worst_slack("worst slack max -2.0000\nworst slack min 3.0000\n") == (-2.0, 3.0)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 46.2418\n",
    "worst slack min 0.1265\n",
    "worst slack max 46.2418\nworst slack max 40.0\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 46.2418\nworst slack min nan\n",
    "worst slack max 46.2418\nworst slack min 0.1x\n",
    "worst slack max 46.2418\nworst slack min 0.1265\nError: no clocks\n",
])
def test_worst_slack_refuses_garbled_reports(text):
    with pytest.raises(FlowError):
        sinc3_flow.parse_worst_slack(text)


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    assert sinc3_flow.route_violations(metrics) == (3, 1)
    assert sinc3_flow.route_violations({"detailedroute__route__drc_errors": 0,
                                        "detailedroute__antenna__violating__nets": 0}) == (0, 0)


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": None, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": False, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_route_violations_refuse_missing_metrics(metrics):
    with pytest.raises(FlowError):
        sinc3_flow.route_violations(metrics)


def test_cell_figures():
    metrics = {"finish__design__instance__count__stdcell": 1246, "finish__design__instance__area__stdcell": 17841.0,
               "finish__design__die__area": 57532.8}
    assert sinc3_flow.cell_figures(metrics) == (1246, 17841.0, 57532.8)


@pytest.mark.parametrize("metrics", [
    {"finish__design__instance__count__stdcell": 1246, "finish__design__instance__area__stdcell": 17841.0},
    {"finish__design__instance__count__stdcell": 0, "finish__design__instance__area__stdcell": 0.0,
     "finish__design__die__area": 57532.8},
    {"finish__design__instance__count__stdcell": 1246, "finish__design__instance__area__stdcell": 57532.8,
     "finish__design__die__area": 17841.0},
])
def test_cell_figures_refuse_missing_or_swapped_metrics(metrics):
    with pytest.raises(FlowError):
        sinc3_flow.cell_figures(metrics)


DRV = {"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_cap": 0, "finish__timing__drv__max_fanout": 5}


def test_drv_counts_by_name():
    assert sinc3_flow.drv_counts(DRV) == {"slew": 2, "cap": 0, "fanout": 5}
    swapped = dict(DRV, **{"finish__timing__drv__max_slew": 5, "finish__timing__drv__max_fanout": 2})
    assert sinc3_flow.drv_counts(swapped) == {"slew": 5, "cap": 0, "fanout": 2}


@pytest.mark.parametrize("change", [
    {"finish__timing__drv__max_cap": None},
    {"finish__timing__drv__max_slew": -1},
    {"finish__timing__drv__max_fanout": 1.5},
    {"finish__timing__drv__max_slew": "0"},
])
def test_drv_counts_refuse_missing_or_garbled_metrics(change):
    metrics = {key: value for key, value in dict(DRV, **change).items() if value is not None}
    with pytest.raises(FlowError):
        sinc3_flow.drv_counts(metrics)


def test_derates_must_be_in_the_final_sdc():
    sinc3_flow.check_derates(FINAL_SDC)
    with pytest.raises(FlowError):
        sinc3_flow.check_derates(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(FlowError):
        sinc3_flow.check_derates(FINAL_SDC.replace("-early 0.9500", "-early 0.9000"))
    with pytest.raises(FlowError):
        sinc3_flow.check_derates("")


def test_missing_flow_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert sinc3_flow.main([]) == 1
    captured = capsys.readouterr()
    assert "route_violations" not in captured.out
    assert "slack" not in captured.out
    assert "FLOW_HOME" in captured.err


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(FlowError):
        sinc3_flow.read_json(tmp_path / "5_2_route.json")
    (tmp_path / "6_report.json").write_text("{\"finish__design")
    with pytest.raises(FlowError):
        sinc3_flow.read_json(tmp_path / "6_report.json")
