import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_parallel", Path(__file__).parents[1] / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

FINGERS = [
    "X2 vssa iin ns2 vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.42",
    "X83 ns2 iin vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.42",
    "X7 iin iin vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.42",
    "X139 vssa iin ns2 vssa sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.42",
    "X9 vssa iin ns2 vssa sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.84 l=0.42",
    "C1 ns2 vssa 1.5f",
]


def test_fingers_on_the_same_nets_become_one_instance_with_their_junctions_kept():
    merged = merge_parallel.merge(FINGERS)
    assert len(merged) == 4
    first = merged[0].split()
    assert first[:6] == ["X2", "vssa", "iin", "ns2", "vssa", "sky130_fd_pr__nfet_01v8_lvt"]
    values = dict(item.split("=") for item in first[6:])
    assert values["m"] == values["mult"] == "3"
    assert float(values["ad"]) * 3 == pytest.approx(0.1218 + 0.1218 + 0.0609)
    assert float(values["as"]) * 3 == pytest.approx(0.0609 + 0.0609 + 0.0609)
    assert merged[1].startswith("X7 ") and merged[1].endswith("m=1 mult=1")
    assert " w=0.84 " in merged[2] and merged[2].endswith("m=1 mult=1")
    assert merged[3] == "C1 ns2 vssa 1.5f"


def test_a_multiplier_already_present_or_a_missing_size_fails():
    with pytest.raises(ValueError, match="multiplier"):
        merge_parallel.merge([FINGERS[0] + " m=2"])
    with pytest.raises(ValueError, match="no w or l"):
        merge_parallel.merge(["X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1"])
    with pytest.raises(ValueError, match="unreadable"):
        merge_parallel.merge(["X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l"])


def test_a_netlist_without_title_or_transistors_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(".subckt core a b\n.ends\n")
    with pytest.raises(ValueError, match="title"):
        merge_parallel.main(source, tmp_path / "out.spice")
    source.write_text("* core\n.subckt core a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(ValueError, match="no transistor"):
        merge_parallel.main(source, tmp_path / "out.spice")
