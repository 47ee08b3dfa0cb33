import os
import shutil

import pytest

from conftest import run_module
from meas import MeasurementError
from meas.logic_power import liberty, main, read_blocks, total_power


def report(cases, name):
    return (cases / name).read_text()


def test_total_of_a_report(cases):
    assert total_power(report(cases, "power_report.txt")) == pytest.approx(2.883672e-05, rel=1e-9)


def test_garbled_total_is_refused(cases):
    with pytest.raises(MeasurementError, match="0 Total lines"):
        total_power(report(cases, "power_report_garbled.txt"))


def test_parts_that_miss_the_total_are_refused(cases):
    with pytest.raises(MeasurementError, match="add up to"):
        total_power(report(cases, "power_report_parts.txt"))


def test_report_without_activity_is_refused(cases):
    with pytest.raises(MeasurementError, match="0 pins annotated from the VCD and 247 left without"):
        total_power(report(cases, "power_report_unannotated.txt"))


def test_unread_vcd_is_refused(cases):
    with pytest.raises(MeasurementError, match="opensta: Error: cannot read file"):
        total_power(report(cases, "power_report_unread.txt"))


def test_empty_report_is_refused():
    with pytest.raises(MeasurementError, match="no activity annotation"):
        total_power("")


def test_blocks_read_from_the_log(cases):
    assert read_blocks(cases / "power_blocks.log") == 0.85412


def test_blocks_printed_twice_are_refused(cases):
    with pytest.raises(MeasurementError, match="2 lines of power_blocks_mw"):
        read_blocks(cases / "power_blocks_twice.log")


def test_log_without_blocks_is_refused(cases):
    with pytest.raises(MeasurementError, match="0 lines of power_blocks_mw"):
        read_blocks(cases / "op_converged.log")


def test_liberty_of_each_process(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        (folder / f"sg13g2_stdcell_{name}.lib").touch()
    assert liberty("tt", 1.2, tmp_path).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty("ss", 1.08, tmp_path).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert liberty("ff", 1.32, tmp_path).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(MeasurementError, match="not at the logic supply of 1.08 V"):
        liberty("tt", 1.08, tmp_path)
    with pytest.raises(MeasurementError, match="for process 'sf'"):
        liberty("sf", 1.2, tmp_path)


def test_missing_log_fails(cases, tmp_path):
    result = run_module("meas.logic_power", "--log", str(cases / "power_missing.log"),
                        "--process", "tt", "--vddd", "1.2", "--work", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "power_missing.log" in result.stderr


# the whole step on the routed netlist, about half a second
tools = pytest.mark.skipif(
    not os.environ.get("PDK_ROOT") or not all(map(shutil.which, ("iverilog", "vvp", "sta"))),
    reason="needs the kit, Icarus and OpenSTA")


@tools
def test_logic_power_at_tt(cases, tmp_path, capsys):
    assert main(["--log", str(cases / "power_blocks.log"), "--process", "tt", "--vddd", "1.2",
                 "--work", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["power_logic_mw", "power_mw"]
    logic = float(figures["power_logic_mw"])
    assert 0.015 < logic < 0.05
    assert float(figures["power_mw"]) == pytest.approx(0.85412 + logic, abs=1e-6)


@tools
def test_logic_power_fails_without_sta(cases, tmp_path, monkeypatch):
    # icarus alone on the path, so the vcd is written and opensta is missing
    tools_only = tmp_path / "bin"
    tools_only.mkdir()
    for tool in ("iverilog", "vvp"):
        (tools_only / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tools_only))
    result = run_module("meas.logic_power", "--log", str(cases / "power_blocks.log"),
                        "--process", "tt", "--vddd", "1.2", "--work", str(tmp_path / "work"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "meas.logic_power: sta:" in result.stderr
