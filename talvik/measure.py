import numpy as np

SAMPLE_RATE = 2.048e6
SETTLE = 0.1e-6
MIN_PERIODS = 30


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated between time points."""
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError("edge must be rise or fall")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, settle=SETTLE, min_periods=MIN_PERIODS):
    """Mean frequency over the whole periods between rising crossings after settling."""
    edges = crossings(time, value, level)
    edges = edges[edges >= settle]
    periods = edges.size - 1
    if periods < min_periods:
        raise MeasurementError("%d whole periods after %.3g s, at least %d needed"
                               % (max(periods, 0), settle, min_periods))
    return periods / (edges[-1] - edges[0])


def longer_stop(time, value, level, settle=SETTLE, min_periods=MIN_PERIODS):
    """End time for a rerun that holds min_periods + 4 periods, or None when no rerun is needed.

    A run with too few whole periods but at least two is rerun at the frequency it showed; one with
    fewer edges than that is left for frequency() to refuse.
    """
    edges = crossings(time, value, level)
    edges = edges[edges >= settle]
    if edges.size - 1 >= min_periods or edges.size < 3:
        return None
    estimate = (edges.size - 1) / (edges[-1] - edges[0])
    return settle + (min_periods + 4) / estimate


def mean_supply_current(time, current, clock, level, settle=SETTLE, min_periods=MIN_PERIODS):
    """Current averaged over whole oscillation periods of a running transient."""
    time, current = _checked(time, current)
    edges = crossings(time, clock, level)
    edges = edges[edges >= settle]
    if edges.size - 1 < min_periods:
        raise MeasurementError("%d whole periods for the supply current, at least %d needed"
                               % (max(edges.size - 1, 0), min_periods))
    start, stop = edges[0], edges[-1]
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return np.trapezoid(values, grid) / (stop - start)


def counts_at(time, bits, valid, instants, level):
    """Output words and valid flags read at the given instants (bits LSB first)."""
    words = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        _checked(time, bit)
        words += (np.interp(instants, time, bit) > level).astype(int) << weight
    flags = np.interp(instants, time, np.asarray(valid, dtype=float)) > level
    return words, flags


def mean_count(words, flags, samples=32):
    """Mean count per sample over exactly the first `samples` valid samples."""
    words = np.asarray(words)
    flags = np.asarray(flags, dtype=bool)
    if words.shape != flags.shape:
        raise MeasurementError("counts and valid flags differ in length")
    chosen = words[flags]
    if chosen.size < samples:
        raise MeasurementError("%d valid samples, %d needed" % (chosen.size, samples))
    return float(np.mean(chosen[:samples]))


def line_fit(x, y):
    """Least-squares line: slope, intercept and residuals."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a line fit needs at least three finite points")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept, y - (slope * x + intercept)


def nonlinearity_pct(x, y):
    """Largest distance from the best-fit line, as a percentage of the fitted span."""
    slope, _, residual = line_fit(x, y)
    span = abs(slope) * (np.max(x) - np.min(x))
    if span == 0:
        raise MeasurementError("the curve has no span")
    return 100.0 * np.max(np.abs(residual)) / span


def deviation(f_low, f_centre, f_high):
    """The smaller of the two deviations from centre, negative if the curve falls."""
    return min(f_high - f_centre, f_centre - f_low)


def startup_time(time, value, level, period=None, tolerance=0.05, last=10):
    """Time of the first rising crossing from which every period is within tolerance of the steady one.

    The steady period is the given one, from a run that started at its operating point, or else
    the median of the last periods of this run. At least `last` periods must follow that crossing.
    """
    edges = crossings(time, value, level)
    if edges.size < last + 2:
        raise MeasurementError("%d rising crossings, no steady oscillation" % edges.size)
    periods = np.diff(edges)
    if period is None:
        steady = np.median(periods[-last:])
    elif np.isfinite(period) and period > 0:
        steady = period
    else:
        raise MeasurementError("steady period %r is not a positive time" % (period,))
    off = np.nonzero(np.abs(periods / steady - 1.0) > tolerance)[0]
    first = 0 if off.size == 0 else off[-1] + 1
    if periods.size - first < last:
        raise MeasurementError("oscillation not steady by the end of the run")
    return edges[first]


def slowest(figures):
    """The condition with the largest figure and that figure, from a mapping of figures by condition."""
    if not figures:
        raise MeasurementError("no figures to compare")
    for condition, figure in figures.items():
        if not np.isfinite(figure):
            raise MeasurementError("condition %s gave %r" % (condition, figure))
    condition = max(figures, key=lambda each: figures[each])
    return condition, figures[condition]
