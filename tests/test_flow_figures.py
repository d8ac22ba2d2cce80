import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "flow"
BASE = Path("ihp-sg13g2") / "foupipe_align" / "base"
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "figures.py"


def group(title, endpoint, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"{title}\n\n"
            "                                     Required   Actual\n"
            "Endpoint                                Delay    Delay    Slack\n"
            "---------------------------------------------------------------\n"
            f"{endpoint} (sg13g2_dfrbpq_1)   12.552    1.219   {slack:.3f} ({status})\n\n")


def slack_report(corners, recovery=5.0, removal=0.5):
    """Endpoint report as the flow's corner hook writes it, with {corner: (setup, hold)} on the clk group."""
    text = ""
    for corner, (setup, hold) in corners.items():
        text += f"Corner: {corner}\n"
        text += group("max_delay/setup group asynchronous", "a$_DFF_PN0_/RESET_B", recovery)
        text += group("max_delay/setup group clk", "b$_DFF_PN0_/D", setup)
        text += group("min_delay/hold group asynchronous", "c$_DFF_PN0_/RESET_B", removal)
        text += group("min_delay/hold group clk", "d$_DFF_PN0_/D", hold)
    return text


def work_copy(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(FIXTURE, work)
    return work


def slack_path(work):
    return work / "reports" / BASE / "6_corner_slack.rpt"


def final_path(work):
    return work / "reports" / BASE / "6_finish.rpt"


def route_path(work):
    return work / "logs" / BASE / "5_2_route.json"


# REAL RUN
def test_fixture_of_a_real_run_gives_its_figures():
    values = figures.figures(FIXTURE)
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(7.069)
    assert values["hold_slack_ns"] == pytest.approx(0.093)
    assert values["logic_power_mw"] == pytest.approx(0.254)


def test_fixture_slack_by_corner():
    slacks = figures.corner_slack(slack_path(FIXTURE).read_text())
    assert slacks["slow"] == pytest.approx((7.069, 0.372))
    assert slacks["fast"] == pytest.approx((7.278, 0.093))
    assert slacks["typ"] == pytest.approx((7.207, 0.193))


def test_power_is_taken_at_the_typical_corner():
    text = final_path(FIXTURE).read_text()
    assert figures.total_power_mw(text) == pytest.approx(0.254)
    assert figures.total_power_mw(text, "slow") == pytest.approx(0.205)
    assert figures.total_power_mw(text, "fast") == pytest.approx(0.313)


def test_script_prints_signed_figures(tmp_path):
    work = work_copy(tmp_path)
    slack_path(work).write_text(slack_report({"slow": (-0.25, 0.3), "fast": (1.0, -0.04)}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:4] == ["route_violations = 0", "setup_slack_ns = -0.250",
                                             "hold_slack_ns = -0.040", "logic_power_mw = 0.2540"]


# WORST CORNER
@pytest.mark.parametrize("slow, fast, expected", [
    ((1.5, 0.20), (2.5, 0.10), (1.5, 0.10)),
    ((2.5, 0.10), (1.5, 0.20), (1.5, 0.10)),
    ((-0.3, 0.05), (0.4, -0.02), (-0.3, -0.02)),
    ((0.4, -0.02), (-0.3, 0.05), (-0.3, -0.02)),
])
def test_worse_corner_is_taken(slow, fast, expected):
    slacks = figures.corner_slack(slack_report({"slow": slow, "fast": fast}))
    assert figures.worst_slack(slacks) == pytest.approx(expected)


def test_typical_corner_does_not_count():
    slacks = figures.corner_slack(slack_report({"slow": (3.0, 0.3), "fast": (4.0, 0.2), "typ": (-1.0, -1.0)}))
    assert figures.worst_slack(slacks) == pytest.approx((3.0, 0.2))


def test_recovery_and_removal_count_as_setup_and_hold():
    slacks = figures.corner_slack(slack_report({"slow": (3.0, 0.3), "fast": (4.0, 0.2)}, recovery=1.25, removal=0.05))
    assert figures.worst_slack(slacks) == pytest.approx((1.25, 0.05))


def test_route_violations_add_drc_errors_and_antenna_nets():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    assert figures.route_violations(metrics) == 4


# MISSING OR GARBLED
def test_missing_corner_fails():
    slacks = figures.corner_slack(slack_report({"slow": (1.0, 0.1)}))
    with pytest.raises(ReportError, match="fast"):
        figures.worst_slack(slacks)


def test_corner_without_hold_paths_fails():
    text = slack_report({"slow": (1.0, 0.1), "fast": (1.0, 0.1)})
    text = text.replace("min_delay/hold group clk", "max_delay/setup group other").replace(
        "min_delay/hold group asynchronous", "max_delay/setup group more")
    with pytest.raises(ReportError, match="hold"):
        figures.corner_slack(text)


def test_no_paths_fails():
    text = slack_report({"slow": (1.0, 0.1)}) + "Corner: fast\nNo paths found.\n"
    with pytest.raises(ReportError, match="No paths"):
        figures.corner_slack(text)


def test_garbled_slack_fails():
    text = slack_report({"slow": (1.0, 0.1), "fast": (1.0, 0.1)}).replace("1.000 (MET)", "1.O00 (MET)", 1)
    with pytest.raises(ReportError, match="no endpoint row"):
        figures.corner_slack(text)


def test_repeated_corner_fails():
    text = slack_report({"slow": (1.0, 0.1)})
    with pytest.raises(ReportError, match="twice"):
        figures.corner_slack(text + text)


def test_garbled_power_total_fails():
    text = final_path(FIXTURE).read_text().replace("2.54e-04 100.0%", "2.54e-02 100.0%")
    with pytest.raises(ReportError, match="add up"):
        figures.total_power_mw(text)


def test_power_without_typical_corner_fails():
    text = final_path(FIXTURE).read_text().replace("Corner: typ", "Corner: other")
    with pytest.raises(ReportError, match="typ"):
        figures.total_power_mw(text)


def test_final_report_without_power_fails():
    with pytest.raises(ReportError, match="report_power"):
        figures.total_power_mw("finish report_wns\nwns max 0.00\n")


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_route_metrics_missing_or_garbled_fail(metrics):
    with pytest.raises(ReportError):
        figures.route_violations(metrics)


@pytest.mark.parametrize("report", [slack_path, final_path, route_path])
def test_missing_report_fails_the_script(tmp_path, report):
    work = work_copy(tmp_path)
    report(work).unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "=" not in result.stdout


def test_garbled_route_metrics_fail_the_script(tmp_path):
    work = work_copy(tmp_path)
    route_path(work).write_text('{"detailedroute__route__drc_errors": 0,')
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert result.returncode != 0


def test_empty_slack_report_fails_the_script(tmp_path):
    work = work_copy(tmp_path)
    slack_path(work).write_text("")
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "slow" in result.stderr
