from pathlib import Path

import pytest

from touvra.benches.fallback import fallbacks, report
from touvra.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_direct_operating_points_are_counted():
    assert fallbacks((CASES / "ngspice_direct.log").read_text()) == 0
    assert report(CASES / "ngspice_direct.log") == "all 2 operating points found directly"


def test_fallback_is_reported_with_its_count():
    assert fallbacks((CASES / "ngspice_fallback.log").read_text()) == 1
    line = report(CASES / "ngspice_fallback.log")
    assert line.startswith("1 of 2 operating points from the transient fallback")


def test_log_without_an_analysis_fails():
    with pytest.raises(MeasurementError, match="no analysis"):
        report(CASES / "empty.txt")
    with pytest.raises(MeasurementError, match="no analysis"):
        fallbacks((CASES / "garbled_message.txt").read_text())


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        report(tmp_path / "run.log")


def test_main_prints_the_line_and_fails_without_a_log(tmp_path, monkeypatch, capsys):
    from touvra.benches.fallback import main
    (tmp_path / "run.log").write_text((CASES / "ngspice_fallback.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    assert "transient fallback" in capsys.readouterr().out
    (tmp_path / "run.log").unlink()
    assert main() == 1
    assert capsys.readouterr().err.startswith("fallback: missing")
