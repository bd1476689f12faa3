import math

import numpy as np
import pytest

from talvik import budget
from talvik.ngspice import SimulationError


def test_second_order_curve_gives_known_harmonic():
    # f = 80 MHz + 20 MHz u + 0.1 MHz u^2: at half scale HD2 = 0.1 x 0.25 / 2 against 10 MHz
    inputs = np.linspace(0.1, 0.5, 9)
    u = (inputs - 0.3) / 0.2
    frequencies = 80e6 + 20e6 * u + 0.1e6 * u ** 2
    assert budget.distortion_db(inputs, frequencies) == pytest.approx(20 * math.log10(10e6 / 0.0125e6), abs=0.01)


def test_harmonic_sign_does_not_matter():
    inputs = np.linspace(0.1, 0.5, 9)
    u = (inputs - 0.3) / 0.2
    up = budget.distortion_db(inputs, 80e6 + 20e6 * u + 0.1e6 * u ** 2)
    down = budget.distortion_db(inputs, 80e6 + 20e6 * u - 0.1e6 * u ** 2)
    assert up == pytest.approx(down)


def test_quantization_gains_6_db_when_the_gain_doubles():
    assert budget.quantization_db(120.0) - budget.quantization_db(60.0) == pytest.approx(6.02, abs=0.01)


def test_quantization_of_planned_gain():
    # +-25 MHz over +-0.2 V at 2.048 MHz is 61 count/V, which the plan puts at 79 dB
    assert budget.quantization_db(25e6 / 0.2 / 2.048e6) == pytest.approx(79.0, abs=0.5)


def test_power_sum_of_two_equal_terms_loses_3_db():
    assert budget.power_sum_db([60.0, 60.0]) == pytest.approx(56.99, abs=0.01)


def test_tuning_log_needs_nine_points_and_a_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vin 0.10 V: 56.330 MHz\ntrim_code = 15\n")
    with pytest.raises(SimulationError, match="1 points"):
        budget.read_tuning(log)
    points = "".join("vin %.2f V: %.3f MHz\n" % (0.1 + 0.05 * k, 56 + 6 * k) for k in range(9))
    log.write_text(points)
    with pytest.raises(SimulationError, match="no trim code"):
        budget.read_tuning(log)
    log.write_text(points + "trim_code = 15\n")
    code, inputs, frequencies = budget.read_tuning(log)
    assert code == 15 and inputs[-1] == pytest.approx(0.5) and frequencies[0] == pytest.approx(56e6)
