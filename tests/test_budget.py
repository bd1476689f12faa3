import math

import numpy as np
import pytest

from talvik import budget
from talvik.ngspice import SimulationError


def test_second_order_curve_gives_known_harmonic():
    # f = 80 MHz + 20 MHz u + 0.1 MHz u^2: at half scale HD2 = 0.1 x 0.25 / 2 against 10 MHz
    inputs = np.linspace(0.1, 0.5, 9)
    u = (inputs - 0.3) / 0.2
    frequencies = 80e6 + 20e6 * u + 0.1e6 * u ** 2
    assert budget.distortion_db(inputs, frequencies) == pytest.approx(20 * math.log10(10e6 / 0.0125e6), abs=0.01)


def test_harmonic_sign_does_not_matter():
    inputs = np.linspace(0.1, 0.5, 9)
    u = (inputs - 0.3) / 0.2
    up = budget.distortion_db(inputs, 80e6 + 20e6 * u + 0.1e6 * u ** 2)
    down = budget.distortion_db(inputs, 80e6 + 20e6 * u - 0.1e6 * u ** 2)
    assert up == pytest.approx(down)


def test_quantization_gains_6_db_when_the_gain_doubles():
    assert budget.quantization_db(120.0) - budget.quantization_db(60.0) == pytest.approx(6.02, abs=0.01)


def test_quantization_of_planned_gain():
    # +-25 MHz over +-0.2 V at 2.048 MHz is 61 count/V, which the plan puts at 79 dB
    assert budget.quantization_db(25e6 / 0.2 / 2.048e6) == pytest.approx(79.0, abs=0.5)


def test_power_sum_of_two_equal_terms_loses_3_db():
    assert budget.power_sum_db([60.0, 60.0]) == pytest.approx(56.99, abs=0.01)


def test_tuning_log_needs_nine_points_and_a_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vin 0.10 V: 56.330 MHz\ntrim_code = 15\n")
    with pytest.raises(SimulationError, match="1 points"):
        budget.read_tuning(log)
    points = "".join("vin %.2f V: %.3f MHz\n" % (0.1 + 0.05 * k, 56 + 6 * k) for k in range(9))
    log.write_text(points)
    with pytest.raises(SimulationError, match="no trim code"):
        budget.read_tuning(log)
    log.write_text(points + "trim_code = 15\n")
    code, inputs, frequencies = budget.read_tuning(log)
    assert code == 15 and inputs[-1] == pytest.approx(0.5) and frequencies[0] == pytest.approx(56e6)


def test_split_separates_flicker_from_thermal_by_device():
    totals = {"": 5.0,
              "m.xchannel.xcore.xring.xmnd.msky130_fd_pr__nfet_01v8_lvt": 5.0,
              "m.xchannel.xcore.xring.xmnd.msky130_fd_pr__nfet_01v8_lvt.1overf": 4.0,
              "m.xchannel.xcore.xring.xmnd.msky130_fd_pr__nfet_01v8_lvt.id": 3.0,
              "r.xchannel.xinput.x10.rbody": 2.0,
              "r.xchannel.xinput.x10.rbody_1overf": 0.0,
              "r.xchannel.xinput.x10.rbody_thermal": 2.0}
    flicker, thermal = budget.split(totals)
    assert flicker == pytest.approx(4.0)
    assert thermal == pytest.approx(math.hypot(3.0, 2.0))
    network = budget.split(totals, budget.INPUT_NETWORK)
    assert network == pytest.approx((0.0, 2.0))


def test_split_with_no_matching_device_fails():
    with pytest.raises(SimulationError, match="no noise contributions"):
        budget.split({"": 1.0, "rref": 1.0}, budget.INPUT_NETWORK)


def test_corner_is_read_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_cold\n.option seed=1\n.temp -40\n.param vdd=1.62\n")
    corner = budget.read_corner(tmp_path, "ss_cold")
    assert (corner.vdd, corner.temp, corner.name) == (1.62, -40.0, "ss_cold")
    (tmp_path / "header.spice").write_text("* nokit\n.temp 27\n")
    with pytest.raises(SimulationError, match="no temperature or supply"):
        budget.read_corner(tmp_path, "tt")
    with pytest.raises(SimulationError, match="no header"):
        budget.read_corner(tmp_path / "missing", "tt")


def test_starver_line_is_stage_zero_of_each_polarity(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join([
        ".subckt talvik_ring vdda vssa ictl out",
        "XMND ictl ictl vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.6 W=2.4 nf=4",
        "XMNS0 ns0 ictl vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.6 W=2.4 nf=4",
        "XMNS1 ns1 ictl vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.6 W=2.4 nf=4",
        "XMPS0 ps0 vpb vdda vdda sky130_fd_pr__pfet_01v8 L=0.42 W=3.36 nf=4",
        ".ends"]) + "\n")
    assert budget.starver_line(cells, "n")[0] == "XMNS0"
    assert budget.starver_line(cells, "p")[5:] == ["sky130_fd_pr__pfet_01v8", "L=0.42", "W=3.36", "nf=4"]
    cells.write_text(".subckt talvik_ring vdda vssa ictl out\n.ends\n")
    with pytest.raises(SimulationError, match="no stage 0 starver"):
        budget.starver_line(cells, "n")


def test_core_view_follows_the_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt talvik_ring vdda vssa ictl out\n.ends\n")
    assert budget.core_view(cells) == "schematic"
    cells.write_text(".subckt talvik_core vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 iin out\n"
                     "X3 vssa iin xring_vpb vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42\n.ends\n")
    assert budget.core_view(cells) == "extracted"
    cells.write_text(".subckt talvik_core vdda vssa iin out\nX3 vssa iin vpb vssa nfet w=1 l=1\n.ends\n")
    with pytest.raises(SimulationError, match="neither"):
        budget.core_view(cells)


# Input block as the LVS source gives it: the sense resistor in three segments, inside xv2i
SCHEMATIC_INPUT = """.subckt talvik_bias vdda vssa ibias vbp vbpc
XR1 ibias vbp vssa sky130_fd_pr__res_high_po W=1 L=75 mult=1 m=1
.ends
.subckt talvik_v2i vdda vssa vin fb src iout vbp vbpc
XR1A zero stage1 vssa sky130_fd_pr__res_high_po W=1 L=14.405 mult=1 m=1
XR2A src r2_1 vssa sky130_fd_pr__res_high_po W=1 L=50 mult=1 m=1
XR2B r2_1 r2_2 vssa sky130_fd_pr__res_high_po W=1 L=50
+ mult=1 m=1
XR2C vssa r2_2 vssa sky130_fd_pr__res_high_po W=1 L=50 mult=1 m=1
XM8 drain gate src vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1
.ends
.subckt talvik_input vdda vssa vin fb src ibias iout vbp vbpc
xbias vdda vssa ibias vbp vbpc talvik_bias
xv2i vdda vssa vin fb src iout vbp vbpc talvik_v2i
.ends
"""

# The same block extracted: flat, renumbered, with shorted dummies and ends in either order
EXTRACTED_INPUT = """* talvik_input, extracted by the project
.subckt talvik_input vdda vssa vin fb src ibias iout vbp vbpc
X6 vssa vssa vssa sky130_fd_pr__res_high_po w=1 l=50
X9 ibias net_58 vssa sky130_fd_pr__res_high_po w=1 l=17.86
X10 src net_40 vssa sky130_fd_pr__res_high_po w=1 l=50
X48 net_42 net_40 vssa sky130_fd_pr__res_high_po w=1 l=50
X63 vssa net_42 vssa sky130_fd_pr__res_high_po w=1 l=50
X69 src src vssa sky130_fd_pr__res_high_po w=1 l=50
X83 xv2i_drain xv2i_gate src vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
C0 src vssa 3.1f
.ends
"""


def test_sense_resistor_in_the_schematic(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(SCHEMATIC_INPUT)
    assert budget.sense_resistor(cells) == ["r.xchannel.xinput.xv2i.xr2a.rbody", "r.xchannel.xinput.xv2i.xr2b.rbody",
                                            "r.xchannel.xinput.xv2i.xr2c.rbody"]
    assert budget.input_view(cells) == "schematic"


def test_sense_resistor_in_the_extraction(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED_INPUT)
    assert budget.sense_resistor(cells) == ["r.xchannel.xinput.x10.rbody", "r.xchannel.xinput.x48.rbody",
                                            "r.xchannel.xinput.x63.rbody"]


def test_sense_resistor_needs_one_chain(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED_INPUT.replace("X63 vssa net_42", "X63 vbp net_42"))
    with pytest.raises(SimulationError, match="0 chains"):
        budget.sense_resistor(cells)
    cells.write_text(EXTRACTED_INPUT.replace("X6 vssa vssa vssa", "X6 src vssa vssa"))
    with pytest.raises(SimulationError, match="2 chains"):
        budget.sense_resistor(cells)
    cells.write_text(EXTRACTED_INPUT.replace("talvik_input", "talvik_other"))
    with pytest.raises(SimulationError, match="no talvik_input"):
        budget.sense_resistor(cells)


def test_input_view_follows_the_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED_INPUT.replace("X83 xv2i_drain xv2i_gate", "X83 drain gate"))
    with pytest.raises(SimulationError, match="neither"):
        budget.input_view(cells)
    cells.write_text(EXTRACTED_INPUT)
    assert budget.input_view(cells) == "extracted"


def test_every_sense_segment_must_show_noise():
    sense = ["r.xchannel.xinput.x10.rbody", "r.xchannel.xinput.x48.rbody"]
    device = "m.xchannel.xcore.xring.xmnd.msky130_fd_pr__nfet_01v8_lvt"
    nmos = {"": 5.0, device: 3.0, sense[0]: 1.0, sense[1]: 1.0, "r.xchannel.xinput.x6.rbody": 0.0, "rsensor": 0.5}
    pmos = {"": 4.0, device: 2.0}
    stage = (1.0, 2.0)
    result = budget.noise_estimate([nmos, pmos, stage, stage], "tt", sense)
    assert result["network"] == pytest.approx(math.sqrt(1.0 + 1.0 + 0.25))
    assert result["starvers"] == pytest.approx(math.hypot(*[math.sqrt(2 * 5 * (part / 10) ** 2) for part in stage]))
    with pytest.raises(SimulationError, match="x48"):
        budget.noise_estimate([dict(nmos, **{sense[1]: 0.0}), pmos, stage, stage], "tt", sense)
    with pytest.raises(SimulationError, match="x10"):
        budget.noise_estimate([{key: value for key, value in nmos.items() if key != sense[0]}, pmos, stage, stage], "tt", sense)
    with pytest.raises(SimulationError, match="none found"):
        budget.noise_estimate([nmos, pmos, stage, stage], "tt", [])
