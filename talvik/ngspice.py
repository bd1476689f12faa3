import os
import sys
import warnings
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines of ngspice's log that void a run
FATAL = re.compile(r"^(error|.*\berror:|.*\bfatal\b|.*simulation\(s\) aborted|.*doAnalyses: "
                   r"|.*mismatched XSPICE/co-simulator|.*non-existent node)", re.IGNORECASE)

# Icarus cannot step back when ngspice rejects a time step after an event, so its shim reports
# the rejected step and holds the Verilog time until ngspice catches up. Such lines are counted
# by the channel bench instead of voiding the run.
TIME_REVERSAL = re.compile(r"^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$")


class SimulationError(RuntimeError):
    pass


class Corner:
    """Models and conditions of one sign-off run, read from the tool's environment."""

    def __init__(self, header, netlist, vdd, temp, name="tt"):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.name = name

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"],
                   os.environ.get("SIGNOFF_CORNER", "tt"))

    def header_text(self, vdd=None, temp=None):
        """The corner's model header, with supply and temperature replaced where given."""
        lines = []
        for line in self.header.read_text().splitlines():
            low = line.strip().lower()
            if low.startswith(".temp"):
                line = ".temp %g" % (self.temp if temp is None else temp)
            elif low.startswith(".param vdd="):
                line = ".param vdd=%g" % (self.vdd if vdd is None else vdd)
            lines.append(line)
        return "\n".join(lines) + "\n"


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def project_includes():
    """The channel level above the leaves, and the kit cells that load the buffer.

    talvik_core is a leaf that signoff hands over, extracted or as its LVS source, so
    spice/talvik_core.spice is never included here.
    """
    files = [ROOT / "spice" / "talvik_channel.spice",
             ROOT / "build" / "kit" / "sky130_fd_sc_hd__dfxtp_1.spice",
             ROOT / "build" / "kit" / "sky130_fd_sc_hd__dfxtp_1_clock.spice"]
    for path in files:
        if not path.is_file():
            raise SimulationError("missing %s (run make)" % path)
    return "".join(".include %s\n" % path for path in files)


def run(deck, folder, name):
    """Run one deck in batch mode, one thread, and fail on any error in its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / (name + ".sp")
    log_path = folder / (name + ".log")
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # Outside signoff the kit's compatibility mode must be set here, or folded devices bin on their total width
    if not env.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                            cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    bad = [line for line in (log + result.stdout).splitlines()
           if FATAL.match(line.strip()) and not TIME_REVERSAL.match(line.strip())]
    if result.returncode != 0 or bad:
        raise SimulationError("%s failed (exit %d): %s; see %s"
                              % (name, result.returncode, "; ".join(bad[:3]) or "no message", log_path))
    return log


def read_table(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError("no data in %s" % path)
    with path.open() as handle:
        names = handle.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError("garbled data in %s: %s" % (path, error)) from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError("garbled data in %s: %d names, %s values"
                              % (path, len(names), data.shape))
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


# The project's drawn cells, and the mark that an extraction leaves in a run's cells file
DRAWN = ("talvik_input", "talvik_core")


def drawn_view(cells_files):
    """'extracted' when every run simulated each drawn cell that its cells file holds from an
    extraction, 'schematic' when none did, and an error for a mix or a file that holds neither.

    The channel's runs hold both cells; the drawn core's own bench holds the core alone.
    """
    marks = set()
    for path in cells_files:
        text = Path(path).read_text()
        held = [cell for cell in DRAWN if re.search(r"^(\.subckt|\*) %s\b" % cell, text, re.M | re.I)]
        if not held:
            raise SimulationError("%s holds neither %s" % (path, " nor ".join(DRAWN)))
        marks |= {("%s, extracted by" % cell) in text for cell in held}
    if marks == {True}:
        return "extracted"
    if marks == {False}:
        return "schematic"
    raise SimulationError("the runs mix extracted and schematic cells: %s" % ", ".join(map(str, cells_files)))


def parallel(function, arguments, jobs=None):
    """Map over independent simulations, each one ngspice process of one thread."""
    jobs = jobs or int(os.environ.get("TALVIK_JOBS", "3"))
    arguments = list(arguments)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(arguments)))) as pool:
        return list(pool.map(function, arguments))


def bench_main(function):
    """Run a command bench, turning a failed simulation or measurement into a message and exit 1."""
    from .measure import MeasurementError

    try:
        function()
    except (SimulationError, MeasurementError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0
