import math

from .measure import MeasurementError

TARGET = 80e6
LOW_CODE = 0
HIGH_CODE = 31


def error_pct(frequency, target=TARGET):
    return 100.0 * abs(frequency - target) / target


def trim_search(measure_codes, target=TARGET, low=LOW_CODE, high=HIGH_CODE):
    """Production trim: codes low and high predict the code, which is checked against the neighbour
    on the side of the prediction.

    measure_codes takes a list of codes and returns their frequencies, so that the runs of one
    step can go in parallel. The window grows by one code towards the target until its end codes
    bracket the target. Returns the chosen code and every frequency measured, by code.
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
    rising = measured[high] > measured[low]
    guess = low + (target - measured[low]) * (high - low) / (measured[high] - measured[low])
    centre = min(max(int(round(guess)), low), high)
    side = centre + 1 if guess >= centre else centre - 1
    if not low <= side <= high:
        side = 2 * centre - side
    window = sorted((centre, side))
    take(window)

    # The window grows by one code while the target lies beyond one of its ends
    def beyond(code, upward):
        above = target > measured[code]
        return above == (rising == upward) and target != measured[code]

    while True:
        if window[-1] < high and beyond(window[-1], True):
            window.append(window[-1] + 1)
        elif window[0] > low and beyond(window[0], False):
            window.insert(0, window[0] - 1)
        else:
            break
        take(window)

    def distance(code):
        return (abs(measured[code] - target), code)

    return min(measured, key=distance), measured
