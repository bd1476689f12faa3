import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spectrum
from .measure import MeasurementError
from .ngspice import ROOT, SimulationError

SOURCES = (ROOT / "rtl" / "talvik_counter.sv",
           ROOT / "model" / "talvik_oscillator.sv",
           ROOT / "model" / "talvik_channel_model.sv")
TOP = "talvik_channel_model"
ZERO_INPUT = 0.3

# Corners of the 1/f sources, one a decade, and the seeds; the model's defaults are the same
FLICKER_LOWEST = 1.0
FLICKER_DECADES = 6
WHITE_SEED = 1
FLICKER_SEED = 2


@dataclass
class Fit:
    centre: float             # Hz at 0.3 V, from the trim
    linear: float             # Hz/V
    quadratic: float          # Hz/V^2
    cubic: float              # Hz/V^3
    white_density: float = 0.0  # Hz^2/Hz, one-sided
    flicker: float = 0.0        # Hz^2, K of the density K/f

    def describe(self):
        return ("f0 %.4f MHz, linear %.4f MHz/V, quadratic %.4f MHz/V2, cubic %.4f MHz/V3, "
                "white %.4g Hz2/Hz, 1/f coefficient %.4g Hz2"
                % (self.centre / 1e6, self.linear / 1e6, self.quadratic / 1e6, self.cubic / 1e6,
                   self.white_density, self.flicker))


def fit_tuning(inputs, frequencies, centre):
    """Cubic in (vin - 0.3 V) through the trimmed zero-input frequency, least squares over the points."""
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    deviation = inputs - ZERO_INPUT
    used = np.abs(deviation) > 1e-9
    if inputs.shape != frequencies.shape or np.count_nonzero(used) < 3:
        raise MeasurementError("a cubic fit needs at least three tuning points away from %g V" % ZERO_INPUT)
    if not (np.all(np.isfinite(frequencies)) and math.isfinite(centre) and centre > 0):
        raise MeasurementError("tuning points or zero-input frequency are not finite")
    u = deviation[used]
    basis = np.column_stack([u, u ** 2, u ** 3])
    (linear, quadratic, cubic), *_ = np.linalg.lstsq(basis, frequencies[used] - centre, rcond=None)
    if not linear > 0:
        raise MeasurementError("the fitted tuning slope is %.4g Hz/V, not positive" % linear)
    return Fit(centre, linear, quadratic, cubic)


def flicker_share(band=spectrum.BAND, lowest=FLICKER_LOWEST, decades=FLICKER_DECADES):
    """In-band power of the model's 1/f sources for K = 1, each a Lorentzian of variance ln(10)."""
    low, high = band
    return sum(math.log(10) * 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))
               for corner in lowest * 10.0 ** np.arange(decades))


def with_noise(fit, flicker_volts, thermal_volts, band=spectrum.BAND):
    """The fit with frequency noise from the .noise estimate, input-referred in V rms over the band.

    The tuning slope at 0.3 V turns volts into hertz. The white density spreads the thermal part
    evenly over the band, and the 1/f coefficient is set so that the model's sources hold the
    flicker part within the band.
    """
    for value in (flicker_volts, thermal_volts):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError("noise estimate %r V is not a finite non-negative value" % value)
    white = (fit.linear * thermal_volts) ** 2 / (band[1] - band[0])
    flicker = (fit.linear * flicker_volts) ** 2 / flicker_share(band)
    return Fit(fit.centre, fit.linear, fit.quadratic, fit.cubic, white, flicker)


def build(folder, fit, name=TOP, flicker_lowest=FLICKER_LOWEST, flicker_decades=FLICKER_DECADES):
    """Compile the channel model with the fit as parameters of its top."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise SimulationError("missing model source %s" % source)
    values = {"CENTRE": fit.centre, "LINEAR": fit.linear, "QUADRATIC": fit.quadratic, "CUBIC": fit.cubic,
              "WHITE_DENSITY": fit.white_density, "FLICKER": fit.flicker, "FLICKER_LOWEST": flicker_lowest}
    values = {key: float(value) for key, value in values.items()}
    values.update(FLICKER_DECADES=flicker_decades, WHITE_SEED=WHITE_SEED, FLICKER_SEED=FLICKER_SEED)
    vvp = folder / (name + ".vvp")
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp)]
    command += ["-P%s.%s=%s" % (TOP, key, "%.17g" % value if isinstance(value, float) else "%d" % value)
                for key, value in values.items()]
    command += [str(source) for source in SOURCES]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise SimulationError("iverilog could not build the model: %s" % result.stdout.strip()[:400])

    # iverilog takes a -P value that it cannot parse as zero, so the model's own report is compared
    result = subprocess.run(["vvp", "-n", str(vvp), "+samples=0"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    _compare(reported(result.stdout, "parameters"), values, vvp)
    return vvp


def reported(log, prefix):
    """Names and values that the model printed on its lines that begin with prefix."""
    fields = []
    for line in log.splitlines():
        if line.startswith(prefix + " "):
            fields += line.split()[1:]
    return dict(zip(fields[::2], fields[1::2]))


def _compare(found, wanted, vvp):
    for key, value in wanted.items():
        try:
            same = math.isclose(float(found[key]), value, rel_tol=1e-12, abs_tol=1e-300)
        except (KeyError, ValueError):
            same = False
        if not same:
            raise SimulationError("model %s took %s = %s, %r was asked for" % (vvp, key, found.get(key), value))


def read_record(path, samples):
    """A record written by the model: exactly `samples` whole counts from 0 to 63."""
    counts = spectrum.read_counts(path)
    if counts.size != samples:
        raise MeasurementError("%s holds %d counts, %d expected" % (path, counts.size, samples))
    if np.any(counts != np.round(counts)) or counts.min() < 0 or counts.max() > 63:
        raise MeasurementError("%s holds values that are not 6-bit counts" % path)
    return counts.astype(int)


def run_record(vvp, folder, name, samples, offset=ZERO_INPUT, amplitude=0.0, tone=1e3, white=True):
    """Run the model for `samples` valid counts and return them."""
    folder = Path(folder)
    path = folder / (name + ".txt")
    if path.exists():
        path.unlink()
    settings = {"offset": float(offset), "amplitude": float(amplitude), "tone": float(tone),
                "samples": int(samples), "white": int(bool(white))}
    command = ["vvp", "-n", str(vvp)] + ["+%s=%.17g" % (key, value) for key, value in settings.items()]
    command += ["+counts=%s" % path]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / (name + ".log")).write_text(result.stdout)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise SimulationError("model run %s failed (exit %d): %s"
                              % (name, result.returncode, "; ".join(errors[:3]) or "no message"))
    _compare(reported(result.stdout, "settings"), settings, vvp)
    return read_record(path, samples)
