import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
OWN_FILES = ("flow.log", "timing_*", "routing.*", "final_drc.rpt")
DERATES = {"early": 0.95, "late": 1.05}

# One session for each corner, holding only that corner's Liberty, because a session with both
# corners mixes their clock latencies.
TIMING_TCL = r"""
read_liberty $::env(TALVIK_LIB)
read_db $::env(TALVIK_RESULTS)/6_final.odb
read_sdc $::env(TALVIK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TALVIK_RESULTS)/6_final.spef
write_sdc -no_timestamp $::env(TALVIK_SDC_READ)

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
puts $problems
puts "setup_problems = [expr {$problems eq "" ? 0 : [llength [split $problems \n]]}]"

# PARASITICS
# Drivers with no load (unused sums, tie and dummy clock loads) have no wire and stay unannotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set loaded 0
foreach line [split $annotation \n] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    set net [get_nets -quiet -of_objects $pin]
  } elseif {[get_ports -quiet $name] ne ""} {
    set net [get_nets -quiet $name]
  } else {
    error "unknown unannotated driver $name"
  }
  if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    incr loaded
  }
}
puts "unannotated_loaded = $loaded"

# SLACK
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
"""

ROUTING_TCL = r"""
read_db $::env(TALVIK_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(TALVIK_DRC)
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} { error "check_drc left no DRC marker category" }
puts "drc_markers = [$category getMarkerCount]"
puts "antenna_nets = [check_antennas]"
"""


class FlowError(Exception):
    pass


def tail(path, count=20):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-count:])
    except OSError:
        return "(no log)"


def make(folder, environment, *targets, log=None):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % folder, *targets]
    if log is None:
        return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=folder, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT)


def flow_variables(folder, environment, names):
    result = make(folder, environment, *("print-%s" % name for name in names))
    if result.returncode != 0:
        raise FlowError("the flow could not print its settings: %s" % result.stderr.strip())
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError("the flow gives no value for %s" % name)
    return values


def openroad(folder, name, script, environment):
    script_path = folder / ("%s.tcl" % name)
    log_path = folder / ("%s.log" % name)
    script_path.write_text(script)
    with open(log_path, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script_path)],
                                cwd=folder, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError("openroad failed in %s (exit %d):\n%s"
                        % (log_path, result.returncode, tail(log_path)))
    return text


def figure(text, name, source, kind=float):
    found = re.findall(r"^%s = (\S+)\s*$" % name, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("%s has %d lines '%s = ...', expected one" % (source, len(found), name))
    try:
        value = kind(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError("%s: cannot read '%s = %s'" % (source, name, found[0]))
    return value


def check_derates(path):
    text = path.read_text() if path.exists() else ""
    for edge, factor in DERATES.items():
        found = re.findall(r"^set_timing_derate -%s ([0-9.]+)$" % edge, text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - factor) > 1e-6:
            raise FlowError("%s: the %s derate is not %.2f as read by the timer" % (path, edge, factor))


def slack(text, name, source):
    value = figure(text, name, source)
    if abs(value) > 1e6:
        raise FlowError("%s: %s is %g, so no path was timed" % (source, name, value))
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    for pattern in OWN_FILES:
        for path in folder.glob(pattern):
            path.unlink()

    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("NUM_CORES", "1")
    # Yosys's abc hangs under a long TMPDIR.
    environment["TMPDIR"] = "/tmp"

    # STOCK FLOW
    log = folder / "flow.log"
    if make(folder, environment, "finish", log=log).returncode != 0:
        raise FlowError("the flow failed, see %s:\n%s" % (log, tail(log)))

    settings = flow_variables(folder, environment,
                              ["RESULTS_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(settings["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        path = results / name
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError("the flow left no %s" % path)

    environment["TALVIK_RESULTS"] = str(results)
    environment["TALVIK_SDC"] = settings["SDC_FILE"]

    # TIMING AT EACH CORNER
    setup = {}
    hold = {}
    for corner in ("slow", "fast"):
        libraries = settings["%s_LIB_FILES" % corner.upper()].split()
        if len(libraries) != 1:
            raise FlowError("corner %s has %d Liberty files, expected one" % (corner, len(libraries)))
        environment["TALVIK_LIB"] = libraries[0]
        environment["TALVIK_SDC_READ"] = str(folder / ("timing_%s.sdc" % corner))
        source = "timing_%s.log" % corner
        text = openroad(folder, "timing_%s" % corner, TIMING_TCL, environment)

        check_derates(Path(environment["TALVIK_SDC_READ"]))
        problems = figure(text, "setup_problems", source, int)
        if problems:
            raise FlowError("%s: check_setup reports %d problems" % (source, problems))
        if figure(text, "unannotated_loaded", source, int):
            raise FlowError("%s: loaded nets without parasitics" % source)
        setup[corner] = slack(text, "setup_slack", source)
        hold[corner] = slack(text, "hold_slack", source)
        print("%s corner (%s): setup %.3f ns, hold %.3f ns"
              % (corner, Path(libraries[0]).name, setup[corner], hold[corner]))

    # ROUTING
    environment["TALVIK_DRC"] = str(folder / "final_drc.rpt")
    text = openroad(folder, "routing", ROUTING_TCL, environment)
    markers = figure(text, "drc_markers", "routing.log", int)
    report = Path(environment["TALVIK_DRC"])
    if not report.is_file():
        raise FlowError("check_drc wrote no %s" % report)
    listed = report.read_text(errors="replace").count("violation type:")
    if listed != markers:
        raise FlowError("%s lists %d violations against %d markers" % (report, listed, markers))
    antennas = figure(text, "antenna_nets", "routing.log", int)
    print("final design: %d DRC markers, %d antenna nets" % (markers, antennas))

    print("setup_slack_ns = %.4f" % min(setup.values()))
    print("hold_slack_ns = %.4f" % min(hold.values()))
    print("route_violations = %d" % (markers + antennas))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
