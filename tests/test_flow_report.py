"""Flow report tests"""

import json

import pytest

from analysis import flow_report

CLEAN_ROUTE = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}
CLEAN_FINISH = {
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 0,
    "finish__timing__drv__setup_violation_count": 0,
    "finish__timing__drv__hold_violation_count": 0,
    "finish__flow__errors__count": 0,
    "finish__timing__setup__ws": 19.79,
}
SLACKS = """\
slack setup slow 19.7893
slack hold slow 0.3464
slack setup fast 19.9065
slack hold fast 0.0979
"""


def write_logs(folder, route=None, finish=None):
    """Write the two metric files of a flow run and return the folder."""
    (folder / "5_2_route.json").write_text(json.dumps(CLEAN_ROUTE if route is None else route))
    (folder / "6_report.json").write_text(json.dumps(CLEAN_FINISH if finish is None else finish))
    return folder


def test_counts_add_up(tmp_path):
    route = dict(CLEAN_ROUTE, detailedroute__route__drc_errors=2,
                 detailedroute__antenna__violating__nets=1)
    finish = dict(CLEAN_FINISH, finish__timing__drv__max_slew=3)
    counts = flow_report.read_counts(write_logs(tmp_path, route, finish))
    assert sum(counts.values()) == 6
    assert counts["detailedroute__antenna__violating__nets"] == 1


def test_clean_counts(tmp_path):
    assert sum(flow_report.read_counts(write_logs(tmp_path)).values()) == 0


@pytest.mark.parametrize("value", [1.5, "0", None, -1, True])
def test_count_that_is_no_count(tmp_path, value):
    route = dict(CLEAN_ROUTE, detailedroute__route__drc_errors=value)
    with pytest.raises(ValueError):
        flow_report.read_counts(write_logs(tmp_path, route))


def test_missing_metric(tmp_path):
    finish = dict(CLEAN_FINISH)
    del finish["finish__timing__drv__max_cap"]
    with pytest.raises(ValueError, match="max_cap"):
        flow_report.read_counts(write_logs(tmp_path, finish=finish))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow_report.read_counts(tmp_path)
    write_logs(tmp_path)
    (tmp_path / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(ValueError):
        flow_report.read_counts(tmp_path)


def test_worst_slack_of_each_check():
    slacks = flow_report.read_slacks(SLACKS)
    assert flow_report.worst(slacks, "setup") == pytest.approx(19.7893, abs=1e-6)
    assert flow_report.worst(slacks, "hold") == pytest.approx(0.0979, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_slack_in_either_order(slow, fast):
    text = (f"slack setup fast {fast}\nslack hold fast {slow + 1}\n"
            f"slack setup slow {slow}\nslack hold slow {fast + 1}\n")
    slacks = flow_report.read_slacks(text)
    assert flow_report.worst(slacks, "setup") == pytest.approx(1.5)
    assert flow_report.worst(slacks, "hold") == pytest.approx(2.5)


def test_negative_slack_keeps_its_sign():
    slacks = flow_report.read_slacks(SLACKS.replace("hold fast 0.0979", "hold fast -0.1200"))
    assert flow_report.worst(slacks, "hold") == pytest.approx(-0.12)


@pytest.mark.parametrize("text", [
    SLACKS.replace("slack hold fast 0.0979\n", ""),
    SLACKS.replace("0.0979", "0.09.79"),
    SLACKS.replace("0.0979", "1e30"),
    SLACKS.replace("0.0979", "nan"),
    SLACKS.replace("hold fast", "hold typical"),
    SLACKS + "slack setup slow 1.0\n",
    SLACKS.replace("slack hold fast 0.0979", "slack hold fast"),
    "",
])
def test_missing_or_garbled_slack(text):
    with pytest.raises(ValueError):
        flow_report.read_slacks(text)


def test_figures_printed(tmp_path, capsys):
    logs = write_logs(tmp_path)
    timing = tmp_path / "sta.log"
    timing.write_text("Warning: nothing\n" + SLACKS)
    assert flow_report.main([str(logs), str(timing)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    assert figures == ["violations = 0", "setup_slack_ns = 19.789", "hold_slack_ns = 0.098"]


def test_no_figures_without_timing(tmp_path, capsys):
    logs = write_logs(tmp_path)
    assert flow_report.main([str(logs), str(tmp_path / "sta.log")]) != 0
    assert " = " not in capsys.readouterr().out
