import os
import sys

import numpy as np

from talvik.measure import MeasurementError
from talvik.ngspice import Corner, SimulationError, bench_main, read_table, run, work_folder
from talvik.stability import phase_margin, read_complex_table, tian_loop_gain

# CORE STAND-IN
# An nfet_01v8_lvt diode of the ring's MND size takes iout and a fixed current in place of the trim DAC.
# That current puts the diode at the mean ictl voltage of the extracted core at its trimmed code with the
# zero-input bench current (core bench runs core_tt, core_ss_cold and core_ff_hot, codes 15, 13 and 24,
# 8.398, 7.676 and 9.308 uA into iin, ictl 0.6004, 0.6712 and 0.5350 V averaged over whole periods).
# The current is fitted to that voltage, so it differs from the DAC's nominal current at the code
# (13.2 uA at ss_cold, 17.6 uA at ff_hot) by as much as 5 uA, which is about 12 mV at the diode.
DAC_SHARE = {"tt": 14.37e-6, "ss_cold": 18.21e-6, "ff_hot": 14.08e-6}
STANDIN = ("sky130_fd_pr__nfet_01v8_lvt L=0.42 W=6.72 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 "
           "nrd=0 nrs=0 sa=0 sb=0 sd=0")

# Largest distance between src and vin at the operating point of a closed op-amp loop
SETTLED = 0.01


def testbench(corner, vin, dac_share):
    return "\n".join([
        "* Talvik input block, op-amp loop with a stand-in for the core",
        corner.header_text().rstrip(),
        ".include %s" % corner.netlist,
        "",
        "* SUPPLY AND REFERENCE",
        "vdda vdda 0 dc %g" % corner.vdd,
        "iref ibias 0 dc 4.8u",
        "rref ibias 0 10meg",
        "",
        "* INPUT THROUGH THE SENSOR RESISTANCE",
        "vsource source 0 dc %g" % vin,
        "rsource source vin 10k",
        "",
        "* DRAWN BLOCK",
        "xinput vdda 0 vin fb src ibias iout vbp vbpc talvik_input",
        "",
        "* CORE STAND-IN AT ZERO-INPUT ICTL",
        "idac vdda iout dc %g" % dac_share,
        "xstandin iout iout 0 0 %s" % STANDIN,
        "",
        "* TIAN PROBE BETWEEN SRC AND FB",
        "vprobe src fb dc 0 ac 1",
        "iprobe 0 fb dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata operating.txt v(vin) v(src) v(iout)",
        "",
        "* VOLTAGE THEN CURRENT INJECTION",
        "ac dec 20 10 1g",
        "wrdata voltage.txt v(src) v(fb)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac dec 20 10 1g",
        "wrdata current.txt i(vprobe)",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    corner = Corner.from_environment()
    if corner.name not in DAC_SHARE:
        raise SimulationError("no core stand-in for corner %s" % corner.name)
    if not os.environ.get("SIGNOFF_VIN"):
        raise SimulationError("SIGNOFF_VIN unset, the row gives the input")
    vin = float(os.environ["SIGNOFF_VIN"])
    folder = work_folder()

    run(testbench(corner, vin, DAC_SHARE[corner.name]), folder, "input")

    operating = read_table(folder / "operating.txt")
    error = abs(operating["v(src)"][0] - operating["v(vin)"][0])
    print("src %.4f V for vin %.4f V, stand-in node %.4f V"
          % (operating["v(src)"][0], operating["v(vin)"][0], operating["v(iout)"][0]))
    if error > SETTLED:
        raise MeasurementError("src is %.1f mV from vin, the op-amp loop holds no operating point" % (1e3 * error))

    voltage = read_complex_table(folder / "voltage.txt")
    current = read_complex_table(folder / "current.txt")
    if voltage["frequency"].shape != current["frequency"].shape or \
            np.any(np.abs(voltage["frequency"] / current["frequency"] - 1) > 1e-9):
        raise MeasurementError("the two injections differ in frequency")
    loop = tian_loop_gain(voltage["v(src)"], voltage["v(fb)"], current["i(vprobe)"])
    margin, gain_db = phase_margin(voltage["frequency"], loop)
    print("loop_gain_10hz_db = %.3f" % gain_db)
    print("phase_margin_deg = %.3f" % margin)


if __name__ == "__main__":
    sys.exit(bench_main(main))
