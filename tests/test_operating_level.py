import pytest

from touvra.waveform import MeasurementError, operating_level


def test_level_from_the_search(cases):
    assert operating_level(cases / "op_level.txt", "settled_out") == pytest.approx(1.35)


def test_level_after_gmin_stepping(cases):
    assert operating_level(cases / "op_level_gmin.txt", "settled_out") == pytest.approx(1.35)


def test_transient_fallback_is_refused(cases):
    with pytest.raises(MeasurementError, match="fell back on a transient"):
        operating_level(cases / "op_level_fallback.txt", "settled_out")


def test_other_name_is_not_taken(cases):
    with pytest.raises(MeasurementError, match="0 lines give settled_in"):
        operating_level(cases / "op_level.txt", "settled_in")


@pytest.mark.parametrize("name, message", [("op_level_garbled.txt", "not a number"),
                                           ("op_level_missing.txt", "0 lines"),
                                           ("no_such_log.txt", "No such file")])
def test_bad_log(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        operating_level(cases / name, "settled_out")
