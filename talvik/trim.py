import math

from .measure import MeasurementError

TARGET = 80e6
LOW_CODE = 0
HIGH_CODE = 31


def error_pct(frequency, target=TARGET):
    return 100.0 * abs(frequency - target) / target


def trim_search(measure_codes, target=TARGET, low=LOW_CODE, high=HIGH_CODE):
    """Production trim: codes low and high predict the code, which is checked with its neighbours.

    measure_codes takes a list of codes and returns their frequencies, so that the runs of one
    step can go in parallel. The search widens by one code while the best lies at an end of the
    window. Returns the chosen code and every frequency measured, by code.
    """
    measured = {}

    def take(codes):
        codes = [code for code in codes if code not in measured]
        if not codes:
            return
        values = list(measure_codes(codes))
        if len(values) != len(codes):
            raise MeasurementError("%d frequencies for %d codes" % (len(values), len(codes)))
        for code, value in zip(codes, values):
            value = float(value)
            if not math.isfinite(value) or value <= 0:
                raise MeasurementError("code %d gave frequency %r" % (code, value))
            measured[code] = value

    take([low, high])
    if measured[high] == measured[low]:
        raise MeasurementError("codes %d and %d give the same frequency" % (low, high))
    guess = low + (target - measured[low]) * (high - low) / (measured[high] - measured[low])
    centre = min(max(int(round(guess)), low), high)
    window = [code for code in (centre - 1, centre, centre + 1) if low <= code <= high]
    take(window)

    def distance(code):
        return (abs(measured[code] - target), code)

    while True:
        best = min(window, key=distance)
        if best == window[0] and best > low:
            window.insert(0, best - 1)
        elif best == window[-1] and best < high:
            window.append(best + 1)
        else:
            break
        take(window)
    return min(measured, key=distance), measured
