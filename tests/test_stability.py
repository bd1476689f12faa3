import numpy as np
import pytest

from talvik.measure import MeasurementError
from talvik.stability import phase_margin, read_complex_table, tian_loop_gain


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(dc_gain, first, second):
    # |T| = 1 is a quadratic in the square of the frequency
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def probe(loop, load, source):
    """Both injections of a probe between an amplifier of gain -A with output impedance `source`
    and a load `load` to ground, whose true loop gain is A load / (load + source)."""
    amplifier = loop * (load + source) / load
    v_forward = -1 / (1 + amplifier + source / load)
    v_return = v_forward + 1
    k = (amplifier + 1) * load / source
    i_probe = -k / (1 + k)
    return v_return, v_forward, i_probe


FREQUENCY = np.logspace(1, 9, 161)


# PHASE MARGIN OF A KNOWN LOOP

def test_two_pole_margin():
    loop = two_pole(FREQUENCY, 1000, 100, 2e5)
    margin, gain_db = phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(two_pole_margin(1000, 100, 2e5), abs=0.3)
    assert gain_db == pytest.approx(20 * np.log10(1000 / np.sqrt(1.01)), abs=0.01)


def test_close_second_pole_gives_low_margin():
    loop = two_pole(FREQUENCY, 1000, 100, 2e4)
    margin, _ = phase_margin(FREQUENCY, loop)
    expected = two_pole_margin(1000, 100, 2e4)
    assert expected < 30
    assert margin == pytest.approx(expected, abs=0.3)


def test_margin_beyond_180_degrees_of_phase_is_negative():
    # A third pole takes the phase through -180 degrees before the crossing
    loop = two_pole(FREQUENCY, 1e4, 1e3, 1e4) / (1 + 2j * np.pi * FREQUENCY / 1e4)
    margin, _ = phase_margin(FREQUENCY, loop)
    assert margin < 0


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 100, 2e5))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e9, 1e3, 1e12))


def test_garbled_loop_fails():
    loop = two_pole(FREQUENCY, 1000, 100, 2e5)
    loop[40] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        phase_margin(FREQUENCY, loop)
    with pytest.raises(MeasurementError, match="matching"):
        phase_margin(FREQUENCY[:-1], two_pole(FREQUENCY, 1000, 100, 2e5))
    with pytest.raises(MeasurementError, match="does not increase"):
        phase_margin(FREQUENCY[::-1], two_pole(FREQUENCY[::-1], 1000, 100, 2e5))


# TIAN'S PROBE

def test_tian_recovers_a_loaded_loop():
    loop = two_pole(FREQUENCY, 1000, 100, 2e5)
    load = 50e3 / (1 + 2j * np.pi * FREQUENCY * 50e3 * 1e-12)
    source = 2e3 + 0 * FREQUENCY
    found = tian_loop_gain(*probe(loop, load, source))
    assert np.allclose(found, loop, rtol=1e-9)
    margin, _ = phase_margin(FREQUENCY, found)
    assert margin == pytest.approx(two_pole_margin(1000, 100, 2e5), abs=0.3)


def test_tian_sign_of_voltage_injection():
    loop = two_pole(FREQUENCY, 1000, 100, 2e5)
    v_return, v_forward, i_probe = probe(loop, 50e3 + 0 * FREQUENCY, 2e3 + 0 * FREQUENCY)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(FREQUENCY, tian_loop_gain(-v_return, v_forward, i_probe))


def test_tian_needs_the_current_injection():
    loop = two_pole(FREQUENCY, 1000, 100, 2e5)
    v_return, v_forward, i_probe = probe(loop, 50e3 + 0 * FREQUENCY, 20e3 + 0 * FREQUENCY)
    margin, _ = phase_margin(FREQUENCY, tian_loop_gain(v_return, v_forward, i_probe))
    voltage_only, _ = phase_margin(FREQUENCY, -v_return / v_forward)
    assert margin == pytest.approx(two_pole_margin(1000, 100, 2e5), abs=0.3)
    assert abs(voltage_only - margin) > 1


def test_tian_refuses_garbled_vectors():
    loop = two_pole(FREQUENCY, 1000, 100, 2e5)
    v_return, v_forward, i_probe = probe(loop, 50e3 + 0 * FREQUENCY, 2e3 + 0 * FREQUENCY)
    with pytest.raises(MeasurementError, match="shape"):
        tian_loop_gain(v_return[:-1], v_forward, i_probe)
    i_probe[3] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        tian_loop_gain(v_return, v_forward, i_probe)


# WRDATA FILES

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join("%.8e" % value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_complex_table_is_read(tmp_path):
    path = tmp_path / "voltage.txt"
    write_table(path, ["frequency", "v(src)", "v(src)", "v(fb)", "v(fb)"],
                [[10, 1.0, -0.5, 0.25, 2.0], [100, 0.5, 0.0, -1.0, 0.125]])
    table = read_complex_table(path)
    assert table["frequency"] == pytest.approx([10, 100])
    assert table["v(src)"] == pytest.approx([1.0 - 0.5j, 0.5])
    assert table["v(fb)"] == pytest.approx([0.25 + 2.0j, -1.0 + 0.125j])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no data"):
        read_complex_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "voltage.txt"
    write_table(path, ["frequency", "v(src)", "v(src)"], [[10, 1.0, -0.5], [100, 0.5, 0.0]])
    path.write_text(path.read_text().replace("5.00000000e-01 0", "nonsense 0"))
    with pytest.raises(MeasurementError, match="garbled"):
        read_complex_table(path)


def test_real_columns_are_refused(tmp_path):
    path = tmp_path / "real.txt"
    write_table(path, ["frequency", "v(src)", "v(fb)"], [[10, 1.0, 0.5], [100, 0.5, 0.25]])
    with pytest.raises(MeasurementError, match="imaginary"):
        read_complex_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("frequency v(src) v(src)\n10 1.0 -0.5\n100 0.5\n")
    with pytest.raises(MeasurementError, match="garbled"):
        read_complex_table(path)
