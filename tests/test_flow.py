# Sequencer flow report tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_seq  # noqa: E402
from flow_seq import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0199]   Number of violations = {count}.
"""

TIMING_LOG = """[INFO ORD-0030] Using 1 thread(s).
[INFO ANT-0002] Found {count} net violations.
[INFO ANT-0001] Found {count} pin violations.
"""

SECOND_BOX = "violation type: Metal Spacing\n\tsrcs: net:_12_ net:ready\n\tbbox = (1.0, 2.0) - (1.5, 2.1) on Layer met2\n"


NETLIST = "module tildo_seq (clk, en);\n input clk;\n input en;\nendmodule\n"


def write_run(work, slow, fast, drc, routed, antennas):
    """Lay out the reports of one flow run as the script leaves them."""
    stage = Path(flow_seq.PLATFORM) / flow_seq.DESIGN / "base"
    for folder in ("timing", Path("logs") / stage, Path("reports") / stage):
        (work / folder).mkdir(parents=True, exist_ok=True)
    (work / "timing" / "slow.rpt").write_text(slow)
    (work / "timing" / "fast.rpt").write_text(fast)
    (work / "timing" / "slow.log").write_text(TIMING_LOG.format(count=antennas))
    (work / "reports" / stage / "5_route_drc.rpt").write_text(drc)
    (work / "logs" / stage / "5_2_route.log").write_text(ROUTE_LOG.format(count=routed))
    (work / "results" / stage).mkdir(parents=True, exist_ok=True)
    (work / "results" / stage / "6_final.v").write_text(NETLIST)


def run_script(args, monkeypatch, capsys, simulated=NETLIST):
    monkeypatch.chdir(Path(__file__).resolve().parent)
    work = Path(args[args.index("--work") + 1])
    simulated_path = work.parent / f"{work.name}_simulated_6_final.v"
    if simulated is not None:
        simulated_path.write_text(simulated)
    monkeypatch.setattr(flow_seq, "SIMULATED", simulated_path)
    status = flow_seq.main(args)
    output = capsys.readouterr()
    return status, output.out


def figure_lines(text):
    return [line for line in text.splitlines() if "=" in line]


# Slack reports
def test_slack_report_gives_setup_and_hold():
    slacks = flow_seq.worst_slacks((CASES / "flow_slack.rpt").read_text())
    assert slacks == {"setup": 57.7351, "hold": 0.1721}


def test_negative_hold_listed_first():
    slacks = flow_seq.worst_slacks("worst slack min -0.0450\nworst slack max 3.2000\n")
    assert slacks == {"setup": 3.2, "hold": -0.045}


def test_worst_is_hold_when_hold_is_lower():
    assert flow_seq.worst_slack("worst slack max 2.5000\nworst slack min 0.3000\n") == 0.3


def test_worst_is_setup_when_setup_is_lower():
    assert flow_seq.worst_slack("worst slack max -1.2500\nworst slack min 0.3000\n") == -1.25


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 2.5000\n",
    "worst slack min 0.3000\n",
    "worst slack max 2.5000\nworst slack max 2.6000\nworst slack min 0.3000\n",
    "worst slack max 2.5000\nworst slack min 0.3O00\n",
    "worst slack max 2.5000\nworst slack min 0.3000\nError: no timing paths\n",
    "worst slack max INF\nworst slack min INF\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow_seq.worst_slacks(text)


# DRC and antenna counts
def test_router_report_with_one_short():
    assert flow_seq.drc_violations((CASES / "flow_drc_short.rpt").read_text()) == 1


def test_router_report_counts_every_violation():
    text = (CASES / "flow_drc_short.rpt").read_text() + SECOND_BOX
    assert flow_seq.drc_violations(text) == 2


def test_empty_router_report_is_clean():
    assert flow_seq.drc_violations("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:_07_\n",
    "violation type: Short\n\tbbox = (1.0, 2.0) - (1.5, 2.1) on Layer met2\n\tsrcs: net:_07_\n",
    "Error: Fail to open DRC report file\n",
])
def test_garbled_router_report_fails(text):
    with pytest.raises(FlowError):
        flow_seq.drc_violations(text)


def test_router_log_gives_the_last_count():
    assert flow_seq.router_violations(ROUTE_LOG.format(count=0)) == 0


def test_router_log_without_count_fails():
    with pytest.raises(FlowError):
        flow_seq.router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_count_is_read():
    assert flow_seq.antenna_violations(TIMING_LOG.format(count=3)) == 3


@pytest.mark.parametrize("text", ["[INFO ORD-0030] Using 1 thread(s).\n", TIMING_LOG.format(count=0) * 2])
def test_antenna_count_missing_or_repeated_fails(text):
    with pytest.raises(FlowError):
        flow_seq.antenna_violations(text)


# Whole script on saved reports
def test_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    slow = (CASES / "flow_slack.rpt").read_text()
    fast = "worst slack max 60.9580\nworst slack min -0.0310\n"
    write_run(tmp_path, slow, fast, (CASES / "flow_drc_short.rpt").read_text(), 1, 2)
    status, out = run_script(["--reports-only", "--work", str(tmp_path)], monkeypatch, capsys)
    assert status == 0
    assert figure_lines(out) == ["slack_slow_ns = 0.1721", "slack_fast_ns = -0.0310", "violations = 3"]


@pytest.mark.parametrize("fault", ["missing_fast", "garbled_slow", "garbled_drc", "drc_against_log"])
def test_script_fails_without_figures(fault, tmp_path, monkeypatch, capsys):
    slack = (CASES / "flow_slack.rpt").read_text()
    write_run(tmp_path, slack, slack, "", 0, 0)
    timing = tmp_path / "timing"
    reports = tmp_path / "reports" / flow_seq.PLATFORM / flow_seq.DESIGN / "base"
    if fault == "missing_fast":
        (timing / "fast.rpt").unlink()
    elif fault == "garbled_slow":
        (timing / "slow.rpt").write_text("worst slack max 57.7351\n")
    elif fault == "garbled_drc":
        (reports / "5_route_drc.rpt").write_text("violation type: Short\n")
    else:
        (reports / "5_route_drc.rpt").write_text(SECOND_BOX)
    status, out = run_script(["--reports-only", "--work", str(tmp_path)], monkeypatch, capsys)
    assert status != 0
    assert figure_lines(out) == []


@pytest.mark.parametrize("simulated", [NETLIST.replace("en", "enable"), None])
def test_script_fails_when_the_simulated_netlist_differs_or_is_missing(simulated, tmp_path, monkeypatch, capsys):
    slack = (CASES / "flow_slack.rpt").read_text()
    write_run(tmp_path / "run", slack, slack, "", 0, 0)
    status, out = run_script(["--reports-only", "--work", str(tmp_path / "run")], monkeypatch, capsys, simulated)
    assert status != 0
    assert figure_lines(out) == []


def test_missing_tools_fail_before_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run_script(["--work", str(tmp_path / "flow")], monkeypatch, capsys)
    assert status != 0
    assert figure_lines(out) == []
    assert not (tmp_path / "flow").exists()
