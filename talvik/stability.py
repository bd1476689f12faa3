from pathlib import Path

import numpy as np

from .measure import MeasurementError

# A loop whose phase starts further than this from 0 degrees is not negative feedback
START_PHASE_LIMIT = 45.0


def read_complex_table(path):
    """Complex columns of a file written by wrdata from an ac plot (wr_singlescale, wr_vecnames).

    wrdata gives each complex vector two columns under one name, real part first.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError("no data in %s" % path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    if len(names) < 3 or names[0].lower() != "frequency" or len(names) % 2 == 0:
        raise MeasurementError("%s has no frequency and complex columns" % path)
    pairs = names[1::2]
    if [name.lower() for name in pairs] != [name.lower() for name in names[2::2]]:
        raise MeasurementError("%s holds a vector without an imaginary column" % path)
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError("garbled data in %s: %s" % (path, error)) from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError("garbled data in %s: %d names, %s values" % (path, len(names), data.shape))
    table = {"frequency": data[:, 0]}
    for index, name in enumerate(pairs):
        table[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return table


def tian_loop_gain(v_return, v_forward, i_probe):
    """Loop gain from Tian's probe: a voltage source from the return node to the forward node.

    v_return and v_forward are the two node voltages with 1 V injected by the source, and i_probe is the
    current through the source (return to forward) with 1 A injected into the forward node.
    The gain is positive at low frequency for negative feedback.
    """
    v_return, v_forward, i_probe = (np.asarray(value, dtype=complex) for value in (v_return, v_forward, i_probe))
    if not (v_return.shape == v_forward.shape == i_probe.shape) or v_return.ndim != 1:
        raise MeasurementError("probe vectors differ in shape")
    if not all(np.all(np.isfinite(value)) for value in (v_return, v_forward, i_probe)):
        raise MeasurementError("probe vectors hold non-finite values")
    if np.any(v_forward == 0) or np.any(i_probe == -1):
        raise MeasurementError("probe vectors leave the loop gain undefined")
    voltage_ratio = -v_return / v_forward
    current_ratio = -i_probe / (i_probe + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first fall of the loop gain through unity, and the gain at the first point in dB."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain need matching vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasurementError("loop gain holds non-finite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency does not increase from above zero")

    gain = np.abs(loop)
    if np.any(gain == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise MeasurementError("loop phase at %.4g Hz is %.1f degrees, not negative feedback"
                               % (frequency[0], phase[0]))

    falls = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if falls.size == 0:
        raise MeasurementError("loop gain never falls through unity")
    index = falls[0]

    # Interpolate on the log of the gain
    low, high = np.log(gain[index]), np.log(gain[index + 1])
    fraction = low / (low - high)
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + crossing, 20.0 * np.log10(gain[0])
