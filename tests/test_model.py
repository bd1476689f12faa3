import math

import numpy as np
import pytest

from talvik import model
from talvik.measure import MeasurementError
from talvik.ngspice import SimulationError

SAMPLE_PERIOD = 1 / 2.048e6
INPUTS = np.linspace(0.1, 0.5, 9)


def curve(centre, linear, quadratic, cubic, inputs=INPUTS):
    u = np.asarray(inputs) - 0.3
    return centre + linear * u + quadratic * u ** 2 + cubic * u ** 3


# FIT

@pytest.mark.parametrize("quadratic, cubic", [(-5e6, -8e6), (5e6, 8e6)])
def test_fit_recovers_a_known_cubic(quadratic, cubic):
    fit = model.fit_tuning(INPUTS, curve(79.78e6, 110.7e6, quadratic, cubic), 79.78e6)
    assert (fit.centre, fit.linear) == (79.78e6, pytest.approx(110.7e6, rel=1e-9))
    assert fit.quadratic == pytest.approx(quadratic, rel=1e-6)
    assert fit.cubic == pytest.approx(cubic, rel=1e-6)


def test_fit_passes_through_the_trimmed_frequency():
    # A 0.3 V point that disagrees with the trim is left out, so the curve keeps the trim's f0
    frequencies = curve(80e6, 100e6, 0, 0)
    frequencies[4] += 1e6
    fit = model.fit_tuning(INPUTS, frequencies, 80e6)
    assert fit.linear == pytest.approx(100e6, rel=1e-9) and fit.quadratic == pytest.approx(0, abs=1e-3)


def test_fit_needs_three_points_and_a_rising_curve():
    with pytest.raises(MeasurementError, match="three tuning points"):
        model.fit_tuning([0.1, 0.3, 0.5], [60e6, 80e6, 100e6], 80e6)
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit_tuning(INPUTS, curve(80e6, -100e6, 0, 0), 80e6)


def test_noise_densities_hold_the_estimate_in_band():
    fit = model.with_noise(model.Fit(80e6, 100e6, 0, 0), 300e-6, 10e-6)
    assert fit.white_density == pytest.approx((100e6 * 10e-6) ** 2 / (10e3 - 31))
    assert fit.flicker * model.flicker_share() == pytest.approx((100e6 * 300e-6) ** 2)
    assert model.flicker_share() == pytest.approx(math.log(10e3 / 31), rel=0.01)


def test_negative_noise_estimate_fails():
    with pytest.raises(MeasurementError, match="not a finite non-negative"):
        model.with_noise(model.Fit(80e6, 100e6, 0, 0), -1e-6, 1e-6)


def test_parameter_report_is_compared():
    found = model.reported("parameters CENTRE 80000000 LINEAR 0\nother line\n", "parameters")
    assert found == {"CENTRE": "80000000", "LINEAR": "0"}
    with pytest.raises(SimulationError, match="LINEAR = 0"):
        model._compare(found, {"CENTRE": 80e6, "LINEAR": 110e6}, "model.vvp")


# MODEL RUNS

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def test_dc_count_follows_the_tuning_curve(folder):
    fit = model.Fit(80e6, 110e6, -5e6, -8e6)
    vvp = model.build(folder, fit, "noiseless")
    for vin in (0.1, 0.5):
        counts = model.run_record(vvp, folder, "dc_%g" % vin, 64, offset=vin, white=False)
        expected = curve(80e6, 110e6, -5e6, -8e6, [vin])[0] * SAMPLE_PERIOD
        assert counts.size == 64
        assert abs(counts.mean() - expected) <= 1 / 64 + 1e-9


def test_white_part_leaves_every_other_draw_alone(folder):
    # A vanishing white density moves no edge, so the record with it on is the record with it off
    # only if the 1/f sources drew the same numbers in both
    faint = model.build(folder, model.Fit(80e6, 110e6, 0, 0, 1e-12, 1e11), "faint_white")
    on = model.run_record(faint, folder, "faint_on", 2000, white=True)
    off = model.run_record(faint, folder, "faint_off", 2000, white=False)
    assert np.array_equal(on, off)
    assert on.std() > 0.5


def test_white_density_sets_the_count_variance(folder):
    # Over a block of 16 samples the white part moves the count by density x 16 T / 2, here
    # 160 count^2, well above the quantization that the difference of two records adds (under
    # 1 count^2). Steps cut across sample edges, which is why the variance of a single sample is
    # not the measure.
    density = 2 * 10.0 / SAMPLE_PERIOD
    vvp = model.build(folder, model.Fit(80e6, 110e6, 0, 0, density, 0.0), "white")
    on = model.run_record(vvp, folder, "white_on", 8000, white=True)
    off = model.run_record(vvp, folder, "white_off", 8000, white=False)
    blocks = (on - off).reshape(-1, 16).sum(axis=1)
    assert np.var(blocks) == pytest.approx(160.0, rel=0.2)
    assert np.var(off) < 0.2


def test_flicker_source_holds_k_ln10(folder):
    # One source with its corner at 20 kHz (16 samples of correlation), sized for 9 count^2
    coefficient = 9.0 / (math.log(10) * SAMPLE_PERIOD ** 2)
    vvp = model.build(folder, model.Fit(80e6, 110e6, 0, 0, 0.0, coefficient), "flicker",
                      flicker_lowest=20e3, flicker_decades=1)
    counts = model.run_record(vvp, folder, "flicker", 4000, white=False)
    assert np.var(counts) == pytest.approx(9.0, rel=0.25)


def test_default_model_built_by_make_runs(folder):
    vvp = model.ROOT / "build" / "model" / "talvik_channel_model.vvp"
    assert vvp.is_file(), "run make model"
    counts = model.run_record(vvp, folder, "default", 32, white=False)
    assert abs(counts.mean() - 80e6 * SAMPLE_PERIOD) <= 1 / 32 + 1e-9
