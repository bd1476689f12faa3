import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .channel import deck, testbench
from .ngspice import ROOT, Corner, SimulationError, parallel, run

BAND = (31.0, 10e3)
FULL_SCALE = 0.2
TONE = 0.5
OSR = measure.SAMPLE_RATE / (2 * BAND[1])
LIMIT_DB = 48.0
FLICKER_TARGET_DB = {"tt": 53.0, "ss_cold": 52.0, "ff_hot": 52.0}
CORNERS = ("tt", "ss_cold", "ff_hot")

POINT = re.compile(r"^vin (\d+\.\d+) V: (\d+\.\d+) MHz$")
CODE = re.compile(r"^trim_code = (\d+)$")

NMOS_GATE = "xchannel.isig"
RING = "talvik_ring"
RING_SCHEMATIC = ROOT / "build" / "xschem" / "talvik_ring.spice"

# The ring's PMOS bias node, in the schematic and as Magic names it in the extracted core
PMOS_GATE = {"schematic": "xchannel.xcore.xring.vpb", "extracted": "xchannel.xcore.xring_vpb"}

# Stage 0's starvers, by the gate net they share with the diodes
STARVER_GATES = {"n": "ictl", "p": "vpb"}

# Sensor resistor and every device of the input block (bias, op-amp, follower, 50 kohm)
# The extracted input block is flat, so its bias cannot be told from its V-to-I converter by name.
INPUT = "talvik_input"
INPUT_PATH = "xchannel.xinput"
INPUT_NETWORK = re.compile(r"^r\.?sensor$|^[mr]\.%s\." % re.escape(INPUT_PATH))
SENSE_MODEL = "sky130_fd_pr__res_high_po"
SENSE_ENDS = ("src", "vssa")
PART = re.compile(r"(_thermal|[._]1overf|\.id|\.rd|\.rs|\.rg|\.rb(db|pb|pd|ps|sb)|\.ig[bds])$")

# Each starver sets one edge in ten, independently of the others
EDGES = 10


def read_tuning(log):
    """Trim code and tuning points printed by the tuning bench."""
    inputs, frequencies, code = [], [], None
    for line in Path(log).read_text().splitlines():
        point = POINT.match(line.strip())
        if point:
            inputs.append(float(point.group(1)))
            frequencies.append(float(point.group(2)) * 1e6)
        found = CODE.match(line.strip())
        if found:
            code = int(found.group(1))
    if code is None or len(inputs) != 9:
        raise SimulationError("tuning log %s has %d points and %s trim code"
                              % (log, len(inputs), "no" if code is None else "a"))
    return code, np.array(inputs), np.array(frequencies)


def read_corner(folder, name):
    """The corner of a sign-off run folder, with its supply and temperature from the header."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise SimulationError("no header in %s" % folder)
    text = header.read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
    if not (temp and vdd):
        raise SimulationError("header %s names no temperature or supply" % header)
    return Corner(header, Path(folder) / "cells.spice", vdd.group(1), temp.group(1), name)


def power_sum_db(values):
    return -10 * math.log10(sum(10 ** (-value / 10) for value in values))


def quantization_db(counts_per_volt):
    """First-order shaped quantization of a one-count step against the -6 dBFS tone."""
    amplitude = counts_per_volt * FULL_SCALE * TONE
    error = (1 / 12) * math.pi ** 2 / (3 * OSR ** 3)
    return 10 * math.log10(amplitude ** 2 / 2 / error)


def distortion_db(inputs, frequencies):
    """Harmonics of the -6 dBFS tone from a cubic fitted to the tuning curve."""
    u = (np.asarray(inputs) - 0.3) / FULL_SCALE
    c3, c2, c1, _ = np.polyfit(u, frequencies, 3)
    fundamental = c1 * TONE + 0.75 * c3 * TONE ** 3
    harmonics = math.hypot(c2 * TONE ** 2 / 2, c3 * TONE ** 3 / 4)
    return 20 * math.log10(abs(fundamental) / harmonics)


def split(totals, pattern=None):
    """Flicker and thermal parts, input-referred in V rms, of the devices whose names match.

    Only whole-device entries count, each split by its own 1/f entry, so no part is added twice.
    """
    flicker = thermal = 0.0
    found = False
    for key, value in totals.items():
        if not key or PART.search(key) or (pattern is not None and not pattern.search(key)):
            continue
        found = True
        own = totals.get(key + ".1overf", totals.get(key + "_1overf", 0.0))
        flicker += own ** 2
        thermal += max(value ** 2 - own ** 2, 0.0)
    if not found:
        raise SimulationError("no noise contributions match %s" % (pattern.pattern if pattern else "any device"))
    return math.sqrt(flicker), math.sqrt(thermal)


def parse_noise(log, name):
    totals = {}
    for line in log.splitlines():
        found = re.match(r"^inoise_total(\S*)\s*=\s*(\S+)$", line.strip())
        if found:
            totals[found.group(1).lstrip("._")] = float(found.group(2))
    if "" not in totals:
        raise SimulationError("no integrated input noise in %s" % name)
    return totals


def noise_run(corner, folder, code, output, extra="", name=None):
    """Input-referred noise over the band for one output, by device, at 0.3 V."""
    name = name or "noise_" + output.split(".")[-1]
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "noise v(%s) vsensor dec 40 %g %g 1" % (output, BAND[0], BAND[1]),
        "setplot noise2",
        "print all",
        ".endc",
    ]) + "\n"
    body = testbench(corner.vdd, 0.3, code, small_signal=True) + extra + control
    return parse_noise(run(deck(corner, "* Talvik control-current noise", body), folder, name), name)


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1:
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0].startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def resistors(cells, model=SENSE_MODEL, cell=INPUT):
    """Ports of a subcircuit and every resistor of one model in it, nested subcircuits flattened.

    Each resistor is (instance path, end, end), with the nets named in the subcircuit's own terms
    and a nested subcircuit's inner nets prefixed by its path.
    """
    circuits = subcircuits(Path(cells).read_text())
    if cell not in circuits:
        raise SimulationError("%s holds no %s subcircuit" % (cells, cell))
    found = []

    def walk(name, path, nets):
        for fields in circuits[name][1]:
            if not fields[0].startswith("x"):
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise SimulationError("unreadable instance %s in %s" % (fields[0], name))
            kind, nodes = nodes[-1], [nets.get(node, ".".join(path + [node])) for node in nodes[:-1]]
            instance = path + [fields[0]]
            if kind == model:
                found.append((".".join(instance), nodes[0], nodes[1]))
            elif kind in circuits:
                ports = circuits[kind][0]
                if len(ports) != len(nodes):
                    raise SimulationError("%s has %d nets for the %d ports of %s" % (fields[0], len(nodes), len(ports), kind))
                walk(kind, instance, dict(zip(ports, nodes)))

    ports = circuits[cell][0]
    walk(cell, [], {port: port for port in ports})
    return ports, found


def sense_resistor(cells):
    """Noise entries of the sense resistor: the res_high_po segments in series from src to vssa.

    The extraction renumbers devices, so the segments are found by model and nets in the cells
    that the run simulated, and named as ngspice names their bodies under the channel.
    """
    start, end = SENSE_ENDS
    ports, segments = resistors(cells)
    if start not in ports or end not in ports:
        raise SimulationError("%s in %s has no %s or %s port" % (INPUT, cells, start, end))
    chains = []

    def follow(net, used, seen):
        for index, (_, first, second) in enumerate(segments):
            if index in used or net not in (first, second):
                continue
            other = second if net == first else first
            if other == end:
                chains.append(used + [index])
            elif other not in seen and other not in ports:
                follow(other, used + [index], seen | {other})

    follow(start, [], {start})
    if len(chains) != 1:
        raise SimulationError("%d chains of %s from %s to %s in %s %s, one expected"
                              % (len(chains), SENSE_MODEL, start, end, INPUT, cells))
    return ["r.%s.%s.rbody" % (INPUT_PATH, segments[index][0]) for index in chains[0]]


def input_view(cells):
    """Schematic when the cells hold the V-to-I converter's own subcircuit, extracted when they
    hold a flat input block with its nets, and an error otherwise."""
    text = Path(cells).read_text()
    if re.search(r"^\.subckt talvik_v2i\s", text, re.M | re.I):
        return "schematic"
    if re.search(r"^\.subckt %s\s" % INPUT, text, re.M | re.I) and re.search(r"\sxv2i_\w+\s", text):
        return "extracted"
    raise SimulationError("%s holds neither the talvik_v2i subcircuit nor an extracted %s with xv2i_ nets"
                          % (cells, INPUT))


def core_view(cells):
    """Schematic when the cells hold the ring's own subcircuit, extracted when they hold a flat
    core with the ring's bias net, and an error otherwise."""
    text = Path(cells).read_text()
    if re.search(r"^\.subckt %s\s" % RING, text, re.M | re.I):
        return "schematic"
    if re.search(r"^\.subckt talvik_core\s", text, re.M | re.I) and re.search(r"\sxring_vpb\s", text):
        return "extracted"
    raise SimulationError("%s holds neither the %s subcircuit nor an extracted core with xring_vpb" % (cells, RING))


def starver_line(cells, polarity):
    """Stage 0's starver of one polarity, as the ring netlist gives it."""
    lines, inside = [], False
    for line in Path(cells).read_text().splitlines():
        if line.lower().startswith(".subckt %s " % RING):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside:
            lines.append(line)
    rail = "vssa" if polarity == "n" else "vdda"
    for line in lines:
        fields = line.split()
        if (fields and fields[0].lower().endswith("s0") and len(fields) > 5
                and fields[2] == STARVER_GATES[polarity] and fields[3] == rail):
            return fields
    raise SimulationError("no stage 0 starver on %s in the %s netlist" % (STARVER_GATES[polarity], RING))


def replica(corner, folder, code, polarity, view):
    """Own noise of one starver, from a DC copy that conducts into a fixed drain at half the supply.

    A ring held at its operating point gives no meaningful noise for its starvers, so the copy
    shares the starvers' gate and source and reads its drain current across a noiseless 1 ohm.
    """
    # The extracted core splits each starver into fingers, so the replica takes the schematic's
    # device, which LVS matched to the drawing
    fields = starver_line(corner.netlist if view == "schematic" else RING_SCHEMATIC, polarity)
    gate = NMOS_GATE if polarity == "n" else PMOS_GATE[view]
    source = "0" if polarity == "n" else "vdda"
    device = "xreplica_%s" % polarity
    extra = "\n".join([
        "* STARVER REPLICA",
        "%s replica_%s %s %s %s %s" % (device, polarity, gate, source, source, " ".join(fields[5:])),
        "rreplica_%s replica_%s replica_fixed_%s 1 noisy=0" % (polarity, polarity, polarity),
        "vreplica_%s replica_fixed_%s 0 dc %g" % (polarity, polarity, corner.vdd / 2),
        "",
    ]) + "\n"
    totals = noise_run(corner, folder, code, "replica_%s" % polarity, extra, "noise_replica_%s" % polarity)
    return split(totals, re.compile(r"^m\.%s\." % device))


def noise_jobs(corner, folder, code, view):
    """The four .noise runs of the estimate at the trimmed code, as calls for one parallel pool."""
    return [lambda: noise_run(corner, folder, code, NMOS_GATE),
            lambda: noise_run(corner, folder, code, PMOS_GATE[view]),
            lambda: replica(corner, folder, code, "n", view),
            lambda: replica(corner, folder, code, "p", view)]


def noise_estimate(results, name, sense):
    """Flicker, thermal, input-network and starver parts in V rms at the input, from the runs of noise_jobs."""
    nmos, pmos, *stages = results
    quiet = [key for key in sense if not nmos.get(key, 0.0) > 0]
    if not sense or quiet:
        raise SimulationError("sense resistor segments show no noise at %s: %s" % (name, ", ".join(quiet) or "none found"))

    # The bias nodes each set half of every period, so their coherent noise is averaged
    nmos_flicker, nmos_thermal = split(nmos)
    pmos_flicker, pmos_thermal = split(pmos)
    coherent = ((nmos_flicker + pmos_flicker) / 2, (nmos_thermal + pmos_thermal) / 2)
    own = [math.sqrt(sum(EDGES / 2 * (stage[part] / EDGES) ** 2 for stage in stages)) for part in (0, 1)]
    return {"flicker": math.hypot(coherent[0], own[0]),
            "thermal": math.hypot(coherent[1], own[1]),
            "network": math.hypot(*split(nmos, INPUT_NETWORK)),
            "starvers": math.hypot(*own)}


def corner_budget(run_folder, name):
    corner = read_corner(run_folder, name)
    code, inputs, frequencies = read_tuning(Path(run_folder) / "command.log")
    slope = np.polyfit(inputs, frequencies, 1)[0] / measure.SAMPLE_RATE
    folder = Path(run_folder) / "budget"
    view = core_view(corner.netlist)
    sense = sense_resistor(corner.netlist)
    noise = noise_estimate(parallel(lambda job: job(), noise_jobs(corner, folder, code, view)), name, sense)
    flicker, thermal, network = noise["flicker"], noise["thermal"], noise["network"]

    signal = FULL_SCALE * TONE / math.sqrt(2)
    rows = {
        "quantization": quantization_db(slope),
        "tuning nonlinearity": distortion_db(inputs, frequencies),
        "1/f noise of the control current": 20 * math.log10(signal / flicker),
        "thermal noise and edge jitter": 20 * math.log10(signal / thermal),
        "input network": 20 * math.log10(signal / network),
        "starvers alone": 20 * math.log10(signal / noise["starvers"]),
    }
    rows["total"] = power_sum_db([rows[key] for key in list(rows)[:4]])
    return {"code": code, "rows": rows, "nonlinearity_pct": measure.nonlinearity_pct(inputs, frequencies),
            "folder": folder, "view": (input_view(corner.netlist), view)}


BASIS = {
    "quantization": "first-order shaping of a one-count step, tuning bench gain",
    "tuning nonlinearity": "harmonics of a cubic fitted to the nine tuning points",
    "1/f noise of the control current": "estimate from .noise, every device of the ictl path and the starvers",
    "thermal noise and edge jitter": "estimate from .noise, the same devices",
    "input network": "estimate from .noise, sensor resistor, bias and V-to-I converter (inside the two rows above)",
    "starvers alone": "estimate from .noise of one starver's DC replica, ten independent edges (inside the two rows above)",
    "total": "power sum of the first four rows",
}


def main(tuning_folder, output):
    tuning_folder = Path(tuning_folder).resolve()
    results = {name: corner_budget(tuning_folder / name, name) for name in CORNERS}
    worst = min(CORNERS, key=lambda name: (results[name]["rows"]["total"], name))
    write(output, results, worst, tuning_folder.relative_to(ROOT))
    return 0


# By the views of the input block and the core
VIEWS = {
    ("schematic", "schematic"): "Every block is simulated from its schematic.",
    ("schematic", "extracted"): "The oscillator core is simulated from its extraction, and the bias and the V-to-I converter from their schematics.",
    ("extracted", "schematic"): "The input block is simulated from its extraction, and the oscillator core from its schematics.",
    ("extracted", "extracted"): "The input block (bias and V-to-I converter) and the oscillator core are simulated from their extractions.",
}


def write(output, results, worst, folder):
    views = {result["view"] for result in results.values()}
    if len(views) != 1:
        raise SimulationError("the corners mix views: %s" % ", ".join(" and ".join(view) for view in sorted(views)))
    views = views.pop()
    lines = [
        "Error budget",
        "============",
        "",
        "We set each error term against the -6 dBFS, 1 kHz tone in the 10 kHz band (31 Hz to 10 kHz), as",
        "an SNR in dB. ``make budget`` made the figures from the tuning bench at each corner in",
        "``%s`` and from .noise runs at 0.3 V at the trimmed code in each corner's ``budget`` folder." % folder,
        VIEWS[views],
        "ngspice has no periodic noise analysis, so every noise row is an estimate from .noise with",
        "the ring held at its operating point. The two ring bias nodes each set half of every period, so",
        "their coherent noise is averaged. The starvers are taken from a DC replica of one starver of each",
        "polarity, each starver setting one edge in ten independently.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - term (dB)",
    ] + ["     - %s" % name for name in CORNERS] + ["     - basis"]
    lines += ["   * - trim code"] + ["     - %d" % results[name]["code"] for name in CORNERS] + ["     - trim procedure"]
    lines += ["   * - nonlinearity (% of span)"] + ["     - %.3f" % results[name]["nonlinearity_pct"] for name in CORNERS]
    lines += ["     - tuning bench, best-fit line over nine points"]
    for term in BASIS:
        lines += ["   * - %s" % term] + ["     - %.1f" % results[name]["rows"][term] for name in CORNERS]
        lines += ["     - %s" % BASIS[term]]
    total = results[worst]["rows"]["total"]
    flicker = results["ss_cold"]["rows"]["1/f noise of the control current"]
    lines += [
        "",
        "The worst corner is %s, where the total is %.1f dB against the specification's 48 dB, so the" % (worst, total),
        "budget %s there. The 1/f row at ss_cold is %.1f dB against the 52 dB target, %s."
        % ("holds" if total >= LIMIT_DB else "does not hold", flicker,
           "met" if flicker >= FLICKER_TARGET_DB["ss_cold"] else "short by %.1f dB" % (FLICKER_TARGET_DB["ss_cold"] - flicker)),
        "",
    ]
    Path(output).write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (SimulationError, measure.MeasurementError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
