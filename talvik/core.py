import re
from pathlib import Path

from . import measure
from .ngspice import ROOT, SimulationError, parallel, read_table, run
from .trim import trim_search

MIRROR_RATIO = 1.4  # V2I mirror, M
ZERO_INPUT = 0.3
SOURCE_RESISTANCE = "10meg"

BIAS_NETLIST = ROOT / "build" / "xschem" / "talvik_bias.spice"
V2I_NETLIST = ROOT / "build" / "xschem" / "talvik_v2i.spice"
LOAD_NETLIST = ROOT / "build" / "kit" / "sky130_fd_sc_hd__dfxtp_1.spice"

FREQUENCY_STOP = 0.8e-6


def v2i_resistor(path=V2I_NETLIST):
    """Model, width and segment lengths of the V2I's resistor from src to vssa, as its netlist has it.

    The resistor is drawn as segments in series, so the chain is followed from src through nodes
    that join exactly two segments until it reaches vssa.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing %s (run make)" % path)
    segments = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 5 or not fields[0].upper().startswith("XR"):
            continue
        if "sky130_fd_pr__res_high_po" not in fields[4]:
            continue
        sizes = dict(re.findall(r"\b([WL])=([0-9.eE+-]+)", line))
        segments.append((fields[0], fields[1], fields[2], fields[4], sizes))

    chain = []
    node = "src"
    while node != "vssa":
        touching = [segment for segment in segments if node in segment[1:3] and segment not in chain]
        if len(touching) != 1 or (node != "src" and sum(node in segment[1:3] for segment in segments) != 2):
            raise SimulationError("no single res_high_po chain from src to vssa in %s (at %s)" % (path, node))
        segment = touching[0]
        if set(segment[4]) != {"W", "L"}:
            raise SimulationError("resistor %s in %s has no W and L" % (segment[0], path))
        chain.append(segment)
        node = segment[2] if segment[1] == node else segment[1]
    if len({(segment[3], segment[4]["W"]) for segment in chain}) != 1:
        raise SimulationError("the segments from src to vssa in %s differ in model or width" % path)
    return chain[0][3], float(chain[0][4]["W"]), tuple(float(segment[4]["L"]) for segment in chain)


def ring_start_nodes(netlist):
    """Two neighbouring ring nodes of the core, flat for an extracted netlist or nested for a schematic."""
    text = Path(netlist).read_text()
    if re.search(r"\bxring_n1\b", text):
        return "xcore.ring_out", "xcore.xring_n1"
    return "xcore.ring_out", "xcore.xring.n1"


def trim_drives(vdd, code, rise=None):
    """Trim pins driven to the code's levels through 1 kohm. With a rise time, a high pin rises
    from 0 V with the supply."""
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        source = "dc %g" % level if rise is None or level == 0 else "pwl(0 0 %g %g)" % (rise, level)
        lines += ["vtrim%d trim%d_drive 0 %s" % (bit, bit, source),
                  "rtrim%d trim%d_drive trim%d 1k" % (bit, bit, bit)]
    return lines


def clock_loads(clock, ground="0", load="sky130_fd_sc_hd__dfxtp_1"):
    """The counter's seven flops (or their clock-net transistors) on the buffer output."""
    return ["xload%d %s %s %s %s vdda vdda unused%d %s" % (n, clock, ground, ground, ground, n, load)
            for n in range(1, 8)]


def testbench(vdd, code, resistor, start_nodes):
    model, width, lengths = resistor
    nodes = ["sense_r"] + ["sense_%d" % n for n in range(1, len(lengths))] + ["0"]
    sense = ["xsense%d %s %s 0 %s W=%g L=%g mult=1 m=1" % (n + 1, nodes[n], nodes[n + 1], model, width, length)
             for n, length in enumerate(lengths)]
    lines = [
        "* SUPPLY",
        "vsupply vdda 0 dc %g" % vdd,
        "",
        "* BIAS FROM A 10 UA REFERENCE",
        "iref ibias 0 dc 4.8u",
        "rref ibias 0 10meg",
        "xbias vdda 0 ibias vbp vbpc talvik_bias",
        "",
        "* ZERO-INPUT V2I CURRENT THROUGH A FINITE SOURCE RESISTANCE",
        "vsense sense 0 dc %g" % ZERO_INPUT,
        "vmeter sense sense_r dc 0",
    ] + sense + [
        "fbench 0 iin vmeter %g" % MIRROR_RATIO,
        "rbench iin 0 %s" % SOURCE_RESISTANCE,
        "",
        "* TRIM CODE",
    ]
    lines += trim_drives(vdd, code)
    lines += [
        "",
        "xcore vdda 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 iin clk_vco talvik_core",
        "",
        "* COUNTER CLOCK PINS",
    ]
    lines += clock_loads("clk_vco")
    lines += ["", ".ic v(%s)=0 v(%s)=%g" % (start_nodes[0], start_nodes[1], vdd), ""]
    return "\n".join(lines) + "\n"


def _clock(corner, folder, name, code, resistor, start_nodes, stop):
    for path in (BIAS_NETLIST, LOAD_NETLIST):
        if not path.is_file():
            raise SimulationError("missing %s (run make)" % path)
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "save v(clk_vco) i(vmeter)",
        "tran 0.1n %g" % stop,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s.txt v(clk_vco) i(vmeter)" % name,
        ".endc",
    ]) + "\n"
    text = ("* Talvik core frequency\n" + corner.header_text()
            + ".include %s\n.include %s\n.include %s\n" % (corner.netlist, BIAS_NETLIST, LOAD_NETLIST)
            + testbench(corner.vdd, code, resistor, start_nodes) + control + ".end\n")
    run(text, folder, name)
    table = read_table(Path(folder) / (name + ".txt"))
    return table["time"], table["v(clk_vco)"], table["i(vmeter)"]


def frequency(corner, folder, code, resistor, start_nodes):
    """Buffer output frequency at one trim code, and the bench current into iin.

    A slow case with fewer than 30 periods in the window is run again, long enough for 34.
    """
    name = "core_code%02d" % code
    time, clock, sense = _clock(corner, folder, name, code, resistor, start_nodes, FREQUENCY_STOP)
    stop = measure.longer_stop(time, clock, corner.vdd / 2)
    if stop is not None:
        time, clock, sense = _clock(corner, folder, name + "_long", code, resistor, start_nodes, stop)
    return measure.frequency(time, clock, corner.vdd / 2), MIRROR_RATIO * float(sense[-1])


def trim(corner, folder):
    """Trim code for 80 MHz with the bench current, the frequencies by code and that current."""
    resistor = v2i_resistor()
    start_nodes = ring_start_nodes(corner.netlist)
    currents = []

    def measure_codes(codes):
        results = parallel(lambda code: frequency(corner, folder, code, resistor, start_nodes), codes)
        currents.extend(current for _, current in results)
        return [value for value, _ in results]

    code, measured = trim_search(measure_codes)
    return code, measured, currents[0]
