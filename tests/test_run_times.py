import os

import pytest

from touvra.review.run_times import bench_times, main, markdown, run_minutes
from touvra.waveform import MeasurementError


def make_run(folder, start, stop, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (stop, stop))
    return folder


def test_minutes_of_one_run(tmp_path):
    run = make_run(tmp_path / "step" / "typical", 1000.0, 1000.0 + 90.0)
    assert run_minutes(run) == pytest.approx(1.5)


def test_command_bench_and_post_script(tmp_path):
    run = make_run(tmp_path / "thd" / "typical", 1000.0, 1000.0 + 600.0, log="command.log")
    assert run_minutes(run) == pytest.approx(10.0)
    deck = make_run(tmp_path / "supply" / "typical", 1000.0, 1000.0 + 60.0)
    (deck / "post.log").write_text("all 1 operating points found directly\n")
    os.utime(deck / "post.log", (1000.0 + 120.0, 1000.0 + 120.0))
    assert run_minutes(deck) == pytest.approx(2.0)


def test_two_logs_fail(tmp_path):
    run = make_run(tmp_path / "thd" / "typical", 0.0, 60.0, log="command.log")
    (run / "run.log").write_text("stray\n")
    with pytest.raises(MeasurementError, match="not one of"):
        run_minutes(run)


def test_missing_start_fails(tmp_path):
    run = make_run(tmp_path / "thd" / "typical", 0.0, 60.0)
    (run / "run.log.cmd").unlink()
    with pytest.raises(MeasurementError, match="no run.log.cmd"):
        run_minutes(run)


def test_swapped_times_fail(tmp_path):
    run = make_run(tmp_path / "step" / "typical", 2000.0, 1000.0)
    with pytest.raises(MeasurementError, match="older"):
        run_minutes(run)


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path / "step" / "typical", 0.0, 60.0)
    (run / "run.log").unlink()
    with pytest.raises(MeasurementError, match="not one of"):
        run_minutes(run)


def test_corners_and_samples(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "thd" / "typical", 0.0, 600.0)
    make_run(spec / "thd" / "fast_hot", 0.0, 300.0)
    make_run(spec / "thd" / "typical_sample_1", 0.0, 120.0)
    make_run(spec / "thd" / "typical_sample_2", 0.0, 240.0)
    make_run(spec / "supply" / "typical", 0.0, 60.0)
    table = bench_times(spec)
    assert table["thd"]["typical"] == pytest.approx(10.0)
    assert table["thd"]["fast_hot"] == pytest.approx(5.0)
    assert "slow_cold" not in table["thd"]
    assert sorted(table["thd"]["samples"]) == pytest.approx([2.0, 4.0])
    text = markdown(table)
    assert "| thd | 10.0 |  | 5.0 | 2 runs, 2.0 to 4.0, 6.0 in all | 21.0 |" in text
    assert text.splitlines()[-1].endswith("| 22.0 |")


def test_stray_folder_fails(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "thd" / "stray_corner", 0.0, 60.0)
    with pytest.raises(MeasurementError, match="not a corner"):
        bench_times(spec)


def test_empty_or_missing_spec_fails(tmp_path, capsys):
    with pytest.raises(MeasurementError):
        bench_times(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasurementError, match="no bench"):
        bench_times(tmp_path / "spec")
    assert main([str(tmp_path / "spec")]) == 1
    assert "no bench" in capsys.readouterr().err
