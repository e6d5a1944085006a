import numpy as np
import pytest

from touvra import MeasurementError, check_trace, read_wrdata


def test_paired_columns_with_names(cases):
    record = read_wrdata(cases / "paired_names.txt")
    assert record.names == ["v(outp)", "v(outn)"]
    assert record.time[-1] == pytest.approx(6e-6)
    assert record.signal("v(outp)")[3] == pytest.approx(1.3)
    assert record.signal(1)[3] == pytest.approx(0.5)
    assert record.signal("1")[3] == pytest.approx(0.5)


def test_single_scale_with_names(cases):
    record = read_wrdata(cases / "single_scale_names.txt")
    assert record.names == ["v(outp)", "v(outn)"]
    np.testing.assert_allclose(record.signal("v(outp)") - record.signal("v(outn)"),
                               [0, 0, 0.5, 0.8, 0.6, 0.3, 0.1], atol=1e-12)


def test_single_scale_must_be_declared_when_ambiguous(cases):
    with pytest.raises(MeasurementError, match="scale columns differ"):
        read_wrdata(cases / "single_scale_three.txt")
    record = read_wrdata(cases / "single_scale_three.txt", single_scale=True)
    assert len(record.signals) == 3
    assert record.signal(2)[3] == pytest.approx(0.8)


def test_several_vectors_need_a_choice(cases):
    record = read_wrdata(cases / "paired_names.txt")
    with pytest.raises(MeasurementError, match="holds 2 vectors"):
        record.signal()
    with pytest.raises(MeasurementError, match="no vector"):
        record.signal("v(out)")
    with pytest.raises(MeasurementError, match="no vector 2"):
        record.signal(2)


def test_written_file_reads_back(tmp_path, write_wrdata):
    time = np.array([0.0, 1e-7, 3e-7, 7e-7])
    value = np.array([0.9, 0.91, 0.95, 0.93])
    path = write_wrdata(tmp_path / "out.txt", time, value)
    record = read_wrdata(path)
    np.testing.assert_allclose(record.time, time)
    np.testing.assert_allclose(record.signal(), value)
    assert record.names is None


def test_repeated_printed_time_keeps_the_later_point(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" 0.0 0.1\n 1.0e-06 0.2\n 1.0e-06 0.3\n 2.0e-06 0.4\n")
    record = read_wrdata(path)
    np.testing.assert_allclose(record.time, [0.0, 1e-6, 2e-6])
    np.testing.assert_allclose(record.signal(), [0.1, 0.3, 0.4])


@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data"),
    ("garbled_number.txt", "line 4 holds '1.3000#000e"),
    ("garbled_message.txt", "line 5 holds 6 columns"),
    ("ragged_row.txt", "line 5 holds 3 columns"),
    ("truncated_line.txt", "truncated"),
    ("truncated_number.txt", "truncated"),
    ("nan_value.txt", "line 5 column 2 is nan"),
    ("time_backwards.txt", "time steps back at line 8"),
    ("blank_line.txt", "blank line 5"),
    ("scales_differ.txt", "scale columns differ"),
    ("one_column.txt", "one column only"),
    ("rawfile.txt", "columns"),
    ("missing.txt", "no such file"),
])
def test_bad_files_are_refused(cases, name, reason):
    with pytest.raises(MeasurementError, match=reason.replace("(", r"\(")):
        read_wrdata(cases / name)


def test_binary_content_is_refused(tmp_path):
    path = tmp_path / "step.raw"
    path.write_bytes(b"Binary:\n\x00\x00\x80\x3f\xff\xfe")
    with pytest.raises(MeasurementError, match="binary"):
        read_wrdata(path)


def test_flat_file_reads_but_cannot_be_measured(cases):
    record = read_wrdata(cases / "flat.txt")
    with pytest.raises(MeasurementError, match="flat"):
        check_trace(record.time, record.signal())


@pytest.mark.parametrize("time, value, reason", [
    ([], [], "empty"),
    ([0.0, 1.0], [0.0, 1.0], "empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "3 time points but 2 values"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.0, 0.5], "value at point 1 is nan"),
    ([0.0, np.inf, 2.0, 3.0], [0.0, 0.3, 1.0, 0.5], "time at point 1 is inf"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 0.3, 1.0, 0.5], "does not increase at point 2"),
    ([0.0, 1.0, 1.0, 3.0], [0.0, 0.3, 1.0, 0.5], "does not increase at point 2"),
    ([0.0, 1.0, 2.0, 3.0], [0.9, 0.9, 0.9, 0.9], "flat"),
])
def test_bad_traces_are_refused(time, value, reason):
    with pytest.raises(MeasurementError, match=reason):
        check_trace(time, value)


def test_parse_number_reads_a_figure_and_refuses_garble():
    from touvra.waveform import parse_number

    assert parse_number("-2.5e-06", "here") == -2.5e-06
    for token in ("3.0#1", "", "nan", "-inf"):
        with pytest.raises(MeasurementError, match="here"):
            parse_number(token, "here")
