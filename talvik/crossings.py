import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

from .ngspice import ROOT, drawn_view

# The corners that the specification's ranges allow beyond the three sign-off corners
CROSSINGS = [
    {"name": "ss_cold_high_supply", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high",
     "about": "slow devices at -40 C and the highest supply"},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 105, "res": "low", "cap": "low",
     "about": "fast devices at 105 C and the lowest supply"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.98, "temp": 105, "res": "high", "cap": "high",
     "about": "fast devices against high resistors and capacitors, which sets the smallest deviation"},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low",
     "about": "slow devices against low resistors and capacitors, which sets the highest frequency"},
]

# Each block's shortest bench: V2I and bias (loop, mirror, startup), core (tuning, which trims first)
BENCHES = ["loop", "mirror", "startup", "tuning"]

# The counter holds 64 counts a sample, so the oscillator must stay below 131 MHz with margin
CEILING_ROW = {"name": "ceiling", "figure": "tuning.top_frequency_mhz", "max": 125.0, "unit": "MHz",
               "about": "highest frequency of the tuning sweep after trim"}

# The mirror's own share of the nonlinearity row
MIRROR_ROW = {"name": "mirror", "figure": "mirror.mirror_nonlinearity_pct", "max": 0.05, "unit": "%",
              "about": "V-to-I mirror's copy current from its best-fit line, of the span (the share allotted to it)"}

KEPT = ("name", "figure", "min", "max", "unit", "at", "about", "stretch")


def value(item):
    if isinstance(item, str):
        return '"%s"' % item
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[%s]" % ", ".join(value(each) for each in item)
    if isinstance(item, dict):
        return "{%s}" % ", ".join("%s = %s" % (key, value(each)) for key, each in item.items())
    return repr(item)


def table(name, entries):
    return "".join("[[%s]]\n%s\n" % (name, "".join("%s = %s\n" % (key, value(each))
                                                  for key, each in entry.items())) for entry in entries)


def configuration():
    """The project's own benches and cells at the crossing corners, held to the locked rows."""
    limits = tomllib.loads((ROOT / "signoff" / "talvik.limits.toml").read_text())
    rows = [{key: row[key] for key in KEPT if key in row} for row in limits["spec"]
            if row["figure"].split(".")[0] in BENCHES]
    own = (ROOT / "signoff" / "talvik.toml").read_text()
    own = re.sub(r'^include = .*\n', "", own, flags=re.M)
    own = re.sub(r"^# PLANTED FAULTS.*", "", own, flags=re.M | re.S)
    own = re.sub(r"^\[\[goal\]\]\n(\w+ = .*\n)*", "", own, flags=re.M)
    corners = [{key: each for key, each in crossing.items() if key != "about"} for crossing in CROSSINGS]
    return ('kind = "models"\nkit = "sky130"\n\n[models]\nno_liberty = "crossing runs of the channel\'s own benches"\n\n'
            + table("corner", corners) + table("spec", rows + [CEILING_ROW, MIRROR_ROW]) + own)


def markdown_rows(text):
    rows = [line.strip().strip("|").split("|") for line in text.splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise RuntimeError("no result table")
    return [[cell.strip() for cell in row] for row in rows[:1] + rows[2:]]


def figures(folder):
    """Every value that signoff recorded, by row and crossing, in the order of its table."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RuntimeError("no %s" % path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:4] != ["row", "where", "value", "unit"]:
        raise RuntimeError("unreadable header in %s" % path)
    values = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) < 4:
            raise RuntimeError("unreadable line in %s: %s" % (path, line))
        float(cells[2])
        values.append(cells[:4])
    if not values:
        raise RuntimeError("no values in %s" % path)
    return values


TRIM = re.compile(r"^trim_code = (\d+)$", re.M)
CENTRE = re.compile(r"^vin 0\.30 V: (\S+) MHz$", re.M)


def trims(folder):
    """Trim code and the zero-input frequency at it, from each crossing's tuning log."""
    found = {}
    for crossing in CROSSINGS:
        log = Path(folder) / "spec" / "tuning" / crossing["name"] / "command.log"
        text = log.read_text() if log.is_file() else ""
        code, centre = TRIM.search(text), CENTRE.search(text)
        if not (code and centre):
            raise RuntimeError("no trim code or 0.3 V frequency in %s" % log)
        found[crossing["name"]] = (int(code.group(1)), float(centre.group(1)))
    return found


def view(folder):
    """How the drawn cells were simulated, from the cells of every crossing's tuning run."""
    cells = [Path(folder) / "spec" / "tuning" / crossing["name"] / "cells.spice" for crossing in CROSSINGS]
    for path in cells:
        if not path.is_file():
            raise RuntimeError("no %s" % path)
    if drawn_view(cells) == "extracted":
        return ("The input block (bias and V-to-I converter) and the oscillator core are simulated from "
                "their extractions.")
    return "The figures come from the schematics."


def write(output, rows, folder, status):
    lines = [
        "Crossings",
        "=========",
        "",
        "We ran each block's shortest bench once at the corners that the specification's supply,",
        "temperature and process ranges allow beyond the three sign-off corners. ``make crossings``",
        "made this page on %s from ``signoff sim`` of the benches %s in ``%s``."
        % (date.today().isoformat(), ", ".join(BENCHES), folder.relative_to(ROOT)),
        view(folder) + " The runs are not part of CI.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - process",
        "     - supply (V)",
        "     - temperature (C)",
        "     - resistors and capacitors",
        "     - why",
    ]
    for crossing in CROSSINGS:
        lines += ["   * - %s" % crossing["name"], "     - %s" % crossing["process"], "     - %g" % crossing["vdd"],
                  "     - %g" % crossing["temp"], "     - %s" % crossing["res"], "     - %s" % crossing["about"]]
    lines += ["", "Every figure, as signoff judged it against the specification's rows. The ceiling row is the",
              "counter's range with margin, and the mirror row is the share of the nonlinearity allotted to the",
              "V-to-I mirror. signoff's status column says \"on the schematic\" for every bench run, whatever",
              "the cells, so the view above is read from the runs' cells files.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines += ["   * - %s" % row[0]] + ["     - %s" % cell for cell in row[1:]]
    lines += ["", "Every value that the benches printed for those rows, by crossing. The trim code and the",
              "zero-input frequency come from the tuning bench's own trim. Each start-up value is the worst of",
              "0.1 and 0.5 V of input at code 0, code 31 and the trimmed code.", "", ".. list-table::",
              "   :header-rows: 1", "", "   * - row", "     - where", "     - value", "     - unit"]
    for name, code_frequency in trims(folder).items():
        lines += ["   * - trim code, 0.3 V frequency", "     - %s" % name,
                  "     - %d, %.3f" % code_frequency, "     - code, MHz"]
    for row in figures(folder):
        lines += ["   * - %s" % row[0]] + ["     - %s" % cell for cell in row[1:]]
    lines += ["", "signoff sim exited %d." % status, ""]
    Path(output).write_text("\n".join(lines))


def main(output, jobs="4"):
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(configuration())
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT))] + BENCHES
                            + ["-j", str(jobs), "--samples", "0", "--out", str((folder / "run").relative_to(ROOT))],
                            cwd=ROOT, stdin=subprocess.DEVNULL)
    report = folder / "run" / "spec" / "table.md"
    if not report.is_file():
        print("error: signoff sim left no %s (exit %d)" % (report, result.returncode), file=sys.stderr)
        return 1
    write(output, markdown_rows(report.read_text()), folder / "run", result.returncode)
    print("wrote %s; signoff sim exited %d" % (output, result.returncode))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
