import os
import subprocess
import sys
from pathlib import Path

import pytest

from talvik.ngspice import ROOT, SimulationError, read_table, run

RC_DECK = """* rc charging
vstep in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out)
.endc
.end
"""


def test_known_rc_charges_to_63_percent_in_one_tau(tmp_path):
    run(RC_DECK, tmp_path, "rc")
    table = read_table(tmp_path / "rc.txt")
    import numpy as np
    assert np.interp(1.001e-6, table["time"], table["v(out)"]) == pytest.approx(0.632, abs=0.01)


def test_deck_error_fails_with_the_log(tmp_path):
    with pytest.raises(SimulationError, match="rc failed"):
        run(RC_DECK.replace("c1 out 0 1n", "c1 out 0 nomodel_here"), tmp_path, "rc")


def test_empty_data_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError, match="no data"):
        read_table(tmp_path / "empty.txt")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data"):
        read_table(tmp_path / "absent.txt")


def test_truncated_data_file_fails(tmp_path):
    (tmp_path / "cut.txt").write_text("time v(out)\n0 0\n1e-9 0.1\n2e-9\n")
    with pytest.raises(SimulationError, match="garbled"):
        read_table(tmp_path / "cut.txt")


def test_header_without_values_fails(tmp_path):
    (tmp_path / "header.txt").write_text("time v(out)\n")
    with pytest.raises(SimulationError, match="garbled"):
        read_table(tmp_path / "header.txt")


@pytest.mark.parametrize("bench", ["trim", "tuning", "drift", "channel"])
def test_bench_outside_signoff_exits_nonzero(bench, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / (bench + ".py"))], cwd=tmp_path,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr
