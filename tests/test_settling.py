import math

import numpy as np
import pytest

from conftest import run_module
from meas import MeasurementError
from meas.settling import final_from_window, main, settle_time, settle_worst
from meas.waveform import read_wrdata

# steps of 0.5 V between 0.1 V and 0.6 V with first-order settling
LSB = 0.5 / 255
BAND = 0.5 * LSB
STEP = 0.5


def expected(tau):
    return tau * math.log(STEP / BAND)


def record(cases, name):
    t, vectors = read_wrdata(cases / name)
    return t, vectors[0]


def test_first_order_step(cases):
    t, v = record(cases, "settle_step.txt")
    settle = settle_time(t, v, 10e-9, 0.6, BAND)
    assert settle == pytest.approx(expected(4e-9), rel=0.01)


def test_never_leaving_the_band_is_zero():
    t = np.linspace(0, 10e-9, 11)
    assert settle_time(t, np.full(11, 0.3), 2e-9, 0.3 + 0.5 * BAND, BAND) == 0


def test_falling_step_uses_the_lower_edge_of_the_band():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.1 + STEP * np.exp(-t / 5e-9)
    assert settle_time(t, v, 0, 0.1, BAND) == pytest.approx(expected(5e-9), rel=0.001)


def test_final_from_window(cases):
    t, v = record(cases, "settle_step.txt")
    assert final_from_window(t, v, 10e-9, 100e-9) == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        final_from_window(t, v, 10e-9, 30e-9, band=BAND)
    with pytest.raises(MeasurementError, match="shorter than the span"):
        final_from_window(t, v, 10e-9, 15e-9)
    with pytest.raises(MeasurementError, match="too few"):
        final_from_window(t, v, 10e-9, 12e-9, span=0.15e-9)


def test_final_value_is_a_time_average():
    # ten samples in the last nanosecond weigh as much as one
    t = np.concatenate((np.linspace(0, 9e-9, 10), np.linspace(9.1e-9, 10e-9, 10)))
    v = np.where(t < 9e-9, 0.3, 0.3 + 1e-4)
    assert final_from_window(t, v, 0, 10e-9, span=10e-9) == pytest.approx(0.3 + 1.5e-5, abs=1e-9)


# a 0.5 V step at 100 ns with tau 5 ns, 0.1 ns between samples
TAU5 = ["--edge", "100n", "--band-lsb", "0.5"]


def test_tau5_step_by_hand(cases, capsys):
    assert main([str(cases / "settle_tau5.txt"), *TAU5, "--window-end", "300n", "--lsb", str(LSB)]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("=")[1]) == pytest.approx(31.17, abs=0.01)
    assert float(printed.split("=")[1]) == pytest.approx(expected(5e-9) * 1e9, rel=1e-4)


@pytest.mark.parametrize("options, reason", [
    # ten samples of 0.1 ns at 120 ns passed as still, and 19.08 ns was printed
    (["--window-end", "120n", "--lsb", str(LSB)], "still moves"),
    (["--window-end", "300n", "--still-for", "5n", "--lsb", str(LSB)], None),
    # a band of 1 V on the 0.5 V step printed 0 ns
    (["--window-end", "300n", "--lsb", "2"], "not narrower than the step"),
    (["--window-end", "300n", "--lsb", "0"], "LSB of 0 V is not positive"),
    (["--window-end", "300n", "--lsb=-1m"], "is not positive"),
    (["--final-at", "300n", "--lsb", "2"], "not narrower than the step"),
    (["--window-end", "300n", "--lsb", str(LSB), "--band-lsb", "0"], "band of 0 LSB is not positive"),
    (["--window-end", "110n", "--still-for", "20n", "--lsb", str(LSB)], "shorter than the span"),
])
def test_tau5_step_refusals(cases, capsys, options, reason):
    status = main([str(cases / "settle_tau5.txt"), *TAU5, *options])
    output = capsys.readouterr()
    if reason is None:
        assert status == 0
        assert float(output.out.split("=")[1]) == pytest.approx(31.17, abs=0.01)
        return
    assert status != 0
    assert output.out == ""
    assert reason in output.err


def test_tau5_band_refusal_from_the_shell(cases):
    result = run_module("meas.settling", str(cases / "settle_tau5.txt"), *TAU5,
                        "--window-end", "300n", "--lsb", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not narrower than the step" in result.stderr


@pytest.mark.parametrize("name, slow_step", [
    ("settle_two.txt", 1),
    ("settle_two_reversed.txt", 0),
])
def test_worst_of_two_steps(cases, capsys, name, slow_step):
    t, v = record(cases, name)
    times = [settle_time(t, v, edge, final, BAND, end=end)
             for edge, end, final in ((20e-9, 190e-9, 0.6), (200e-9, 390e-9, 0.1))]
    longest, index = settle_worst(times)
    assert index == slow_step
    assert longest == pytest.approx(expected(6e-9), rel=0.01)
    assert min(times) == pytest.approx(expected(3e-9), rel=0.01)

    assert main([str(cases / name), "--edge", "20n", "--window-end", "190n",
                 "--edge", "200n", "--window-end", "390n",
                 "--band-lsb", "0.5", "--lsb", str(LSB)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("settle_ns = ")
    assert float(printed.split("=")[1]) == pytest.approx(expected(6e-9) * 1e9, rel=0.01)


def test_unsettled_record_raises(cases):
    t, v = record(cases, "settle_unsettled.txt")
    with pytest.raises(MeasurementError, match="outside the band"):
        settle_time(t, v, 10e-9, 0.6, BAND)


@pytest.mark.parametrize("edge", [-1e-9, 1e-6])
def test_edge_outside_the_record_raises(cases, edge):
    t, v = record(cases, "settle_step.txt")
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(t, v, edge, 0.6, BAND)


def test_nothing_after_the_edge_raises(cases):
    t, v = record(cases, "settle_step.txt")
    with pytest.raises(MeasurementError, match="nothing recorded"):
        settle_time(t, v, t[-1], 0.6, BAND)


def test_wake_mode(cases, capsys):
    assert main([str(cases / "settle_step.txt"), "--edge", "10n", "--final-at", "90n",
                 "--band-lsb", "1", "--lsb", str(LSB), "--name", "wake_ns"]) == 0
    final_error = STEP * math.exp(-80 / 4)
    wake = -4 * math.log((final_error + LSB) / STEP)
    printed = capsys.readouterr().out
    assert printed.startswith("wake_ns = ")
    assert float(printed.split("=")[1]) == pytest.approx(wake, rel=0.01)


def test_lsb_from_ramp_file(cases, capsys):
    arguments = [str(cases / "settle_step.txt"), "--edge", "10n", "--window-end", "100n",
                 "--band-lsb", "0.5"]
    assert main(arguments + ["--lsb-from", str(cases / "ramp_bow.txt")]) == 0
    assert main(arguments + ["--lsb", str(LSB)]) == 0
    from_file, given = capsys.readouterr().out.splitlines()
    assert from_file == given


@pytest.mark.parametrize("name, options, reason", [
    ("settle_unsettled.txt", ["--edge", "10n", "--window-end", "20n"], "still moves"),
    ("settle_unsettled.txt", ["--edge", "10n", "--window-end", "100n"], "past the record"),
    ("settle_step.txt", ["--edge", "1u", "--window-end", "100n"], "outside the record"),
    ("settle_step.txt", ["--edge", "99.5n", "--window-end", "100n"], "shorter than the span"),
    ("settle_step.txt", ["--edge", "1u", "--final-at", "90n"], "outside the record"),
    ("settle_step.txt", ["--edge", "10n", "--final-at", "2u"], "outside the record"),
])
def test_cli_failures_print_no_figure(cases, capsys, name, options, reason):
    assert main([str(cases / name), *options, "--band-lsb", "0.5", "--lsb", str(LSB)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


def test_module_runs_as_script(cases):
    result = run_module("meas.settling", str(cases / "settle_step.txt"), "--edge", "10n",
                        "--window-end", "100n", "--band-lsb", "0.5", "--lsb", "1.96078431m")
    assert result.returncode == 0
    assert result.stdout.startswith("settle_ns = 24.9")


def test_lsb_from_windows(cases, capsys):
    arguments = [str(cases / "settle_two.txt"), "--edge", "20n", "--window-end", "190n",
                 "--band-lsb", "0.5"]
    assert main(arguments + ["--lsb-windows", "200n", "390n", "20n", "190n"]) == 0
    assert main(arguments + ["--lsb", str(LSB)]) == 0
    from_windows, given = capsys.readouterr().out.splitlines()
    assert float(from_windows.split("=")[1]) == pytest.approx(float(given.split("=")[1]), rel=1e-6)


def test_lsb_windows_must_be_still(cases, capsys):
    assert main([str(cases / "settle_two.txt"), "--edge", "20n", "--window-end", "190n",
                 "--band-lsb", "0.5", "--lsb-windows", "200n", "390n", "20n", "40n"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "still moves" in output.err


def test_lsb_windows_swapped_fail(cases, capsys):
    assert main([str(cases / "settle_two.txt"), "--edge", "20n", "--window-end", "190n",
                 "--band-lsb", "0.5", "--lsb-windows", "20n", "190n", "200n", "390n"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "not above code 0" in output.err
