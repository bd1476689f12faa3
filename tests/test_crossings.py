import pytest

from talvik import crossings


def write_values(folder, text):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text(text)


def test_figures_keep_every_value_in_order(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\n"
                           "deviation,ff_passives_high,14.825,MHz,schematic\n"
                           "deviation,ss_passives_low,26.6072,MHz,schematic\n")
    assert crossings.figures(tmp_path) == [["deviation", "ff_passives_high", "14.825", "MHz"],
                                           ["deviation", "ss_passives_low", "26.6072", "MHz"]]


@pytest.mark.parametrize("text", ["", "where,row,value,unit\n", "row,where,value,unit\ndeviation,tt\n",
                                  "row,where,value,unit\ndeviation,tt,fast,MHz\n", "row,where,value,unit\n"])
def test_figures_fail_on_garbled_or_empty_values(tmp_path, text):
    write_values(tmp_path, text)
    with pytest.raises((RuntimeError, ValueError)):
        crossings.figures(tmp_path)


def test_figures_fail_without_values(tmp_path):
    with pytest.raises(RuntimeError, match="no"):
        crossings.figures(tmp_path)


def test_trims_read_each_crossing_and_fail_on_a_missing_one(tmp_path):
    for number, crossing in enumerate(crossings.CROSSINGS):
        folder = tmp_path / "spec" / "tuning" / crossing["name"]
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("vin 0.30 V: %.3f MHz\ntrim_code = %d\n" % (80.5 - number, 10 + number))
    found = crossings.trims(tmp_path)
    assert found[crossings.CROSSINGS[0]["name"]] == (10, 80.5)
    assert found[crossings.CROSSINGS[3]["name"]] == (13, 77.5)
    (tmp_path / "spec" / "tuning" / crossings.CROSSINGS[2]["name"] / "command.log").write_text("trim_code = 4\n")
    with pytest.raises(RuntimeError, match="0.3 V frequency"):
        crossings.trims(tmp_path)


def write_cells(folder, texts):
    for crossing, text in zip(crossings.CROSSINGS, texts):
        run = folder / "spec" / "tuning" / crossing["name"]
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(text)


EXTRACTED = "* talvik_input, extracted by the project\n* talvik_core, extracted by the project\n"
SCHEMATIC = "* talvik_input\n* talvik_core\n"
CORE_ONLY = "* talvik_input\n* talvik_core, extracted by the project\n"


def test_view_names_both_cells_extracted_or_neither(tmp_path):
    write_cells(tmp_path / "a", [EXTRACTED] * 4)
    assert "input block" in crossings.view(tmp_path / "a") and "extractions" in crossings.view(tmp_path / "a")
    write_cells(tmp_path / "b", [SCHEMATIC] * 4)
    assert "schematics" in crossings.view(tmp_path / "b")


# One crossing apart from the others, in both orders, and the core alone extracted
@pytest.mark.parametrize("texts", [[EXTRACTED, EXTRACTED, EXTRACTED, SCHEMATIC],
                                   [SCHEMATIC, EXTRACTED, EXTRACTED, EXTRACTED], [CORE_ONLY] * 4])
def test_view_fails_on_mixed_cells(tmp_path, texts):
    write_cells(tmp_path, texts)
    with pytest.raises(RuntimeError, match="mix"):
        crossings.view(tmp_path)


def test_view_fails_without_cells(tmp_path):
    write_cells(tmp_path, [EXTRACTED] * 3)
    with pytest.raises(RuntimeError, match="no "):
        crossings.view(tmp_path)
