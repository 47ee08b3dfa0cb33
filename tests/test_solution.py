import pytest

from conftest import run_module
from meas import MeasurementError
from meas.linearity import main as linearity_main
from meas.solution import check_log, main, read_figures


def test_converged_log_passes(cases):
    check_log(cases / "op_converged.log")


def test_fallback_is_refused_with_its_lines(cases):
    with pytest.raises(MeasurementError, match=r"2 operating points .* \(lines 16, 36\)"):
        check_log(cases / "op_fallback.log")


def test_log_without_analysis_is_refused(cases):
    with pytest.raises(MeasurementError, match="no analysis ran"):
        check_log(cases / "op_no_analysis.log")


def test_figures_printed_after_a_converged_log(cases, capsys):
    assert main([str(cases / "op_converged.log"), str(cases / "figures_buffer.txt")]) == 0
    assert capsys.readouterr().out == "zin_code0_ohm = 12.3\nzin_code255_ohm = 9.75\nzin_ohm = 12.3\n"


def test_no_figure_after_a_fallback(cases, capsys):
    assert main([str(cases / "op_fallback.log"), str(cases / "figures_buffer.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "transient fallback" in captured.err


def test_garbled_figure_is_refused(cases):
    with pytest.raises(MeasurementError, match="cannot read 'zin_ohm = nan'"):
        read_figures(cases / "figures_garbled.txt")


def test_missing_log_fails(cases):
    result = run_module("meas.solution", str(cases / "op_missing.log"), str(cases / "figures_buffer.txt"))
    assert result.returncode == 1
    assert result.stdout == ""


def test_segments_refused_after_a_fallback(cases, capsys):
    arguments = ["segments", str(cases / "segments_even.txt"), "--log"]
    assert linearity_main(arguments + [str(cases / "op_converged.log")]) == 0
    capsys.readouterr()
    assert linearity_main(arguments + [str(cases / "op_fallback.log")]) == 1
    assert capsys.readouterr().out == ""
