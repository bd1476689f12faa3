import pytest

from talvik import core
from talvik.core import MIRROR_RATIO, ZERO_INPUT, ring_start_nodes, v2i_resistor
from talvik.ngspice import SimulationError

V2I = """.subckt talvik_v2i vdda vssa vin fb src iout vbp vbpc
XR1A r1_mid stage1 vssa sky130_fd_pr__res_high_po W=1 L=14.405 mult=1 m=1
XR1B zero r1_mid vssa sky130_fd_pr__res_high_po W=1 L=14.405 mult=1 m=1
XR2A r2_1 src vssa sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2B vssa r2_2 vssa sky130_fd_pr__res_high_po W=1 L=18.5 mult=1 m=1
XR2C r2_2 r2_1 vssa sky130_fd_pr__res_high_po W=1 L=17 mult=1 m=1
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_resistor_is_the_chain_from_src_to_vssa_in_order(tmp_path):
    model, width, lengths = v2i_resistor(write(tmp_path, "v2i.spice", V2I))
    assert model == "sky130_fd_pr__res_high_po"
    assert (width, lengths) == (1.0, (18.06, 17.0, 18.5))


def test_a_single_resistor_is_a_chain_of_one(tmp_path):
    text = ".subckt v2i src vssa\nXR2 vssa src vssa sky130_fd_pr__res_high_po W=1 L=152.8 mult=1 m=1\n.ends\n"
    assert v2i_resistor(write(tmp_path, "v2i.spice", text)) == ("sky130_fd_pr__res_high_po", 1.0, (152.8,))


def test_resistor_missing_or_broken_fails(tmp_path):
    for text in (V2I.replace("XR2A r2_1 src", "XR2A r2_1 other"),
                 V2I.replace("XR2C r2_2 r2_1", "XR2C r2_2 r2_9"),
                 V2I.replace("XR1A r1_mid stage1", "XR1A r2_1 stage1")):
        with pytest.raises(SimulationError):
            v2i_resistor(write(tmp_path, "v2i.spice", text))


def test_resistor_without_size_or_of_mixed_width_fails(tmp_path):
    for text in (V2I.replace(" L=17 ", " "), V2I.replace("W=1 L=18.5", "W=2 L=18.5")):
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
    text = core.testbench(1.8, 0b10110, ("sky130_fd_pr__res_high_po", 1, (18.06, 18.5)),
                     ("xcore.ring_out", "xcore.xring_n1"))
    assert "xsense1 sense_r sense_1 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1" in text
    assert "xsense2 sense_1 0 0 sky130_fd_pr__res_high_po W=1 L=18.5 mult=1 m=1" in text
    assert "vsense sense 0 dc %g" % ZERO_INPUT in text
    assert "fbench 0 iin vmeter %g" % MIRROR_RATIO in text
    assert "rbench iin 0 10meg" in text
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("vtrim")]
    assert levels == ["0", "1.8", "1.8", "0", "1.8"]
    assert text.count("sky130_fd_sc_hd__dfxtp_1") == 7
    assert ".ic v(xcore.ring_out)=0 v(xcore.xring_n1)=1.8" in text
