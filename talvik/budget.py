import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .channel import deck, testbench
from .ngspice import ROOT, Corner, SimulationError, run

BAND = (31.0, 10e3)
FULL_SCALE = 0.2
TONE = 0.5
OSR = measure.SAMPLE_RATE / (2 * BAND[1])

POINT = re.compile(r"^vin (\d+\.\d+) V: (\d+\.\d+) MHz$")
CODE = re.compile(r"^trim_code = (\d+)$")

NMOS_GATE = "xchannel.isig"
PMOS_GATE = "xchannel.xcore.xring.vpb"

# Sensor resistor, op-amp (xm1 to xm7), follower (xm8), zero resistor (xr1) and the 50 kohm (xr2)
INPUT_NETWORK = re.compile(r"^r\.?sensor$|^[mr]\.xchannel\.xv2i\.x(m[1-8]|r[12])\b")
SENSE_RESISTOR = "r.xchannel.xv2i.xr2.rbody"
PARTS = re.compile(r"(_thermal|_1overf|\.1overf|\.id|\.rd|\.rs|\.ig\w*)$")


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


def noise_run(corner, folder, code, node):
    """Input-referred noise over the band at one bias node of the ring, by device."""
    name = "noise_" + node.split(".")[-1]
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "noise v(%s) vsensor dec 40 %g %g 1" % (node, BAND[0], BAND[1]),
        "setplot noise2",
        "print all",
        ".endc",
    ]) + "\n"
    body = testbench(corner.vdd, 0.3, code, small_signal=True) + control
    log = run(deck(corner, "* Talvik control-current noise", body), folder, name)
    totals = {}
    for line in log.splitlines():
        found = re.match(r"^inoise_total(\S*)\s*=\s*(\S+)$", line.strip())
        if found:
            totals[found.group(1).lstrip("._")] = float(found.group(2))
    if "" not in totals:
        raise SimulationError("no integrated input noise in %s" % name)
    return totals


def group_noise(totals, pattern):
    """Input-referred noise of the devices whose names match, summed in power."""
    return math.sqrt(sum(value ** 2 for key, value in totals.items()
                         if key and not PARTS.search(key) and pattern.search(key)))


def main(run_folder, output):
    run_folder = Path(run_folder).resolve()
    corner = Corner(run_folder / "header.spice", run_folder / "cells.spice", 1.8, 27, "tt")
    code, inputs, frequencies = read_tuning(run_folder / "command.log")
    slope = np.polyfit(inputs, frequencies, 1)[0] / measure.SAMPLE_RATE
    folder = run_folder / "budget"

    nmos = noise_run(corner, folder, code, NMOS_GATE)
    pmos = noise_run(corner, folder, code, PMOS_GATE)
    if not nmos.get(SENSE_RESISTOR, 0) > 0:
        raise SimulationError("the 50 kohm poly resistor (%s) shows no noise" % SENSE_RESISTOR)

    # Both bias nodes move the frequency, each through half of every period
    signal = FULL_SCALE * TONE / math.sqrt(2)
    noise = (nmos[""] + pmos[""]) / 2
    network = group_noise(nmos, INPUT_NETWORK)
    if not network > 0:
        raise SimulationError("no input network devices among the noise contributions")
    rows = [
        ("quantization", quantization_db(slope), "79", "first-order shaping of a one-count step, tuning bench gain"),
        ("tuning nonlinearity", distortion_db(inputs, frequencies), "53 to 60",
         "cubic fitted to the nine tuning points"),
        ("control-current noise and jitter", 20 * math.log10(signal / noise), "60 and 79",
         "estimate from .noise at both ring bias nodes, 1/f included"),
        ("input network", 20 * math.log10(signal / network), "80",
         "estimate from .noise: sensor resistor and V-to-I devices"),
    ]
    total = power_sum_db([row[1] for row in rows[:3]])
    print("noise runs: %s, %s" % (folder / "noise_isig.log", folder / "noise_vpb.log"))
    write(output, rows, total, code, nmos, SENSE_RESISTOR, run_folder.relative_to(ROOT))


def write(output, rows, total, code, nmos, resistor, run_folder):
    lines = [
        "Error budget",
        "============",
        "",
        "We set each error term against the -6 dBFS, 1 kHz tone in the 10 kHz band (31 Hz to 10 kHz).",
        "The figures come from the schematic at the typical corner, trim code %d. ``make budget`` made" % code,
        "them from the tuning bench run in ``%s`` and two .noise runs at 0.3 V in its" % run_folder,
        "``budget`` folder, one at each ring bias node. ngspice has no periodic noise analysis, so the",
        "noise rows are estimates from .noise with the ring held at its operating point. The input",
        "network is part of the control-current noise row as well, so the total sums the first three",
        "rows. The planned column is the plan's estimate at +-25 MHz.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - term",
        "     - SNR (dB)",
        "     - planned (dB)",
        "     - basis",
    ]
    for name, value, planned, basis in rows:
        lines += ["   * - %s" % name, "     - %.1f" % value, "     - %s" % planned, "     - %s" % basis]
    lines += ["   * - total", "     - %.1f" % total, "     - 52", "     - power sum of the first three rows", "",
              "The 50 kohm poly resistor (``%s``) contributes %.3g V rms, input-referred, in the"
              % (resistor, nmos[resistor]),
              "same run, so it makes noise there.", ""]
    Path(output).write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (SimulationError, measure.MeasurementError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
