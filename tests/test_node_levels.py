import numpy as np
import pytest

from touvra import MeasurementError, node_levels

FREQUENCY = 50e3
SWING = 0.25
VCM = 0.9


def tone(time, offset=0.0, second=0.0):
    phase = 2 * np.pi * FREQUENCY * time
    positive = VCM + offset + SWING * np.sin(phase) + second * np.cos(2 * phase)
    negative = VCM + offset - SWING * np.sin(phase) + second * np.cos(2 * phase)
    return positive, negative


@pytest.mark.parametrize("offset", [-0.04, 0.012])
def test_common_mode_offset(uneven_time, offset):
    time = uneven_time(0.0, 100e-6, 50e-9)
    positive, negative = tone(time, offset)
    reference = np.full_like(time, VCM)
    source = np.full_like(time, 0.45)
    levels = node_levels(time, positive, negative, reference, source, 20e-6)
    assert levels.common_mode == pytest.approx(offset, abs=2e-4)


def test_even_harmonic_averages_out(uneven_time):
    time = uneven_time(0.0, 100e-6, 50e-9)
    positive, negative = tone(time, 0.0, second=0.02)
    reference = np.full_like(time, VCM)
    levels = node_levels(time, positive, negative, reference, np.zeros_like(time), 20e-6)
    assert abs(levels.common_mode) < 5e-4


def test_room_is_the_lowest_drain_source_voltage(uneven_time):
    time = uneven_time(0.0, 100e-6, 20e-9)
    positive, negative = tone(time)
    source = np.full_like(time, 0.5)
    levels = node_levels(time, positive, negative, np.full_like(time, VCM), source, 20e-6)
    assert levels.room == pytest.approx(VCM - SWING - 0.5, abs=2e-3)
    # the room follows the positive node only, not the negative one
    swapped = node_levels(time, positive, negative + 0.3, np.full_like(time, VCM), source, 20e-6)
    assert swapped.room == pytest.approx(levels.room, abs=1e-9)


def test_only_the_window_counts(uneven_time):
    time = uneven_time(0.0, 100e-6, 50e-9)
    positive, negative = tone(time)
    early = time < 30e-6
    positive[early] -= 0.3
    negative[early] -= 0.3
    levels = node_levels(time, positive, negative, np.full_like(time, VCM),
                         np.full_like(time, 0.4), 40e-6)
    assert abs(levels.common_mode) < 5e-4
    whole = node_levels(time, positive, negative, np.full_like(time, VCM),
                        np.full_like(time, 0.4), 0.0)
    assert whole.common_mode < -0.05


def test_garbled_inputs_fail(uneven_time):
    time = uneven_time(0.0, 100e-6, 50e-9)
    positive, negative = tone(time)
    reference = np.full_like(time, VCM)
    source = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        node_levels(time, positive, negative[:-5], reference, source, 20e-6)
    broken = reference.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        node_levels(time, positive, negative, broken, source, 20e-6)
    with pytest.raises(MeasurementError):
        node_levels(time, positive, negative, reference, source, 200e-6)
    with pytest.raises(MeasurementError):
        node_levels(time[:0], positive[:0], negative[:0], reference[:0], source[:0], 0.0)
