import json
import re
from importlib.machinery import SourceFileLoader
from importlib.util import module_from_spec, spec_from_loader
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow"


def load_run():
    loader = SourceFileLoader("flow_run", str(FLOW / "run"))
    module = module_from_spec(spec_from_loader("flow_run", loader))
    loader.exec_module(module)
    return module


run = load_run()

GOOD_LOG = """\
[INFO ORD-0030] Using 1 thread(s).
Startpoint: inject (rising edge-triggered flip-flop clocked by clk)
SLACK setup 3.1249022867996246e-5
SLACK hold 1.6066009633775025e-10
"""


def write_log(folder, text):
    log = folder / "timing_fast.log"
    log.write_text(text)
    return log


def write_route(folder, count, listed):
    logs = folder / "logs/sky130hd/fbctl/base"
    reports = folder / "reports/sky130hd/fbctl/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    entry = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)


# TIMING LOG
def test_slacks_in_ns(tmp_path):
    slacks = run.read_slacks(write_log(tmp_path, GOOD_LOG))
    assert slacks["setup"] == pytest.approx(31249.0229, abs=1e-3)
    assert slacks["hold"] == pytest.approx(0.16066, abs=1e-5)


@pytest.mark.parametrize("broken", [
    GOOD_LOG.replace("SLACK hold 1.6066009633775025e-10\n", ""),
    GOOD_LOG.replace("1.6066009633775025e-10", "nan"),
    GOOD_LOG.replace("1.6066009633775025e-10", ""),
    GOOD_LOG.replace("1.6066009633775025e-10", "1e+30"),
    GOOD_LOG + "SLACK hold 2e-10\n",
    GOOD_LOG + "Warning: There is 1 unconstrained endpoint.\n",
    GOOD_LOG + "[WARNING STA-0366] port 'enable' not found.\n",
    GOOD_LOG + "[ERROR STA-0340] cannot open 'x.spef'.\n",
])
def test_unreadable_timing_fails(tmp_path, broken):
    with pytest.raises(run.FlowError):
        run.read_slacks(write_log(tmp_path, broken))


# ROUTE VIOLATIONS
def test_route_counts_agree(tmp_path):
    write_route(tmp_path, 0, 0)
    assert run.route_violations(tmp_path) == 0


def test_route_count_against_report(tmp_path):
    write_route(tmp_path, 2, 2)
    assert run.route_violations(tmp_path) == 2


def test_route_counts_disagree(tmp_path):
    write_route(tmp_path, 0, 3)
    with pytest.raises(run.FlowError, match="lists 3 violations"):
        run.route_violations(tmp_path)


def test_route_report_missing(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "reports/sky130hd/fbctl/base/5_route_drc.rpt").unlink()
    with pytest.raises(run.FlowError, match="missing"):
        run.route_violations(tmp_path)


def test_route_metric_missing(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "logs/sky130hd/fbctl/base/5_2_route.json").write_text("{}")
    with pytest.raises(run.FlowError, match="no count"):
        run.route_violations(tmp_path)


# FIGURES PRINTED
def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def stub_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "corner_libraries", lambda work, environment: {"slow": [], "fast": []})
    monkeypatch.setattr(run, "run_flow", lambda work, environment: None)
    monkeypatch.setattr(run, "route_violations", lambda work: 0)


def test_failed_flow_prints_nothing(monkeypatch, tmp_path, capsys):
    stub_flow(monkeypatch, tmp_path)

    def fail(work, environment):
        raise run.FlowError("detailed_route exited with 1")

    monkeypatch.setattr(run, "run_flow", fail)
    assert run.main() == 1
    assert figures(capsys.readouterr().out) == {}


def test_failed_corner_prints_no_slack(monkeypatch, tmp_path, capsys):
    stub_flow(monkeypatch, tmp_path)

    def slacks(work, corner, libraries, environment):
        if corner == "fast":
            raise run.FlowError("no readable hold slack")
        return {"setup": 31247.5, "hold": 0.8}

    monkeypatch.setattr(run, "corner_slacks", slacks)
    assert run.main() == 1
    assert figures(capsys.readouterr().out) == {
        "route_violations": "0",
        "setup_slack_slow_ns": "31247.5000",
        "hold_slack_slow_ns": "0.8000",
    }


# CONSTRAINTS
def test_constraints_name_ports_only():
    sdc = (FLOW / "constraint.sdc").read_text()
    assert not re.search(r"get_(pins|cells|nets)|all_registers", sdc)
