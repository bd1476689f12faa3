import pytest

from talvik import core
from talvik.core import MIRROR_RATIO, ZERO_INPUT, ring_start_nodes, v2i_resistor
from talvik.ngspice import SimulationError

V2I = """.subckt talvik_v2i vdda vssa vin fb src iout vbp vbpc
XR1 zero stage1 vssa sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
XR2 vssa src vssa sky130_fd_pr__res_high_po W=1 L=152.8 mult=1 m=1
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_resistor_is_the_one_from_src_to_vssa(tmp_path):
    model, width, length = v2i_resistor(write(tmp_path, "v2i.spice", V2I))
    assert model == "sky130_fd_pr__res_high_po"
    assert (width, length) == (1.0, 152.8)


def test_resistor_missing_fails(tmp_path):
    text = V2I.replace("XR2 vssa src", "XR2 vssa other")
    with pytest.raises(SimulationError):
        v2i_resistor(write(tmp_path, "v2i.spice", text))


def test_resistor_without_size_fails(tmp_path):
    text = V2I.replace(" L=152.8", "")
    with pytest.raises(SimulationError):
        v2i_resistor(write(tmp_path, "v2i.spice", text))


def test_resistor_netlist_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        v2i_resistor(tmp_path / "none.spice")


def test_start_nodes_follow_the_netlist(tmp_path):
    flat = write(tmp_path, "flat.spice", "X1 xring_n1 ring_out vssa vssa nfet\n")
    nested = write(tmp_path, "nested.spice", "xring vdda vssa iin ring_out talvik_ring\n")
    assert ring_start_nodes(flat) == ("xcore.ring_out", "xcore.xring_n1")
    assert ring_start_nodes(nested) == ("xcore.ring_out", "xcore.xring.n1")


def test_bench_current_and_code():
    text = core.testbench(1.8, 0b10110, ("sky130_fd_pr__res_high_po", 1, 152.8),
                     ("xcore.ring_out", "xcore.xring_n1"))
    assert "vsense sense 0 dc %g" % ZERO_INPUT in text
    assert "fbench 0 iin vmeter %g" % MIRROR_RATIO in text
    assert "rbench iin 0 10meg" in text
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("vtrim")]
    assert levels == ["0", "1.8", "1.8", "0", "1.8"]
    assert text.count("sky130_fd_sc_hd__dfxtp_1") == 7
    assert ".ic v(xcore.ring_out)=0 v(xcore.xring_n1)=1.8" in text
