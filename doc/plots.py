import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talvik import measure, spectrum  # noqa: E402
from talvik.budget import read_tuning  # noqa: E402
from talvik.ngspice import SimulationError, drawn_view  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e79", "ss_cold": "#2e8b57", "ff_hot": "#c0392b"}
TUNING_PNG = "talvik_tuning.png"
SPECTRUM_PNG = "talvik_spectrum.png"
DPI = 100
NONLINEARITY = re.compile(r"^nonlinearity_pct = (\d+\.\d+)$", re.M)

# Where each row's figure comes from. signoff labels every bench run "schematic", so the view is
# kept here, and rows on the extracted cells are checked against their runs' cells files.
VIEWS = {
    "conversion_typical": "extracted",
    "conversion": "extracted",
    "agreement": "model and extracted",
    "logic_bench": "Icarus",
    "setup_slack": "OpenROAD flow",
    "hold_slack": "OpenROAD flow",
    "route_violations": "OpenROAD flow",
    "sndr": "model",
    "sndr_stretch": "model",
    "jitter_snr": "model",
    "f0": "extracted",
    "f0_mismatch": "extracted",
    "deviation": "extracted",
    "nonlinearity": "extracted",
    "gain_drift": "extracted",
    "phase_margin": "extracted",
    "startup": "extracted",
    "supply_current": "extracted",
    "core_f0": "extracted",
    "input_phase_margin": "extracted",
}


class PlotError(RuntimeError):
    pass


def run_label(folder):
    """The run folder from its build directory on, or as given when it lies elsewhere."""
    parts = Path(folder).resolve().parts
    if "build" in parts:
        start = len(parts) - 1 - parts[::-1].index("build")
        return "/".join(parts[start:])
    return str(folder)


def checked_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError("no run folder %s" % folder)
    if not (folder / "spec").is_dir():
        raise PlotError("%s holds no spec folder, so it is not a finished sign-off run" % folder)
    return folder


def limits(name="talvik"):
    path = ROOT / "signoff" / ("%s.limits.toml" % name)
    if not path.is_file():
        raise PlotError("no limits file %s" % path)
    return tomllib.loads(path.read_text())


def read_values(folder):
    """Rows of spec/values.csv as (row, where, value, unit)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError("no %s" % path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise PlotError("unreadable header in %s" % path)
    values = []
    for line in lines[1:]:
        if len(line) < 4:
            raise PlotError("unreadable line in %s: %s" % (path, ",".join(line)))
        try:
            number = float(line[2])
        except ValueError:
            raise PlotError("value %r in %s is not a number" % (line[2], path)) from None
        if not np.isfinite(number):
            raise PlotError("value %r in %s is not finite" % (line[2], path))
        values.append((line[0], line[1], number, line[3]))
    return values


def corner_of(where):
    parts = where.split()
    if not parts or parts[0] not in CORNERS:
        raise PlotError("unknown corner in %r" % where)
    return parts[0]


def cells_view(folder, bench):
    """The view of the drawn cells in every run of the bench (talvik.ngspice.drawn_view)."""
    cells = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise PlotError("no cells file under %s" % (Path(folder) / "spec" / bench))
    try:
        return drawn_view(cells)
    except SimulationError as error:
        raise PlotError("bench %s: %s" % (bench, error)) from None


# TUNING CURVE
def tuning_curves(folder):
    curves = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "tuning" / corner / "command.log"
        if not log.is_file():
            raise PlotError("no tuning log %s" % log)
        try:
            code, inputs, frequencies = read_tuning(log)
        except SimulationError as error:
            raise PlotError(str(error)) from None
        if np.any(np.diff(inputs) <= 0):
            raise PlotError("tuning log %s holds inputs out of order or repeated" % log)
        found = NONLINEARITY.search(log.read_text())
        if not found:
            raise PlotError("tuning log %s prints no nonlinearity_pct" % log)
        curves[corner] = (code, inputs, frequencies, float(found.group(1)))
    return curves


def plot_tuning(folder, output):
    curves = tuning_curves(folder)
    view = cells_view(folder, "tuning")
    limit = next(row["max"] for row in limits()["spec"] if row["name"] == "nonlinearity")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for corner, (code, inputs, frequencies, nonlinearity) in curves.items():
        slope, intercept, residual = measure.line_fit(inputs, frequencies)
        span = abs(slope) * (inputs.max() - inputs.min())
        colour = COLOURS[corner]
        label = "%s, code %d, %.3f %%" % (corner, code, nonlinearity)
        upper.plot(inputs, frequencies / 1e6, "o", color=colour, markersize=4, label=label)
        upper.plot(inputs, (slope * inputs + intercept) / 1e6, "-", color=colour, linewidth=0.8)
        lower.plot(inputs, 100.0 * residual / span, "o-", color=colour, markersize=3, linewidth=0.8)

    upper.axhline(80.0, color="grey", linewidth=0.5, linestyle=":")
    upper.set_ylabel("frequency (MHz)")
    upper.legend(fontsize=7, loc="upper left", title="corner, trim code, nonlinearity", title_fontsize=7)
    upper.set_title("Tuning at each corner, %s cells\nrun %s, tuning bench" % (view, run_label(folder)),
                    fontsize=9)
    lower.axhline(limit, color="grey", linewidth=0.8, linestyle="--", label="limit, %g %% either way" % limit)
    lower.axhline(-limit, color="grey", linewidth=0.8, linestyle="--")
    lower.legend(fontsize=7, loc="lower center")
    lower.set_ylabel("residual (% of span)")
    lower.set_xlabel("sensor voltage vin (V)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
    return save(figure, output, TUNING_PNG)


def save(figure, output, name):
    figure.tight_layout()
    path = Path(output) / name
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return path


# MODEL SPECTRUM
def worst_corner(values):
    """Corner with the lowest SNDR among the sndr row's figures, with that figure."""
    figures = [(value, corner_of(where)) for row, where, value, _ in values if row == "sndr"]
    if not figures:
        raise PlotError("values.csv holds no sndr figure, so the model bench has not run")
    value, corner = min(figures)
    return corner, value


def plot_spectrum(folder, output):
    corner, sndr = worst_corner(read_values(folder))
    record = Path(folder) / "spec" / "model" / corner / "model_counts.txt"
    if not record.is_file():
        raise PlotError("no model record %s" % record)
    try:
        samples = np.asarray(spectrum.read_counts(record), dtype=float)
    except (ValueError, OSError, RuntimeError) as error:
        raise PlotError("model record %s is unreadable: %s" % (record, error)) from None
    if samples.ndim != 1 or samples.size < 1024 or not np.all(np.isfinite(samples)):
        raise PlotError("model record %s holds %d usable samples" % (record, samples.size))

    try:
        frequency, power = spectrum.windowed_spectrum(samples, rate=measure.SAMPLE_RATE)
    except (ValueError, RuntimeError) as error:
        raise PlotError("no spectrum of %s: %s" % (record, error)) from None
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.shape != power.shape or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise PlotError("the spectrum of %s is not a finite curve" % record)
    low, high = spectrum.BAND
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band) or power[band].max() <= 0:
        raise PlotError("the spectrum of %s has no tone in the band" % record)
    tone = np.flatnonzero(band)[np.argmax(power[band])]
    shown = frequency > 0
    relative = 10.0 * np.log10(np.maximum(power[shown], power[tone] * 1e-20) / power[tone])

    figure, axis = plt.subplots(figsize=(6, 4), dpi=DPI)
    axis.semilogx(frequency[shown], relative, color=COLOURS[corner], linewidth=0.5)
    for edge in (low, high):
        axis.axvline(edge, color="grey", linewidth=0.8, linestyle="--")
    axis.set_ylim(-140, 10)
    axis.set_xlim(min(frequency[shown][0], 0.5 * low), frequency[shown][-1])
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("power relative to the tone (dB)", fontsize=8)
    axis.set_title("Output spectrum at %s, the lowest SNDR (%.1f dB), band %g Hz to %g kHz\n"
                   "run %s, model, %d samples" % (corner, sndr, low, high / 1e3, run_label(folder), samples.size),
                   fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    return save(figure, output, SPECTRUM_PNG)


# RESULTS TABLE
def limit_text(row):
    if "min" in row:
        return "at least %g" % row["min"]
    if "max" in row:
        return "at most %g" % row["max"]
    raise PlotError("row %s has no limit" % row["name"])


def statuses(folder, rows):
    """signoff's status of each row, from its table, which lists the rows in the limits file's order."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise PlotError("no %s" % path)
    lines = [line.strip().strip("|").split("|") for line in path.read_text().splitlines()
             if line.startswith("|")][2:]
    if len(lines) != len(rows):
        raise PlotError("%s holds %d rows, the limits file %d" % (path, len(lines), len(rows)))
    found = {}
    for row, cells in zip(rows, lines):
        cells = [cell.strip() for cell in cells]
        if len(cells) != 8 or cells[0] != row.get("about", "") or cells[1] != limit_text(row):
            raise PlotError("%s does not match row %s of the limits file" % (path, row["name"]))
        status = cells[7]
        if status.startswith("met"):
            found[row["name"]] = "yes"
        elif status.startswith("missed"):
            found[row["name"]] = "no"
        elif status.startswith("not measured"):
            found[row["name"]] = "not run"
        else:
            raise PlotError("unknown status %r for row %s in %s" % (status, row["name"], path))
        if row.get("stretch"):
            found[row["name"]] += ", stretch"
    return found


def table(folder):
    """The specification's rows as an rst list-table, with the worst figure at each corner."""
    folder = checked_run(folder)
    values = read_values(folder)
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise PlotError("no %s, so the run did not finish" % report)
    try:
        name = json.loads(report.read_text())["name"]
    except (ValueError, KeyError, TypeError):
        raise PlotError("%s names no configuration" % report) from None
    rows = limits(name)["spec"]
    met = statuses(folder, rows)

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit"] + ["     - %s" % corner for corner in CORNERS] + \
            ["     - view", "     - met"]
    for row in rows:
        if row["name"] not in VIEWS:
            raise PlotError("row %s has no view" % row["name"])
        view = VIEWS[row["name"]]
        figures = [(corner_of(where), value) for each, where, value, _ in values if each == row["name"]]
        if figures and view == "extracted" and cells_view(folder, row["figure"].split(".")[0]) != "extracted":
            raise PlotError("row %s was not simulated on the extracted cells" % row["name"])
        pick = min if "min" in row else max
        cells = []
        for corner in CORNERS:
            here = [value for where, value in figures if where == corner]
            cells.append("%.4g" % pick(here) if here else "")
        if not figures:
            cells[0] = "not run"
        unit = " %s" % row["unit"] if row.get("unit") else ""
        lines += ["   * - %s" % row["name"], "     - %s%s" % (limit_text(row), unit)]
        lines += ["     - %s" % cell if cell else "     -" for cell in cells]
        lines += ["     - %s" % view, "     - %s" % met[row["name"]]]
    return "\n".join(lines) + "\n"


TRIM_CODE = re.compile(r"^trim_code = (\d+)$", re.M)
MEAN_COUNT = re.compile(r"^vin (\d\.\d+) V: mean (\d+\.\d+) count over 32 valid samples", re.M)
CALIBRATION = re.compile(r"^calibration: gain (\d+\.\d+) count/V, offset (-?\d+\.\d+) count at 27 C$", re.M)
MARGIN = re.compile(r"^phase_margin_deg = (\S+)$", re.M)


def log_text(folder, bench, run, name="command.log"):
    path = Path(folder) / "spec" / bench / run / name
    if not path.is_file():
        raise PlotError("no %s" % path)
    return path, path.read_text()


def search(pattern, path, text):
    found = pattern.findall(text)
    if not found:
        raise PlotError("%s prints no %s" % (path, pattern.pattern))
    return found


def details(folder):
    """Trim, counts, calibration and both loops' margins at each corner, as an rst list-table."""
    folder = checked_run(folder)
    rows = {"trim code": [], "trim codes of the seeds": [], "mean count at 0.1, 0.3, 0.5 V": [],
            "calibration gain (count/V) and offset (count) at 27 C": [],
            "op-amp loop margin, worst of 0.1 and 0.5 V (deg)": [],
            "cascode amplifier loop margin, worst of 0.1 and 0.5 V (deg)": []}
    for corner in CORNERS:
        path, text = log_text(folder, "trim", corner)
        rows["trim code"].append(search(TRIM_CODE, path, text)[-1])

        seeds = sorted((Path(folder) / "spec" / "trim").glob("%s_sample_*" % corner))
        if not seeds:
            raise PlotError("no mismatch runs of the trim bench at %s" % corner)
        codes = [int(search(TRIM_CODE, *log_text(folder, "trim", seed.name))[-1]) for seed in seeds]
        rows["trim codes of the seeds"].append("%d to %d (%d seeds)" % (min(codes), max(codes), len(codes)))

        path, text = log_text(folder, "channel", corner)
        means = dict(search(MEAN_COUNT, path, text))
        if sorted(means) != ["0.1", "0.3", "0.5"]:
            raise PlotError("%s holds means at %s V, not at 0.1, 0.3 and 0.5 V" % (path, ", ".join(sorted(means))))
        rows["mean count at 0.1, 0.3, 0.5 V"].append(", ".join(means[vin] for vin in ("0.1", "0.3", "0.5")))

        path, text = log_text(folder, "drift", corner)
        gain, offset = search(CALIBRATION, path, text)[-1]
        rows["calibration gain (count/V) and offset (count) at 27 C"].append("%s, %s" % (gain, offset))

        # The loop bench prints the op-amp's margin first and the cascode amplifier's second
        margins = []
        for vin in ("0.1", "0.5"):
            path, text = log_text(folder, "loop", "%s_vin_%s" % (corner, vin), "run.log")
            found = [float(value) for value in search(MARGIN, path, text)]
            if len(found) != 2:
                raise PlotError("%s prints %d phase margins, two expected" % (path, len(found)))
            margins.append(found)
        rows["op-amp loop margin, worst of 0.1 and 0.5 V (deg)"].append("%.1f" % min(m[0] for m in margins))
        rows["cascode amplifier loop margin, worst of 0.1 and 0.5 V (deg)"].append("%.1f" % min(m[1] for m in margins))

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure"] + ["     - %s" % corner for corner in CORNERS]
    for name, cells in rows.items():
        lines += ["   * - %s" % name] + ["     - %s" % cell for cell in cells]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and results table from a sign-off run.")
    parser.add_argument("run", help="finished run folder, such as build/signoff/talvik")
    parser.add_argument("--table", action="store_true", help="print the results table in rst and plot nothing")
    parser.add_argument("--details", action="store_true",
                        help="print the trim, count, calibration and loop figures in rst and plot nothing")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder for the PNGs")
    options = parser.parse_args(arguments)

    if options.table or options.details:
        try:
            sys.stdout.write(table(options.run) if options.table else details(options.run))
        except PlotError as error:
            print("plots: %s" % error, file=sys.stderr)
            return 1
        return 0

    try:
        folder = checked_run(options.run)
    except PlotError as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    failed = 0
    for plot in (plot_tuning, plot_spectrum):
        try:
            print("wrote %s" % plot(folder, options.output))
        except PlotError as error:
            print("plots: %s" % error, file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
