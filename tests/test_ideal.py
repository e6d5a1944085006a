import numpy as np
import pytest
from scipy import signal

from touvra import ideal
from touvra.ideal import RationalFilter


def test_peak_of_the_step_response():
    assert ideal.peak_time() == pytest.approx(0.9574, abs=2e-4)
    assert ideal.peak_value() == pytest.approx(0.930, abs=1e-3)


def test_gain_peak():
    w, gain = ideal.gain_peak()
    assert w == pytest.approx(2.581, abs=1e-3)
    assert gain == pytest.approx(1.446, abs=1e-3)


def test_step_response_agrees_with_scipy():
    t = np.linspace(0, 8, 801)
    _, reference = signal.step((ideal.NUMERATOR, ideal.DENOMINATOR), T=t)
    np.testing.assert_allclose(ideal.step_response(t), reference, atol=1e-9)


def test_step_response_is_zero_before_the_step():
    np.testing.assert_array_equal(ideal.step_response([-1e3, -1.0, -1e-9]), 0.0)
    assert ideal.step_response(0.0) == pytest.approx(0.0, abs=1e-9)


def test_gain_agrees_with_scipy():
    w = np.linspace(0.1, 10, 200)
    _, reference = signal.freqs(ideal.NUMERATOR, ideal.DENOMINATOR, worN=w)
    np.testing.assert_allclose(ideal.TOUVRA.response(w), reference, rtol=1e-12)


@pytest.mark.parametrize("peak_time", [4e-6, 20e-6])
def test_time_scaled_response_peaks_where_asked(peak_time):
    t = np.linspace(0, 3 * peak_time, 30001)
    y = ideal.step_response(t, peak_time)
    assert t[np.argmax(y)] == pytest.approx(peak_time, rel=2e-4)
    assert y.max() == pytest.approx(ideal.peak_value(), rel=1e-6)


def test_frequency_scale_and_gain_peak_frequency():
    assert ideal.frequency_scale(4e-6) == pytest.approx(239.4e3, rel=1e-3)
    assert ideal.frequency_scale(20e-6) == pytest.approx(47.87e3, rel=1e-3)
    assert ideal.gain_peak_frequency(4e-6) == pytest.approx(98.3e3, rel=1e-3)
    assert ideal.gain_peak_frequency(20e-6) == pytest.approx(19.7e3, rel=2e-3)


def test_second_order_known_answers():
    zeta, w0 = 0.5, 2.0
    model = RationalFilter([w0 ** 2], [1.0, 2 * zeta * w0, w0 ** 2])
    damped = w0 * np.sqrt(1 - zeta ** 2)
    assert model.peak_time == pytest.approx(np.pi / damped, rel=1e-9)
    assert model.peak_value == pytest.approx(1 + np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)),
                                             rel=1e-9)
    assert model.gain_peak[0] == pytest.approx(w0 * np.sqrt(1 - 2 * zeta ** 2), rel=1e-6)
    assert model.gain_peak[1] == pytest.approx(1 / (2 * zeta * np.sqrt(1 - zeta ** 2)), rel=1e-9)


@pytest.mark.parametrize("numerator, denominator, reason", [
    ([1.0, 0.0], [1.0, 1.0], "strictly proper"),
    ([1.0], [1.0, -1.0], "right half-plane"),
    ([1.0], [1.0, 2.0, 1.0], "repeated"),
])
def test_unsupported_transfer_functions(numerator, denominator, reason):
    with pytest.raises(ValueError, match=reason):
        RationalFilter(numerator, denominator)


def test_no_peak_in_a_first_order_step():
    with pytest.raises(ValueError, match="no peak"):
        RationalFilter([1.0], [1.0, 1.0]).peak_time
