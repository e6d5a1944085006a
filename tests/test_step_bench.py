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


def test_runs_follow_the_estimated_peak_time():
    from touvra.benches.step import CODES, RUNS
    assert sorted(RUNS) == list(CODES)
    for code, (start, stop, max_step) in RUNS.items():
        estimate = 3.0e-6 * 1.084 ** code
        assert start == pytest.approx(max(20e-6, 4 * estimate), rel=0.01)
        assert stop - start == pytest.approx(5 * estimate, rel=0.01)
        assert max_step == pytest.approx(estimate / 150, rel=0.01)


def test_run_codes_keeps_to_its_pool_and_each_code():
    import threading
    import time as clock
    from touvra.benches.step import run_codes
    lock = threading.Lock()
    running = [0, 0]

    def simulate(code):
        with lock:
            running[0] += 1
            running[1] = max(running[1], running[0])
        clock.sleep(0.02)
        with lock:
            running[0] -= 1
        return code * 10

    results = run_codes(simulate, codes=(0, 7, 8, 15, 16), pool=2)
    assert results == {0: 0, 7: 70, 8: 80, 15: 150, 16: 160}
    assert running[1] == 2


def test_run_codes_passes_a_failed_run_on():
    from touvra.benches.step import run_codes

    def simulate(code):
        if code == 16:
            raise MeasurementError("code 16: no record")
        return code

    with pytest.raises(MeasurementError, match="code 16"):
        run_codes(simulate)


def test_report_gives_each_figure_from_its_code():
    from touvra.benches.step import CODES, report
    peaks = {code: 2e-6 * 1.08 ** code for code in CODES}
    records = {}
    for code in CODES:
        tau = peaks[code]
        time = np.linspace(0, 20e-6 + 12 * tau, 8001)
        after = np.clip(time - 20e-6, 0, None)
        records[code] = (time, 0.9 + 0.04 * (after / tau) * np.exp(1 - after / tau), 20e-6)
    figures = dict(line.split(" = ") for line in report(records) if " = " in line)
    assert float(figures["tpk_min_us"]) == pytest.approx(2.0, rel=1e-2)
    assert float(figures["tpk_max_us"]) == pytest.approx(2.0 * 1.08 ** 31, rel=1e-2)
    assert float(figures["tpk_code16_us"]) == pytest.approx(2.0 * 1.08 ** 16, rel=1e-2)
    assert float(figures["seam_7_8"]) == pytest.approx(1.08, rel=1e-2)
    assert float(figures["seam_23_24"]) == pytest.approx(1.08, rel=1e-2)
