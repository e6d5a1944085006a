import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from touvra import ideal
from touvra.__main__ import main

ROOT = Path(__file__).resolve().parent.parent


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: value for name, value in pairs}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "touvra", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def step_file(tmp_path, uneven_time, write_wrdata):
    time = uneven_time(0.0, 40e-6, 50e-9)
    out = 0.9 + 0.25 * ideal.step_response(time - 10e-6, 4e-6)
    outn = 0.9 - 0.25 * ideal.step_response(time - 10e-6, 4e-6)
    return write_wrdata(tmp_path / "step.txt", time, out, outn, names=["v(outp)", "v(outn)"])


def test_step_from_the_command_line(step_file):
    result = run("step", step_file, "--t0", "10e-6", "--signal", "v(outp)", "--minus", "v(outn)")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert float(values["tpk_us"]) == pytest.approx(4.0, abs=0.005)
    assert float(values["peak_v"]) == pytest.approx(0.5 * ideal.peak_value(), rel=1e-3)
    assert float(values["shape_err_pct"]) < 0.2


def test_negative_output_needs_its_sign(step_file, capsys):
    assert main(["peak", str(step_file), "--t0", "10e-6", "--signal", "1"]) == 1
    assert "wrong sign" in capsys.readouterr().err
    assert main(["peak", str(step_file), "--t0", "10e-6", "--signal", "1", "--sign", "-1"]) == 0
    assert float(figures(capsys.readouterr().out)["tpk_us"]) == pytest.approx(4.0, abs=0.005)


def test_thd_from_the_command_line(tmp_path, uneven_time, write_wrdata, capsys):
    frequency = 19.7e3
    time = uneven_time(0.0, 12 / frequency, 1 / frequency / 100)
    phase = 2 * np.pi * frequency * time
    value = 0.9 + 0.5 * np.sin(phase) + 0.004 * np.sin(3 * phase)
    path = write_wrdata(tmp_path / "tone.txt", time, value)
    assert main(["thd", str(path), "--frequency", str(frequency), "--periods", "10"]) == 0
    values = figures(capsys.readouterr().out)
    assert float(values["thd_pct"]) == pytest.approx(0.8, rel=1e-3)
    assert float(values["fundamental_v"]) == pytest.approx(0.5, rel=1e-3)


def test_wakeup_from_the_command_line(tmp_path, uneven_time, write_wrdata, capsys):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = 0.9 * (1 - np.exp(-np.maximum(time - 5e-6, 0.0) / 2e-6))
    path = write_wrdata(tmp_path / "wake.txt", time, value, single_scale=True, names=["v(out)"])
    assert main(["wakeup", str(path), "--release", "5e-6", "--baseline", "0.9"]) == 0
    values = figures(capsys.readouterr().out)
    assert float(values["t_wake_us"]) == pytest.approx(2 * np.log(180), rel=1e-3)


def test_wakeup_needs_the_settled_level(tmp_path, uneven_time, write_wrdata):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = 0.9 * (1 - np.exp(-np.maximum(time - 5e-6, 0.0) / 2e-6))
    path = write_wrdata(tmp_path / "wake.txt", time, value, single_scale=True, names=["v(out)"])
    with pytest.raises(SystemExit):
        main(["wakeup", str(path), "--release", "5e-6"])


@pytest.mark.parametrize("kind, value, label", [("max", "4.6", "code16"), ("min", "3.7", "code8")])
def test_worst_from_the_command_line(capsys, kind, value, label):
    items = ["code0=4.1", "code8=3.7", "code16=4.6", "code31=3.9"]
    assert main(["worst", kind, *items, "--name", "tpk_us"]) == 0
    assert figures(capsys.readouterr().out) == {"tpk_us": value, "tpk_us_at": label}


def test_worst_refuses_a_word(capsys):
    assert main(["worst", "max", "1.0", "code8=fail"]) == 1
    assert "not a figure" in capsys.readouterr().err


def test_ideal_from_the_command_line(capsys):
    assert main(["ideal", "--tpk", "4e-6"]) == 0
    values = figures(capsys.readouterr().out)
    assert float(values["tpk_norm"]) == pytest.approx(0.9574, abs=1e-4)
    assert float(values["f_peak_hz"]) == pytest.approx(98.3e3, rel=1e-3)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("garbled_number.txt", "not a number"),
    ("garbled_message.txt", "truncated or garbled"),
    ("truncated_line.txt", "truncated"),
    ("truncated_number.txt", "truncated"),
    ("nan_value.txt", "nan"),
    ("time_backwards.txt", "time steps back"),
    ("flat.txt", "flat"),
])
def test_bad_files_exit_with_the_reason(cases, name, reason):
    result = run("step", cases / name, "--t0", "1e-6")
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


def test_unfinished_step_exits_with_the_reason(tmp_path, uneven_time, write_wrdata):
    time = uneven_time(0.0, 13e-6, 50e-9)
    value = 0.9 + 0.25 * ideal.step_response(time - 10e-6, 4e-6)
    path = write_wrdata(tmp_path / "short.txt", time, value)
    result = run("peak", path, "--t0", "10e-6")
    assert result.returncode == 1
    assert "unfinished step" in result.stderr


def test_missing_option_is_a_usage_error(step_file):
    result = run("step", step_file)
    assert result.returncode == 2
    assert "--t0" in result.stderr
