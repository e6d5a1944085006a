import subprocess
import sys
from pathlib import Path

import pytest

from touvra.review.noise_groups import (BENCH, OTHER, breakdown, format_table, main, read_listing,
                                         read_netlist)
from touvra.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def hierarchy(cases):
    return read_netlist(sorted((cases / "noise_netlist").glob("*.spice")), cases / "noise_deck.sp")


def arguments(cases, *files):
    return [*(str(cases / name) for name in files), "--netlist", str(cases / "noise_netlist"),
            "--deck", str(cases / "noise_deck.sp")]


def uv(result, group):
    return result.power[group] ** 0.5 * 1e6


def test_known_listing(cases, hierarchy):
    result = breakdown(read_listing(cases / "noise_known.txt"), hierarchy)
    assert uv(result, "pair and R_d") == pytest.approx(5.0)
    assert uv(result, "M1 and sinks") == pytest.approx(10.0)
    assert uv(result, "cm_reg") == pytest.approx(6.0)
    assert uv(result, BENCH) == pytest.approx(8.0)
    assert uv(result, OTHER) == pytest.approx(8.0)
    assert result.flicker["M1 and sinks"] / result.power["M1 and sinks"] == pytest.approx(0.64)
    assert result.sum == pytest.approx(17e-6)
    assert result.error_pct == pytest.approx(0.0, abs=1e-6)


def test_device_totals_are_not_summed(cases):
    listing = read_listing(cases / "noise_known.txt")
    devices = {generator.device for generator in listing.generators}
    assert "n.xdut.xt.xm1a.nsg13_hv_nmos" in devices
    assert len([g for g in listing.generators if g.device == "n.xdut.xt.xm1a.nsg13_hv_nmos"]) == 3
    assert "r.xdut.xt.xrd.nr1" in devices
    assert "rip" in devices


def test_owner_decides_not_the_name(cases, hierarchy):
    # xra of cm_reg is not a load resistor of gm_in
    result = breakdown(read_listing(cases / "noise_known.txt"), hierarchy)
    assert result.power["load resistors R"] == 0.0
    assert result.power["cm_reg"] == pytest.approx(36e-12)


def test_unmatched_devices_are_listed(cases, hierarchy):
    result = breakdown(read_listing(cases / "noise_known.txt"), hierarchy)
    assert set(result.others) == {"gm_in/xbleed", "touvra/xc1a"}
    assert "gm_in/xbleed 8" in format_table(result)


def test_two_unequal_groups(cases, hierarchy, capsys):
    result = breakdown(read_listing(cases / "noise_two_groups.txt"), hierarchy)
    assert uv(result, "gm_out NMOS copies") == pytest.approx(3.0)
    assert uv(result, "gm_out PMOS mirrors") == pytest.approx(1.0)
    assert result.flicker["gm_out PMOS mirrors"] == pytest.approx(0.36e-12)

    assert main(arguments(cases, "noise_two_groups.txt")) == 0
    rows = {line[:30].strip(): line[30:].split() for line in capsys.readouterr().out.splitlines()}
    assert rows["gm_out NMOS copies"] == ["3.0", "90.0", "0.0"]
    assert rows["gm_out PMOS mirrors"] == ["1.0", "10.0", "36.0"]
    assert rows["sum of groups"] == ["3.2"]


def test_sum_off_the_total_fails(cases, capsys):
    assert main(arguments(cases, "noise_mismatch.txt")) == 1
    assert "differs from onoise_total 3.3 uV" in capsys.readouterr().err
    assert main([*arguments(cases, "noise_mismatch.txt"), "--tolerance", "5"]) == 0


def test_one_bad_file_fails_the_run(cases, capsys):
    assert main(arguments(cases, "noise_two_groups.txt", "missing.txt")) == 1
    output = capsys.readouterr()
    assert "gm_out NMOS copies" in output.out
    assert "no such file" in output.err


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "holds no output noise"),
    ("noise_garbled_number.txt", "'3.00#000e-06' is not a number"),
    ("noise_truncated.txt", "not a 'name = value' line"),
    ("noise_no_device_total.txt", "belongs to no device total"),
    ("paired_names.txt", "not a 'name = value' line"),
])
def test_bad_listings_are_refused(cases, name, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_listing(cases / name)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "noise_garbled_number.txt",
                                  "noise_truncated.txt", "noise_no_device_total.txt",
                                  "noise_unknown_instance.txt"])
def test_bad_listings_fail_the_command(cases, capsys, name):
    assert main(arguments(cases, name)) == 1
    assert capsys.readouterr().err.startswith("noise_groups: ")


def test_unknown_instance_is_named(cases, hierarchy):
    with pytest.raises(MeasurementError, match="no instance xq in touvra"):
        breakdown(read_listing(cases / "noise_unknown_instance.txt"), hierarchy)


def test_deck_control_section_is_skipped(hierarchy):
    assert hierarchy.top == {"xdut": "touvra"}
    assert hierarchy.subcircuits["touvra"]["xo"] == "gm_out"
    assert hierarchy.subcircuits["gm_in"]["xm1a"] == "sg13_hv_nmos"


def test_from_the_command_line(cases):
    result = subprocess.run([sys.executable, "-m", "touvra.review.noise_groups",
                             *arguments(cases, "noise_known.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "onoise_total                        17.0" in result.stdout


def test_devices_in_a_nested_cell(cases, hierarchy):
    result = breakdown(read_listing(cases / "noise_nested.txt"), hierarchy)
    assert uv(result, "gm_out NMOS copies") == pytest.approx(3.0)
    assert uv(result, "gm_out PMOS mirrors") == pytest.approx(4.0)
    assert not result.others
