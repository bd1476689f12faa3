import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DERATED = """current_design talvik_counter
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_figure_is_read():
    assert flow.figure("x\nsetup_slack = 4.5087\n", "setup_slack", "log") == 4.5087


@pytest.mark.parametrize("text", ["", "setup_slack = 1\nsetup_slack = 2\n", "setup_slack = nan\n",
                                  "setup_slack = 4.5ns\n", "setup_slack =\n"])
def test_missing_repeated_or_unreadable_figure_fails(text):
    with pytest.raises(flow.FlowError):
        flow.figure(text, "setup_slack", "log")


def test_integer_figure_rejects_a_fraction():
    with pytest.raises(flow.FlowError):
        flow.figure("drc_markers = 0.5\n", "drc_markers", "log", int)


def test_untimed_design_fails():
    # OpenSTA gives 1e30 as the worst slack when no path is constrained
    with pytest.raises(flow.FlowError):
        flow.slack("hold_slack = 1e+30\n", "hold_slack", "log")


def test_derates_as_read_pass(tmp_path):
    path = tmp_path / "read.sdc"
    path.write_text(DERATED)
    flow.check_derates(path)


@pytest.mark.parametrize("text", ["", DERATED.replace("1.0500", "1.0000"),
                                  DERATED.replace("set_timing_derate -early 0.9500\n", "")])
def test_missing_or_wrong_derate_fails(tmp_path, text):
    path = tmp_path / "read.sdc"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.check_derates(path)
