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
