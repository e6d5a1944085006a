import numpy as np
import pytest

from touvra.benches.step import settled_output, step_start
from touvra.measure import step_peak
from touvra.waveform import MeasurementError, Record


def record(start=20e-6, drift=0.0, height=0.05):
    time = np.linspace(0, 60e-6, 6001)
    step = np.where(time >= start, height, 0.0)
    after = np.clip(time - start, 0, None)
    tau = 2e-6
    output = 0.9 + drift * time / 60e-6 + 0.04 * (after / tau) * np.exp(1 - after / tau)
    return Record("synthetic", time, [output, step], None)


def test_step_start_finds_the_input_edge():
    assert step_start(record(start=20e-6)) == pytest.approx(20e-6, abs=2e-8)
    assert step_start(record(start=33e-6)) == pytest.approx(33e-6, abs=2e-8)


def test_settled_output_feeds_the_peak():
    time, value, start = settled_output(record())
    peak = step_peak(time, value, start)
    assert peak.time == pytest.approx(2e-6, rel=1e-2)
    assert peak.height == pytest.approx(0.04, rel=1e-3)


def test_falling_input_step_is_found_too():
    assert step_start(record(start=25e-6, height=-0.05)) == pytest.approx(25e-6, abs=2e-8)


def test_drift_before_the_step_fails():
    with pytest.raises(MeasurementError, match="moves"):
        settled_output(record(drift=0.01))


def test_record_without_input_step_fails():
    flat = record(height=0.0)
    with pytest.raises(MeasurementError, match="no step"):
        step_start(flat)


def test_seam_ratios_take_the_slower_code_over_the_faster():
    from touvra.benches.step import seam_ratios
    peaks = {7: 5.0e-6, 8: 5.4e-6, 15: 9.0e-6, 16: 8.8e-6, 23: 16e-6, 24: 17.6e-6}
    ratios = seam_ratios(peaks)
    assert ratios[(7, 8)] == pytest.approx(1.08)
    assert ratios[(15, 16)] == pytest.approx(8.8 / 9.0)
    assert ratios[(23, 24)] == pytest.approx(1.10)


def test_seam_ratios_need_every_edge_code():
    from touvra.benches.step import seam_ratios
    with pytest.raises(KeyError):
        seam_ratios({7: 5e-6, 8: 5.4e-6})
