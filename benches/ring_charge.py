import re
import sys
from pathlib import Path

import numpy as np

from talvik import measure
from talvik.core import clock_loads
from talvik.ngspice import ROOT, Corner, SimulationError, bench_main, parallel, read_table, run, work_folder

TARGET = 80e6
CHARGE_CURRENTS = (11e-6, 16e-6, 21e-6)
SWEEP_POINTS = 9
SOURCE_RESISTANCE = 10e6
MIRROR_RATIO = 1.4
FULL_SCALE = 0.2
STOP = 0.8e-6

# Same resistor as the V-to-I converter's 50 kohm, so the sweep spans this corner's input range
SENSE_RESISTOR = "xsense vssa sense vssa sky130_fd_pr__res_high_po W=1 L=152.8 mult=1 m=1"


# The extracted core holds no ring subcircuit, so the ring and buffer schematics are
# included unless the netlist already defines them (--schematic).
CELLS = {"talvik_ring": ROOT / "build" / "xschem" / "talvik_ring.spice",
         "talvik_buffer": ROOT / "build" / "xschem" / "talvik_buffer.spice",
         "sky130_fd_sc_hd__dfxtp_1": ROOT / "build" / "kit" / "sky130_fd_sc_hd__dfxtp_1.spice"}


def deck(corner, title, body):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.I | re.M))
    includes = ""
    for name, path in CELLS.items():
        if name in defined:
            continue
        if not path.is_file():
            raise SimulationError("missing %s (run make)" % path)
        includes += ".include %s\n" % path
    return ("%s\n" % title + corner.header_text() + ".include %s\n" % corner.netlist
            + includes + body + ".end\n")


def ring_testbench(vdd, current):
    lines = [
        "vsupply vdda 0 dc %g" % vdd,
        "vground vssa 0 dc 0",
        "",
        "* CONTROL CURRENT WITH FINITE SOURCE RESISTANCE",
        "isource vdda ictl dc %g" % current,
        "rsource vdda ictl %g" % SOURCE_RESISTANCE,
        "cwire_ictl ictl vssa 20f",
        "",
        "xring vdda vssa ictl ring_out talvik_ring",
        "xbuffer vdda vssa ring_out clk talvik_buffer",
        "cwire_out clk vssa 10f",
        "",
        "* COUNTER CLOCK PINS",
    ]
    lines += clock_loads("clk", ground="vssa")
    lines += ["", ".ic v(ring_out)=0 v(xring.n1)=%g" % vdd, ""]
    return "\n".join(lines) + "\n"


def ring_point(corner, folder, current):
    """Frequency and the current that actually enters ictl, for one bench current.

    A slow case that shows fewer than 30 periods in the standard window is run once more, long
    enough for 34 periods at the frequency the first run showed.
    """
    name = "ring_%.3fua" % (current * 1e6)
    time, clock, gate = _ring_run(corner, folder, name, current, STOP)
    stop = measure.longer_stop(time, clock, corner.vdd / 2)
    if stop is not None:
        time, clock, gate = _ring_run(corner, folder, name + "_long", current, stop)
    frequency = measure.frequency(time, clock, corner.vdd / 2)
    settled = time >= measure.SETTLE
    average = np.trapezoid(gate[settled], time[settled]) / (time[settled][-1] - time[settled][0])
    return frequency, current + (corner.vdd - average) / SOURCE_RESISTANCE


def _ring_run(corner, folder, name, current, stop):
    vdd = corner.vdd
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "save v(clk) v(ictl)",
        "tran 0.1n %g" % stop,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s.txt v(clk) v(ictl)" % name,
        ".endc",
    ]) + "\n"
    run(deck(corner, "* Talvik ring charge per cycle", ring_testbench(vdd, current) + control), folder, name)
    table = read_table(Path(folder) / (name + ".txt"))
    return table["time"], table["v(clk)"], table["v(ictl)"]


def sense_resistance(corner, folder):
    body = "\n".join([
        "vsupply vdda 0 dc %g" % corner.vdd,
        "vground vssa 0 dc 0",
        "vsense sense 0 dc 0.3",
        SENSE_RESISTOR,
        ".control",
        "set num_threads=1",
        "op",
        "print -0.3 / i(vsense)",
        ".endc",
    ]) + "\n"
    log = run(deck(corner, "* Talvik sense resistor at the corner", body), folder, "sense")
    for line in log.splitlines():
        if line.strip().startswith("-0.3 / i(vsense)"):
            return float(line.split("=")[1])
    raise SimulationError("no resistance printed in %s/sense.log" % folder)


def main():
    corner = Corner.from_environment()
    folder = work_folder()

    # CHARGE PER CYCLE AT THREE CURRENTS
    points = parallel(lambda current: ring_point(corner, folder, current), CHARGE_CURRENTS)
    charges = [current / frequency for frequency, current in points]
    for (frequency, current), charge in zip(points, charges):
        print("ictl %.3f uA: %.3f MHz, %.2f fC" % (current * 1e6, frequency / 1e6, charge * 1e15))
    middle = charges[1]
    print("charge_fc = %.3f" % (middle * 1e15))
    print("charge_spread_pct = %.4f" % (100 * (max(charges) - min(charges)) / 2 / middle))

    # CORNER RANGE AROUND THE 80 MHZ CURRENT
    resistance = sense_resistance(corner, folder)
    centre = TARGET * middle
    swing = MIRROR_RATIO * FULL_SCALE / resistance
    currents = np.linspace(centre - swing, centre + swing, SWEEP_POINTS)
    print("sense resistor %.2f kohm, centre %.3f uA, swing +-%.3f uA" % (resistance / 1e3, centre * 1e6, swing * 1e6))

    # TUNING SWEEP
    sweep = parallel(lambda current: ring_point(corner, folder, current), currents)
    frequencies = np.array([frequency for frequency, _ in sweep])
    delivered = np.array([current for _, current in sweep])
    for current, frequency in zip(delivered, frequencies):
        print("sweep %.3f uA: %.4f MHz, %.2f fC" % (current * 1e6, frequency / 1e6, current / frequency * 1e15))
    middle_index = SWEEP_POINTS // 2
    print("ring_deviation_mhz = %.4f" % (measure.deviation(frequencies[0], frequencies[middle_index],
                                                           frequencies[-1]) / 1e6))
    print("ring_nonlinearity_pct = %.4f" % measure.nonlinearity_pct(delivered, frequencies))


if __name__ == "__main__":
    sys.exit(bench_main(main))
