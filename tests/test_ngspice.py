import os
import subprocess
import sys
from pathlib import Path

import pytest

from talvik import ngspice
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


# SIMULATION SLOTS

def test_without_slots_nothing_is_held(monkeypatch, tmp_path):
    monkeypatch.delenv("TALVIK_SLOTS", raising=False)
    monkeypatch.setenv("TALVIK_SLOT_DIR", str(tmp_path))
    with ngspice.simulation_slot():
        assert list(tmp_path.iterdir()) == []


def test_a_held_slot_waits_until_it_is_free(monkeypatch, tmp_path):
    import fcntl
    import threading

    monkeypatch.setenv("TALVIK_SLOTS", "1")
    monkeypatch.setenv("TALVIK_SLOT_DIR", str(tmp_path))
    held = open(tmp_path / "slot0", "a")
    fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
    entered = threading.Event()

    def waiter():
        with ngspice.simulation_slot():
            entered.set()

    thread = threading.Thread(target=waiter)
    thread.start()
    assert not entered.wait(0.6)
    held.close()
    assert entered.wait(5)
    thread.join()


def test_two_slots_let_two_simulations_run_together(monkeypatch, tmp_path):
    monkeypatch.setenv("TALVIK_SLOTS", "2")
    monkeypatch.setenv("TALVIK_SLOT_DIR", str(tmp_path))
    with ngspice.simulation_slot():
        with ngspice.simulation_slot():
            assert sorted(path.name for path in tmp_path.iterdir()) == ["slot0", "slot1"]


def test_a_garbled_slot_count_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("TALVIK_SLOT_DIR", str(tmp_path))
    for count in ("0", "eight", "-2"):
        monkeypatch.setenv("TALVIK_SLOTS", count)
        with pytest.raises(SimulationError, match="TALVIK_SLOTS"):
            with ngspice.simulation_slot():
                pass
