"""The model bench's own plumbing, on extracted netlists, with every simulation replaced by a stand-in.

The stand-ins give a straight tuning line and fixed noise; the bench's fit, noise estimate and
printed figures are its own code.
"""
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from talvik import budget, model, spectrum
from talvik.ngspice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"

# Both drawn cells as the project's extraction gives them, cut to what the bench reads
CELLS = """* talvik_input, extracted by the project
.subckt talvik_input vdda vssa vin fb src ibias iout vbp vbpc
X10 src net_40 vssa sky130_fd_pr__res_high_po w=1 l=50
X48 vssa net_40 vssa sky130_fd_pr__res_high_po w=1 l=50
X83 xv2i_drain xv2i_gate src vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
.ends
* talvik_core, extracted by the project
.subckt talvik_core vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 iin out
X3 vssa iin xring_vpb vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42
.ends
"""
SENSE = ["r.xchannel.xinput.x10.rbody", "r.xchannel.xinput.x48.rbody"]
DEVICE = "m.xchannel.xcore.xring.xmnd.msky130_fd_pr__nfet_01v8_lvt"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def run_bench(tmp_path, monkeypatch, capsys, cells_text, nmos):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text)
    bench = load_bench()
    corner = SimpleNamespace(name="tt", netlist=str(cells))
    monkeypatch.setattr(bench.Corner, "from_environment", classmethod(lambda cls: corner))
    monkeypatch.setattr(bench, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(bench, "trim", lambda corner, folder: (14, {14: 80e6}))
    # 100 MHz/V about 80 MHz at 0.3 V
    monkeypatch.setattr(bench, "tuning_point", lambda corner, folder, vin, code, f0: 80e6 + 100e6 * (vin - 0.3))
    pmos = {"": 4.0, DEVICE: 2.0}
    runs = [nmos, pmos, (1.0, 2.0), (1.0, 2.0)]
    monkeypatch.setattr(budget, "noise_jobs", lambda corner, folder, code, view: [lambda run=run: run for run in runs])
    monkeypatch.setattr(model, "build", lambda folder, fit: folder / "model.vvp")
    monkeypatch.setattr(model, "run_record", lambda vvp, folder, name, length, **options: [39, 40, 41])
    monkeypatch.setattr(spectrum, "sndr_db", lambda record: 50.0)
    monkeypatch.setattr(spectrum, "snr_of_difference_db", lambda first, second: 70.0)
    bench.main()
    return capsys.readouterr().out


def test_model_bench_runs_on_both_extractions(tmp_path, monkeypatch, capsys):
    nmos = {"": 5.0, DEVICE: 3.0, SENSE[0]: 1.0, SENSE[1]: 1.0}
    out = run_bench(tmp_path, monkeypatch, capsys, CELLS, nmos)
    assert "trim_code = 14" in out
    assert "vin 0.50 V: 100.000 MHz" in out and "vin 0.10 V: 60.000 MHz" in out
    assert "(extracted input block, extracted core)" in out
    assert "sndr_db = 50.000" in out and "jitter_snr_db = 70.000" in out
    assert (tmp_path / "model_counts.txt").read_text().splitlines()[1:] == ["39", "40", "41"]


def test_model_bench_fails_when_the_sense_resistor_shows_no_noise(tmp_path, monkeypatch, capsys):
    nmos = {"": 5.0, DEVICE: 3.0, SENSE[0]: 1.0}
    with pytest.raises(SimulationError, match="x48"):
        run_bench(tmp_path, monkeypatch, capsys, CELLS, nmos)


def test_model_bench_fails_without_the_input_block(tmp_path, monkeypatch, capsys):
    nmos = {"": 5.0, DEVICE: 3.0, SENSE[0]: 1.0, SENSE[1]: 1.0}
    with pytest.raises(SimulationError, match="talvik_input"):
        run_bench(tmp_path, monkeypatch, capsys, CELLS.replace("talvik_input", "talvik_other"), nmos)
