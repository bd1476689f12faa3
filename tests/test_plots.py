import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
INPUTS = np.linspace(0.1, 0.5, 9)
EXTRACTED_CELLS = ("* The cells of bench tuning\n* talvik_input, extracted by the project\n"
                   "* talvik_core, extracted by the project\n")
SCHEMATIC_CELLS = "* The cells of bench tuning\n* talvik_input\n* talvik_core\n"
CORE_ONLY_CELLS = "* The cells of bench tuning\n* talvik_input\n* talvik_core, extracted by the project\n"


def plots(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def tuning_log(curvature):
    u = (INPUTS - 0.3) / 0.2
    frequencies = 80.0 + 20.0 * u + curvature * (u ** 2 - 0.5)
    lines = ["vin %.2f V: %.3f MHz" % (vin, value) for vin, value in zip(INPUTS, frequencies)]
    return "\n".join(lines + ["trim_code = 17", "deviation_mhz = 20.0000", "nonlinearity_pct = 0.5000", ""])


def shaped_counts(samples=8192, rate=2.048e6):
    # First-order VCO quantizer: the count is the whole cycles in each sample of a 1 kHz tone
    time = np.arange(samples + 1) / rate
    cycles = np.cumsum(39.06 + 5.4 * np.sin(2 * np.pi * 1e3 * time))
    return np.diff(np.floor(cycles).astype(int)) % 64


def synthetic_run(folder, sndr):
    spec = folder / "spec"
    for number, corner in enumerate(CORNERS):
        run = spec / "tuning" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(tuning_log(0.1 * (number - 1)))
        (run / "cells.spice").write_text(EXTRACTED_CELLS)
    rows = ["sndr,%s,%g,dB,schematic" % item for item in sndr.items()]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    worst = min(sndr, key=sndr.get)
    record = spec / "model" / worst / "model_counts.txt"
    record.parent.mkdir(parents=True)
    record.write_text("# model counts, %s\n" % worst + "\n".join(map(str, shaped_counts())) + "\n")
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big"), len(data)


def test_missing_run_folder_fails(tmp_path):
    result = plots(tmp_path / "absent", "--output", tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("garbled", ["vin 0.10 V: fast MHz\n", "", "vin 0.10 V: 60.000 MHz\ntrim_code = 3\n"])
def test_garbled_tuning_log_fails(tmp_path, garbled):
    folder = synthetic_run(tmp_path / "run", {"tt": 50.0, "ss_cold": 45.0, "ff_hot": 49.0})
    log = folder / "spec" / "tuning" / "ss_cold" / "command.log"
    log.write_text(garbled)
    result = plots(folder, "--output", tmp_path)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert not (tmp_path / "talvik_tuning.png").exists()


def test_tuning_log_without_nonlinearity_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run", {"tt": 50.0, "ss_cold": 45.0, "ff_hot": 49.0})
    log = folder / "spec" / "tuning" / "tt" / "command.log"
    log.write_text(log.read_text().replace("nonlinearity_pct = 0.5000\n", ""))
    result = plots(folder, "--output", tmp_path)
    assert result.returncode != 0
    assert "nonlinearity_pct" in result.stderr


# The record exists only at the lowest SNDR, so a wrong pick of corner fails
@pytest.mark.parametrize("sndr", [{"tt": 50.0, "ss_cold": 44.5, "ff_hot": 47.0},
                                  {"tt": 44.5, "ss_cold": 50.0, "ff_hot": 47.0},
                                  {"tt": 47.0, "ss_cold": 50.0, "ff_hot": 44.5}])
def test_synthetic_run_gives_both_plots(tmp_path, sndr):
    folder = synthetic_run(tmp_path / "run", sndr)
    result = plots(folder, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("talvik_tuning.png", "talvik_spectrum.png"):
        width, height, size = png_size(tmp_path / name)
        assert 500 <= width <= 700 and 350 <= height <= 500
        assert size < 100_000


def test_missing_model_record_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run", {"tt": 50.0, "ss_cold": 45.0, "ff_hot": 49.0})
    (folder / "spec" / "model" / "ss_cold" / "model_counts.txt").unlink()
    result = plots(folder, "--output", tmp_path)
    assert result.returncode != 0
    assert "no model record" in result.stderr
    assert not (tmp_path / "talvik_spectrum.png").exists()


def test_garbled_model_record_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run", {"tt": 50.0, "ss_cold": 45.0, "ff_hot": 49.0})
    (folder / "spec" / "model" / "ss_cold" / "model_counts.txt").write_text("# model counts\n39\nfast\n40\n")
    result = plots(folder, "--output", tmp_path)
    assert result.returncode != 0
    assert "unreadable" in result.stderr
    assert not (tmp_path / "talvik_spectrum.png").exists()


def test_table_fails_without_report(tmp_path):
    folder = synthetic_run(tmp_path / "run", {"tt": 50.0, "ss_cold": 45.0, "ff_hot": 49.0})
    result = plots(folder, "--table")
    assert result.returncode != 0
    assert "report.json" in result.stderr


def test_details_fail_without_trim_logs(tmp_path):
    folder = synthetic_run(tmp_path / "run", {"tt": 50.0, "ss_cold": 45.0, "ff_hot": 49.0})
    result = plots(folder, "--details")
    assert result.returncode != 0
    assert "trim" in result.stderr


def plots_module():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_runs(folder, *texts):
    for number, text in enumerate(texts):
        run = folder / "spec" / "tuning" / CORNERS[number]
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(text)
    return folder


def test_view_is_extracted_only_when_both_cells_are(tmp_path):
    module = plots_module()
    assert module.cells_view(bench_runs(tmp_path / "a", EXTRACTED_CELLS, EXTRACTED_CELLS), "tuning") == "extracted"
    assert module.cells_view(bench_runs(tmp_path / "b", SCHEMATIC_CELLS, SCHEMATIC_CELLS), "tuning") == "schematic"


# The extracted core beside the schematic input block, and one corner apart from the others, in both orders
@pytest.mark.parametrize("texts", [(CORE_ONLY_CELLS,), (EXTRACTED_CELLS, SCHEMATIC_CELLS),
                                   (SCHEMATIC_CELLS, EXTRACTED_CELLS)])
def test_mixed_views_fail(tmp_path, texts):
    module = plots_module()
    with pytest.raises(module.PlotError, match="mix"):
        module.cells_view(bench_runs(tmp_path, *texts), "tuning")


def test_view_of_a_bench_that_holds_one_drawn_cell(tmp_path):
    module = plots_module()
    core_alone = "* The cells of bench core\n* talvik_core, extracted by Magic\n.subckt talvik_core vdda vssa\n"
    assert module.cells_view(bench_runs(tmp_path / "a", core_alone, core_alone), "tuning") == "extracted"
    input_alone = "* The cells of bench input\n.subckt talvik_input vdda vssa\nxbias vdda vssa talvik_bias\n"
    assert module.cells_view(bench_runs(tmp_path / "b", input_alone), "tuning") == "schematic"
    with pytest.raises(module.PlotError, match="holds neither"):
        module.cells_view(bench_runs(tmp_path / "c", core_alone, "* The cells of bench tuning\n"), "tuning")


def test_view_without_cells_fails(tmp_path):
    module = plots_module()
    with pytest.raises(module.PlotError, match="no cells file"):
        module.cells_view(tmp_path, "tuning")
