import numpy as np
import pytest

from touvra.ideal import step_response
from touvra.review.crossings import (CASES, SLOW_COLD, Case, Check, Outcome, Run, _step_figures,
                                     format_table, judge, prepare, read_figures, read_results,
                                     write_results)
from touvra.waveform import MeasurementError, Record

DECK = """Touvra test deck
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vdd_core=1.2
.param code=0 vin_cm=0.9
.param estimate={3u*pwr(1.084, code)}
.include netlist/bias.spice
vdd vdd 0 {vdd}
.end
"""


def test_known_log(cases):
    text = (cases / "crossings_log.txt").read_text()
    figures = read_figures(text, ["t_start_us", "pm_deg"], ["t_release_us", "rise_out_ns"])
    assert figures == {"t_start_us": 0.0, "pm_deg": pytest.approx(71.4555),
                       "t_release_us": pytest.approx(9.135)}


def test_meas_lines_are_read_as_figures(cases):
    figures = read_figures((cases / "crossings_log.txt").read_text(), ["release_last"])
    assert figures["release_last"] == pytest.approx(1.309135e-3)


def test_garbled_log_fails(cases):
    with pytest.raises(MeasurementError, match="t_start_us"):
        read_figures((cases / "crossings_log_garbled.txt").read_text(), ["t_start_us"])


def test_missing_figure_fails(cases):
    with pytest.raises(MeasurementError, match="no figure pm_deg"):
        read_figures((cases / "crossings_log_garbled.txt").read_text(), ["pm_deg"])


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(MeasurementError, match="twice"):
        read_figures("pm_deg = 61.2\npm_deg = 48.0\n", ["pm_deg"])


def test_nan_figure_fails():
    with pytest.raises(MeasurementError, match="nan"):
        read_figures("pm_deg = nan\n", ["pm_deg"])


def test_known_results(cases):
    outcomes = read_results(cases / "crossings_results.txt")
    assert outcomes["ref_loop"].figures["pm_deg"] == pytest.approx(71.4555)
    assert outcomes["step_code0"].figures["tpk_us"] == pytest.approx(3.7412)
    assert outcomes["step_code31"].failure.startswith("SimulationError: ngspice: doAnalyses")
    assert outcomes["step_code31"].figures == {"seconds": 41.0}
    assert not outcomes["bias_startup"].failure


def test_garbled_results_fail(cases):
    with pytest.raises(MeasurementError, match="3.74e-"):
        read_results(cases / "crossings_results_garbled.txt")


def test_stray_results_line_fails(cases):
    with pytest.raises(MeasurementError, match="not a result line"):
        read_results(cases / "crossings_results_stray.txt")


def test_empty_results_fail(cases):
    with pytest.raises(MeasurementError, match="no results"):
        read_results(cases / "empty.txt")


def test_results_round_trip(tmp_path):
    case = Case("sample", SLOW_COLD, (Run("ref_loop", "deck"), Run("step_code0", "step"),
                                      Run("step_code31", "step")), "")
    outcomes = {"ref_loop": Outcome({"pm_deg": 47.25, "seconds": 6.0}),
                "step_code0": Outcome({"seconds": 3.0}, "SimulationError: no step.txt written")}
    path = tmp_path / "results.txt"
    write_results(path, case, outcomes)
    back = read_results(path)
    assert back["ref_loop"].figures == {"pm_deg": 47.25, "seconds": 6.0}
    assert back["step_code0"].failure == "SimulationError: no step.txt written"
    assert back["step_code31"].failure == "not run"


@pytest.mark.parametrize("value, verdict", [(44.9, "fail"), (45.0, "pass"), (80.0, "pass")])
def test_judge_against_a_minimum(value, verdict):
    run = Run("ref_loop", "deck", checks=(Check("pm_deg", low=45.0),))
    assert judge(run, Outcome({"pm_deg": value}))[0] == verdict


@pytest.mark.parametrize("value, verdict", [(4.01, "fail"), (3.99, "pass")])
def test_judge_against_a_maximum(value, verdict):
    run = Run("step_code0", "step", checks=(Check("tpk_us", high=4.0),))
    assert judge(run, Outcome({"tpk_us": value}))[0] == verdict


def test_judge_a_range_from_both_sides():
    run = Run("step_code0", "step", checks=(Check("vcm_v", low=0.75, high=1.05),))
    assert judge(run, Outcome({"vcm_v": 0.74}))[0] == "fail"
    assert judge(run, Outcome({"vcm_v": 1.06}))[0] == "fail"
    assert judge(run, Outcome({"vcm_v": 0.90}))[0] == "pass"


def test_failed_or_missing_run_is_a_failure():
    run = Run("step_code31", "step", checks=(Check("tpk_us", low=20.0),))
    assert judge(run, Outcome({"seconds": 4.0}, "SimulationError: timestep too small")) == (
        "fail", ["SimulationError: timestep too small"])
    assert judge(run, Outcome({"seconds": 4.0}))[0] == "fail"
    assert judge(run, None)[0] == "fail"


def test_table_from_known_results(cases):
    case = next(case for case in CASES if case.name == "vcm_load_slow_cold")
    text = format_table([case], {case.name: read_results(cases / "crossings_results.txt")}, "abc1234")
    assert text.startswith("Ran on commit abc1234.")
    assert "V_CM shift -12.30 mV" in text
    assert "| step code0 vcm out (10 uA out of VCM) |" in text
    assert "misses shape error at most 10 %" in text
    assert "| step code0 vcm in (10 uA into VCM) | none |" in text
    assert "V_CM 0.8874 V, operating point from the transient fallback |" in text
    assert text.count("transient fallback") == 1


def test_prepare_sets_the_corner(tmp_path):
    text = prepare(DECK, SLOW_COLD, {"code": 31, "vin_cm": 1.05}, root=tmp_path, models="/models")
    lines = text.splitlines()
    assert lines[0] == "Touvra test deck"
    assert "/models/cornerMOShv.lib mos_ss" in lines[1]
    assert lines[2].endswith("res_wcs") and lines[3].endswith("cap_wcs")
    assert ".temp -40" in lines and ".temp 27" not in lines
    assert ".param vdd=2.7 vdd_core=1.08" in lines
    assert ".param code=31 vin_cm=1.05" in lines
    assert ".param estimate={3u*pwr(1.084, code)}" in lines
    assert f".include {tmp_path / 'netlist/bias.spice'}" in lines


def test_prepare_adds_the_supplies_a_bench_leaves_to_signoff():
    deck = "\n".join(line for line in DECK.splitlines() if not line.startswith(".param vdd"))
    assert ".param vdd=2.7 vdd_core=1.08" in prepare(deck, SLOW_COLD, models="/models")


def test_prepare_refuses_a_deck_without_its_corner_lines():
    deck = DECK.replace(".lib cornerRES.lib res_typ\n", "")
    with pytest.raises(MeasurementError, match="RES"):
        prepare(deck, SLOW_COLD, models="/models")


def test_prepare_refuses_a_parameter_the_deck_lacks():
    with pytest.raises(MeasurementError, match="ivcm"):
        prepare(DECK, SLOW_COLD, {"ivcm": "10u"}, models="/models")


def step_record(peak_time=5e-6, start=20e-6, vcm=0.893, swap=False):
    time = np.linspace(0, start + 6 * peak_time, 12001)
    height = 0.046
    out = 0.9 + height / 0.930 * np.where(time > start, step_response(time - start, peak_time), 0)
    step = np.where(time >= start, 0.05, 0.0)
    signals = [out, step, np.full_like(time, vcm)]
    if swap:
        signals[0], signals[2] = signals[2], signals[0]
    return Record("synthetic", time, signals, None)


def test_step_figures_of_the_ideal_response():
    _, figures = _step_figures(step_record(peak_time=5e-6))
    assert figures["tpk_us"] == pytest.approx(5.0, rel=1e-3)
    assert figures["shape_err_pct"] < 0.2
    assert figures["vcm_v"] == pytest.approx(0.893)
    assert figures["peak_mv"] == pytest.approx(46.0, rel=2e-3)


def test_step_figures_refuse_swapped_columns():
    with pytest.raises(MeasurementError):
        _step_figures(step_record(swap=True))
