import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def run_folder(tmp_path, slow=None, fast=None, drc=None):
    for name, text in (("timing_slow.rpt", slow), ("timing_fast.rpt", fast), ("route_drc.rpt", drc)):
        if text is None:
            shutil.copy(CASES / name, tmp_path / name)
        else:
            (tmp_path / name).write_text(text)
    return tmp_path


def figures_of(output):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in output.splitlines() if " = " in line}


def slack_report(corner, setup, hold):
    return f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"


def test_known_reports(tmp_path, capsys):
    assert flow.main(["--reports-only", "--run-dir", str(run_folder(tmp_path))]) == 0
    assert figures_of(capsys.readouterr().out) == {
        "setup_slack_ns": "20.136", "hold_slack_ns": "0.164", "route_violations": "2"}


def test_worst_corner_in_either_order(tmp_path, capsys):
    run_folder(tmp_path, slow=slack_report("slow", "3.0000", "0.9000"), fast=slack_report("fast", "7.0000", "0.2000"))
    assert flow.main(["--reports-only", "--run-dir", str(tmp_path)]) == 0
    first = figures_of(capsys.readouterr().out)
    run_folder(tmp_path, slow=slack_report("slow", "7.0000", "0.2000"), fast=slack_report("fast", "3.0000", "0.9000"))
    assert flow.main(["--reports-only", "--run-dir", str(tmp_path)]) == 0
    second = figures_of(capsys.readouterr().out)
    for figures in (first, second):
        assert figures["setup_slack_ns"] == "3.000"
        assert figures["hold_slack_ns"] == "0.200"


def test_negative_slack_keeps_its_sign(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text(slack_report("fast", "-0.0420", "-0.1250"))
    assert flow.worst_slacks(path) == (-0.042, -0.125)


def test_clean_routing_check_counts_zero(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text("")
    assert flow.route_violations(path) == 0


@pytest.mark.parametrize("text", [
    "worst slack max 20.1359\nworst slack min 0.4025\n",
    "corner slow\nworst slack max 20.1359\n",
    "corner slow\nworst slack max INF\nworst slack min 0.4025\n",
    "corner slow\nworst slack max 2O.1\nworst slack min 0.4025\n",
    "corner slow\nworst slack max 20.1359\nworst slack min 0.4025\nworst slack min 0.3000\n",
    "corner slow\nWarning: There is 1 input port missing set_input_delay.\nworst slack max 20.1359\nworst slack min 0.4025\n",
])
def test_garbled_timing_report_fails(tmp_path, capsys, text):
    run_folder(tmp_path, slow=text)
    assert flow.main(["--reports-only", "--run-dir", str(tmp_path)]) == 1
    assert figures_of(capsys.readouterr().out) == {}


def test_garbled_routing_report_fails(tmp_path, capsys):
    run_folder(tmp_path, drc="violation type: Short\n\tsrcs: net:clk\n\tsomething else\n")
    assert flow.main(["--reports-only", "--run-dir", str(tmp_path)]) == 1
    assert figures_of(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt", "route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    assert flow.main(["--reports-only", "--run-dir", str(tmp_path)]) == 1
    assert figures_of(capsys.readouterr().out) == {}
