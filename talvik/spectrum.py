import math
import sys
from pathlib import Path

import numpy as np

from .measure import SAMPLE_RATE, MeasurementError

BAND = (31.0, 10e3)
MIN_BAND_BINS = 64

# Four-term Blackman-Harris, whose main lobe spans four bins either side of the tone
COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


def read_counts(path):
    """Samples of a count record, one a line, with '#' lines taken as comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("no count record at %s" % path)
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError("garbled line %d in %s: %r" % (number, path, text[:40])) from None
        if not math.isfinite(value):
            raise MeasurementError("non-finite value on line %d in %s" % (number, path))
        values.append(value)
    if not values:
        raise MeasurementError("count record %s holds no samples" % path)
    return np.array(values)


def _checked(samples, rate):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError("a record must be one-dimensional")
    if samples.size == 0:
        raise MeasurementError("the record is empty")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds non-finite samples")
    if not rate > 0:
        raise MeasurementError("sample rate must be positive")
    return samples


def window(size):
    phase = 2 * np.pi * np.arange(size) / size
    return sum(((-1) ** index) * value * np.cos(index * phase) for index, value in enumerate(COEFFICIENTS))


def windowed_spectrum(samples, rate=SAMPLE_RATE):
    """One-sided power per bin of the windowed record, in squared sample units.

    The scaling makes the bins of a sine's main lobe add up to its mean square, A^2 / 2. DC is
    removed as the window sees it (the weighted mean), because the plain mean of a record with a
    partial cycle of a tone leaves a constant that the main lobe spreads over bins 1 to 3.
    """
    samples = _checked(samples, rate)
    weights = window(samples.size)
    level = np.sum(weights * samples) / np.sum(weights)
    transform = np.fft.rfft((samples - level) * weights)
    power = np.abs(transform) ** 2 / (samples.size * np.sum(weights ** 2))
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(samples.size, 1.0 / rate), power


def _band(frequency, band):
    low, high = band
    if not 0 < low < high:
        raise MeasurementError("band %r is not a rising pair of positive frequencies" % (band,))
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < MIN_BAND_BINS:
        raise MeasurementError("the record is too short: %d bins from %g to %g Hz, at least %d needed"
                               % (np.count_nonzero(chosen), low, high, MIN_BAND_BINS))
    return chosen


def tone_lobe(frequency, power, band=BAND):
    """In-band bins and the main lobe of the largest in-band bin, as two masks."""
    in_band = _band(frequency, band)
    peak = np.flatnonzero(in_band)[np.argmax(power[in_band])]
    lobe = np.zeros_like(in_band)
    lobe[max(peak - LOBE_BINS, 0):peak + LOBE_BINS + 1] = True
    return in_band, lobe & in_band


def _ratio_db(signal, noise):
    if not signal > 0:
        raise MeasurementError("no tone in band")
    if not noise > 0:
        raise MeasurementError("no noise or distortion in band, so the ratio is unbounded")
    return 10 * math.log10(signal / noise)


def sndr_db(samples, rate=SAMPLE_RATE, band=BAND):
    """Tone against every other in-band bin of the windowed record."""
    frequency, power = windowed_spectrum(samples, rate)
    in_band, lobe = tone_lobe(frequency, power, band)
    return _ratio_db(power[lobe].sum(), power[in_band & ~lobe].sum())


def snr_of_difference_db(signal_samples, other_samples, rate=SAMPLE_RATE, band=BAND):
    """Tone of one record against the in-band power of its difference from another.

    The two records must be the same run with one noise source taken out, so that their
    difference holds that source alone.
    """
    signal_samples = _checked(signal_samples, rate)
    other_samples = _checked(other_samples, rate)
    if signal_samples.shape != other_samples.shape:
        raise MeasurementError("the records differ in length (%d and %d samples)"
                               % (signal_samples.size, other_samples.size))
    frequency, power = windowed_spectrum(signal_samples, rate)
    in_band, lobe = tone_lobe(frequency, power, band)
    _, difference = windowed_spectrum(signal_samples - other_samples, rate)
    return _ratio_db(power[lobe].sum(), difference[in_band].sum())


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m talvik.spectrum RECORD [SAME_RECORD_WITHOUT_ONE_SOURCE]", file=sys.stderr)
        return 2
    samples = read_counts(arguments[0])
    print("sndr_db = %.3f" % sndr_db(samples))
    if len(arguments) == 2:
        print("difference_snr_db = %.3f" % snr_of_difference_db(samples, read_counts(arguments[1])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
