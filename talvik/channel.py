import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure
from .core import clock_loads, ring_start_nodes, trim_drives
from .ngspice import ROOT, TIME_REVERSAL, SimulationError, parallel, project_includes, read_table, run
from .trim import HIGH_CODE, LOW_CODE, TARGET, trim_search

COUNTER_VVP = ROOT / "build" / "rtl" / "talvik_counter_cosim.vvp"
COUNTER_HARNESS = ROOT / "benches" / "counter_cosim.spice"
COUNTER_TOP = "talvik_counter_cosim"

FREQUENCY_STOP = 0.8e-6
CLOCK_LOAD = "sky130_fd_sc_hd__dfxtp_1_clock"
RESET_RELEASE = 1.0e-6
FIRST_SAMPLE = 1.1e-6
SAMPLES = 36
TUNING_INPUTS = np.linspace(0.1, 0.5, 9)
REFERENCE = 4.8e-6

# Start-up from a supply ramp at both ends of the input: the ring is slowest at the lowest input,
# and the op-amp's output has furthest to rise at the highest. A run that is not steady by its end
# is repeated four times longer, so a slow start still gets a figure.
STARTUP_INPUTS = (0.1, 0.5)
STARTUP_RISE = 100e-9
STARTUP_STOPS = (1.2e-6, 4.8e-6)


def ring_start(netlist):
    """Ring nodes forced to opposite rails at the start, so the ring never waits at its midpoint."""
    return tuple("xchannel." + node for node in ring_start_nodes(netlist))


def testbench(vdd, vin, code, small_signal=False, load="sky130_fd_sc_hd__dfxtp_1", rise=None):
    """Channel with its bench sources and its counter load.

    The load is the counter's seven flops, or with load=CLOCK_LOAD only their clock-net
    transistors, which frequency runs may use (they give the same frequency within 0.05 %).
    With a rise time the supply, the reference and the high trim pins ramp up together from 0.
    """
    if rise is None:
        supply, reference = "dc %g" % vdd, "dc %g" % REFERENCE
    else:
        supply, reference = "pwl(0 0 %g %g)" % (rise, vdd), "pwl(0 0 %g %g)" % (rise, REFERENCE)
    lines = [
        "* SUPPLY",
        "vsupply vdda 0 %s" % supply,
        "",
        "* SENSOR BEHIND 10 KOHM",
        "vsensor sensor 0 dc %g%s" % (vin, " ac 1" if small_signal else ""),
        "rsensor sensor vin 10k",
        "",
        "* REFERENCE CURRENT WITH FINITE OUTPUT RESISTANCE",
        "iref ibias 0 %s" % reference,
        "rref ibias 0 10meg",
        "",
        "* TRIM CODE",
    ]
    lines += trim_drives(vdd, code, rise)
    lines += [
        "",
        "xchannel vdda 0 vin ibias trim0 trim1 trim2 trim3 trim4 clk_vco talvik_channel",
        "",
        "* COUNTER CLOCK PINS",
    ]
    lines += clock_loads("clk_vco", load=load)
    return "\n".join(lines) + "\n"


def deck(corner, title, body, vdd=None, temp=None):
    """Deck around a channel testbench, with the ring started from a known state."""
    first, second = ring_start(corner.netlist)
    start = ".ic v(%s)=0 v(%s)=%g\n" % (first, second, corner.vdd if vdd is None else vdd)
    return ("%s\n" % title + corner.header_text(vdd=vdd, temp=temp)
            + ".include %s\n" % corner.netlist + project_includes() + body + start + ".end\n")


def window(expected=None):
    """Transient length for one frequency run: 0.8 us, or 33 periods at 90 % of an expected frequency."""
    if expected is None or not expected > 0:
        return FREQUENCY_STOP
    return min(FREQUENCY_STOP, measure.SETTLE + (measure.MIN_PERIODS + 3) / (0.9 * expected))


def oscillator_frequency(corner, folder, vin, code, vdd=None, temp=None, expected=None, load=CLOCK_LOAD):
    """Buffer output frequency for one input and trim code, from a transient.

    A slow case that shows fewer than 30 periods in its window is run once more, long enough
    for 34 periods at the frequency the first run showed.
    """
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    name = "osc_vin%.3f_code%02d_t%g_v%g%s" % (vin, code, temp, vdd, "" if load == CLOCK_LOAD else "_cells")
    time, clock = _clock(corner, folder, name, vin, code, vdd, temp, window(expected), load)
    stop = measure.longer_stop(time, clock, vdd / 2)
    if stop is not None:
        time, clock = _clock(corner, folder, name + "_long", vin, code, vdd, temp, stop, load)
    return measure.frequency(time, clock, vdd / 2)


def tuning_point(corner, folder, vin, code, trimmed):
    """Frequency at one input and the trimmed code. Above zero input the trimmed frequency is a
    floor that sizes the window."""
    return oscillator_frequency(corner, folder, vin, code, expected=trimmed if vin > 0.3 else None)


def _clock_control(name, stop, tran_flags=""):
    """Control block of a transient that writes the buffer output to NAME.txt."""
    # The 0.1 ns largest step is kept because a 1 ns one read 1.35 % low at 80 MHz
    return "\n".join([
        ".control",
        "set num_threads=1",
        "save v(clk_vco)",
        "tran 0.1n %g%s" % (stop, tran_flags),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s.txt v(clk_vco)" % name,
        ".endc",
    ]) + "\n"


def _clock_run(text, folder, name):
    run(text, folder, name)
    table = read_table(Path(folder) / (name + ".txt"))
    return table["time"], table["v(clk_vco)"]


def _clock(corner, folder, name, vin, code, vdd, temp, stop, load):
    control = ".options klu\n" + _clock_control(name, stop)
    text = deck(corner, "* Talvik oscillator frequency", testbench(vdd, vin, code, load=load) + control,
                vdd=vdd, temp=temp)
    return _clock_run(text, folder, name)


def counter_harness(vvp=COUNTER_VVP, harness=COUNTER_HARNESS):
    """The d_cosim subcircuit with the path of a counter vvp that is known to load.

    d_cosim only warns when Icarus cannot load its vvp, and ngspice then either drives
    zeros or hangs, so the vvp is checked here first. It must exist, hold the wrapper as
    its one root module and run alone (it has no stimulus and ends at time 0).
    """
    vvp = Path(vvp).resolve()
    if not vvp.is_file() or vvp.stat().st_size == 0:
        raise SimulationError("counter vvp %s is missing or empty (run make rtl)" % vvp)
    if '"' in str(vvp):
        raise SimulationError("counter vvp path %s holds a quote" % vvp)
    roots = re.findall(r'^S_\w+ \.scope module, "\w+" "(\w+)" \d+ \d+;$',
                       vvp.read_text(errors="replace"), re.MULTILINE)
    if roots != [COUNTER_TOP]:
        raise SimulationError("counter vvp %s has root modules %s, not %s alone"
                              % (vvp, ", ".join(roots) or "none", COUNTER_TOP))
    result = subprocess.run(["vvp", "-n", str(vvp)], stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        message = result.stdout.strip().splitlines()
        raise SimulationError("counter vvp %s does not load: %s"
                              % (vvp, message[0] if message else "exit %d" % result.returncode))
    text = Path(harness).read_text()
    if "TALVIK_COUNTER_VVP" not in text:
        raise SimulationError("no TALVIK_COUNTER_VVP in %s" % harness)
    return text.replace("TALVIK_COUNTER_VVP", str(vvp))


def conversion(corner, folder, vin, code):
    """Mean count per sample over 32 valid samples of the counter, acting through d_cosim."""
    vdd = corner.vdd
    name = "channel_vin%.3f_code%02d" % (vin, code)
    period = 1.0 / measure.SAMPLE_RATE
    stop = FIRST_SAMPLE + (SAMPLES - 0.5) * period
    bits = " ".join("v(count%d)" % bit for bit in range(6))
    body = testbench(vdd, vin, code) + "\n".join([
        "* SAMPLE CLOCK AND RESET THROUGH 50 OHM",
        "vsample sample_drive 0 pulse(0 %g %g 1n 1n %g %g)"
        % (vdd, FIRST_SAMPLE - 0.5e-9, period / 2 - 1e-9, period),
        "rsample sample_drive clk_sample 50",
        "csample clk_sample 0 5f",
        "vreset reset_drive 0 pwl(0 0 %g 0 %g %g)" % (RESET_RELEASE, RESET_RELEASE + 1e-9, vdd),
        "rreset reset_drive rst_n 50",
        "creset rst_n 0 5f",
        "",
        "xcounter clk_vco clk_sample rst_n count0 count1 count2 count3 count4 count5 valid "
        "talvik_counter_cosim vdd=%g" % vdd,
        "",
        counter_harness(),
        ".options interp klu",
        ".control",
        "set num_threads=1",
        "save v(clk_sample) %s v(valid)" % bits,
        "tran 5n %g 0 0.1n" % stop,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s.txt v(clk_sample) %s v(valid)" % (name, bits),
        ".endc",
    ]) + "\n"
    log = run(deck(corner, "* Talvik channel conversion", body), folder, name)
    reversals = len([line for line in log.splitlines() if TIME_REVERSAL.match(line.strip())])
    table = read_table(Path(folder) / (name + ".txt"))
    edges = measure.crossings(table["time"], table["v(clk_sample)"], vdd / 2)
    edges = edges[edges > RESET_RELEASE]
    if edges.size < SAMPLES:
        raise SimulationError("%d sample clock edges after reset, %d expected" % (edges.size, SAMPLES))
    instants = edges[:SAMPLES] + period / 2 - 20e-9
    words, flags = measure.counts_at(table["time"], [table["v(count%d)" % bit] for bit in range(6)],
                                     table["v(valid)"], instants, vdd / 2)
    return measure.mean_count(words, flags), words, flags, reversals


def trim(corner, folder, vdd=None, temp=None):
    """Trim code for 80 MHz at zero input (0.3 V), and the frequencies it measured.

    Code 31 runs at least near the target wherever a trim can succeed, so its window is sized for
    80 MHz, and a slower case is rerun longer. Once both ends of the range are known, each later
    code's window is sized from the straight line between them.
    """
    seen = {}

    def expected(code):
        if LOW_CODE in seen and HIGH_CODE in seen:
            return seen[LOW_CODE] + (seen[HIGH_CODE] - seen[LOW_CODE]) * (code - LOW_CODE) / (HIGH_CODE - LOW_CODE)
        return TARGET if code == HIGH_CODE else None

    def measure_codes(codes):
        guesses = [expected(code) for code in codes]
        values = parallel(lambda pair: oscillator_frequency(corner, folder, 0.3, pair[0], vdd, temp, pair[1]),
                          list(zip(codes, guesses)))
        seen.update(zip(codes, values))
        return values

    return trim_search(measure_codes)


def _ramp(corner, folder, vin, code, stop):
    name = "startup_vin%.3f_code%02d_%gus" % (vin, code, stop * 1e6)
    # Every source starts at 0 V, so the operating point is skipped and every node starts from ground
    control = _clock_control(name, stop, " uic")
    text = ("* Talvik start-up from a supply ramp\n" + corner.header_text()
            + ".include %s\n" % corner.netlist + project_includes()
            + testbench(corner.vdd, vin, code, rise=STARTUP_RISE) + control + ".end\n")
    return _clock_run(text, folder, name)


def startup(corner, folder, vin, code):
    """Start-up time at one input and trim code from a supply ramp, the steady frequency it is held
    to, and whether the ring reached it.

    The steady frequency comes from a run that starts at its operating point with the same
    sources, so a ring whose frequency still creeps at the end of the ramp run is not read as
    steady. A ring that is not steady by the end of the longest run gets that run's length, which
    is then a lower bound.
    """
    steady = oscillator_frequency(corner, folder, vin, code)
    for stop in STARTUP_STOPS:
        time, clock = _ramp(corner, folder, vin, code, stop)
        try:
            return measure.startup_time(time, clock, corner.vdd / 2, period=1.0 / steady), steady, True
        except measure.MeasurementError:
            continue
    return stop, steady, False
