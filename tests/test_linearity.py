import filecmp
import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_module
from meas import MeasurementError, locate
from meas.linearity import (inl_dnl, main, read_ramp, read_segments, read_sweep,
                            transfer_from_segments, worst)

# v(k) = 0.1 + k lsb + a k (255 - k), with a set for -0.6 LSB at code 128
BOW_INL_128 = -0.6


def bow_inl(k):
    return BOW_INL_128 * k * (255 - k) / (128 * 127)


def test_bow_inl_and_dnl(cases):
    inl, dnl = inl_dnl(*read_ramp(cases / "ramp_bow.txt"))

    assert inl[128] == pytest.approx(-0.6, abs=1e-6)
    assert inl[64] == pytest.approx(bow_inl(64), abs=1e-6)
    assert inl[0] == 0 and inl[255] == pytest.approx(0, abs=1e-9)
    assert dnl[1] == pytest.approx(-0.009375, abs=1e-6)
    assert dnl[200] == pytest.approx(-0.6 * (256 - 400) / 16256, abs=1e-6)
    assert dnl[0] == 0

    figures = worst(inl, dnl)
    assert figures.inl_lsb == pytest.approx(0.6, abs=1e-6)
    assert figures.inl_code in (127, 128)
    assert figures.dnl_lsb == pytest.approx(0.009375, abs=1e-6)
    assert figures.dnl_code in (1, 255)


def test_reversed_order_is_identical(cases):
    forward = inl_dnl(*read_ramp(cases / "ramp_bow.txt"))
    backward = inl_dnl(*read_ramp(cases / "ramp_reversed.txt"))
    assert np.array_equal(forward[0], backward[0])
    assert np.array_equal(forward[1], backward[1])


def test_cli_prints_both_figures(cases, capsys):
    assert main(["ramp", str(cases / "ramp_bow.txt")]) == 0
    assert capsys.readouterr().out == "inl_lsb = 0.6\ndnl_lsb = 0.009375\n"


def test_cli_table(cases, tmp_path, capsys):
    table = tmp_path / "table.txt"
    assert main(["ramp", str(cases / "ramp_reversed.txt"), "--table", str(table)]) == 0
    rows = np.loadtxt(table)
    assert np.array_equal(rows[:, 0], np.arange(256))
    assert rows[128, 2] == pytest.approx(-0.6, abs=1e-6)


BAD_RAMPS = [
    ("ramp_truncated.txt", "only 200 of 256 codes, missing 200..255"),
    ("ramp_duplicate.txt", "duplicate code 77"),
    ("ramp_missing.txt", "missing 78$"),
    ("ramp_garbled.txt", "cannot read"),
    ("ramp_falling.txt", "not positive"),
]


@pytest.mark.parametrize("name, reason", BAD_RAMPS)
def test_bad_ramp_raises(cases, name, reason):
    with pytest.raises(MeasurementError, match=reason):
        inl_dnl(*read_ramp(cases / name))


@pytest.mark.parametrize("name, reason", BAD_RAMPS)
def test_bad_ramp_cli_prints_no_figure(cases, capsys, name, reason):
    assert main(["ramp", str(cases / name)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "meas.linearity:" in output.err


@pytest.mark.parametrize("codes, values, reason", [
    (np.r_[np.arange(255), 12.5], np.linspace(0.1, 0.6, 256), "12.5 is not an integer"),
    (np.r_[np.arange(255), 256], np.linspace(0.1, 0.6, 256), "256 is outside"),
    (np.arange(256), np.r_[np.linspace(0.1, 0.6, 255), np.nan], "non-finite value at code 255"),
    (np.arange(256), np.full(256, 0.3), "not positive"),
    (np.arange(256), np.linspace(0.1, 0.6, 255), "256 codes but 255 values"),
])
def test_bad_arrays_raise(codes, values, reason):
    with pytest.raises(MeasurementError, match=reason):
        inl_dnl(codes, values)


def test_module_runs_as_script(cases):
    good = run_module("meas.linearity", "ramp", str(cases / "ramp_bow.txt"))
    assert good.returncode == 0
    assert good.stdout.splitlines() == ["inl_lsb = 0.6", "dnl_lsb = 0.009375"]

    bad = run_module("meas.linearity", "ramp", str(cases / "ramp_falling.txt"))
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "not positive" in bad.stderr


# segments

def test_ideal_segments_are_a_straight_ramp():
    values = transfer_from_segments(0.25, [16.0] * 15, [1.0, 2.0, 4.0, 8.0])
    assert np.array_equal(values, 0.25 + np.arange(256))


def test_one_unary_cell_high(cases):
    offset, unary, binary = read_segments(cases / "segments_cell.txt")
    assert offset == pytest.approx(0.5e-6)
    inl, dnl = inl_dnl(np.arange(256), transfer_from_segments(offset, unary, binary))

    # seg5 carries one unit more, so codes from 96 up sit one unit high
    assert inl[95] == pytest.approx(-95 / 256, abs=1e-9)
    assert inl[96] == pytest.approx(159 / 256, abs=1e-9)
    assert dnl[96] == pytest.approx(254 / 256, abs=1e-9)
    assert dnl[95] == pytest.approx(-1 / 256, abs=1e-9)
    figures = worst(inl, dnl)
    assert (figures.inl_code, figures.dnl_code) == (96, 96)


def test_segments_cli(cases, capsys):
    assert main(["segments", str(cases / "segments_cell.txt")]) == 0
    assert capsys.readouterr().out == "inl_lsb = 0.621094\ndnl_lsb = 0.992188\n"


def test_segments_print_form_and_errors(tmp_path):
    lines = [f"seg{index} = {16e-6 if index < 15 else 2 ** (index - 15) * 1e-6}"
             for index in range(19)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(lines) + "\n")
    offset, unary, binary = read_segments(good)
    assert offset == 0 and binary == [1e-6, 2e-6, 4e-6, 8e-6]

    for text, reason in [
        ("\n".join(lines[:-1]), "missing seg18"),
        ("\n".join(lines + ["seg3 1e-6"]), "seg3 given twice"),
        ("\n".join(lines + ["seg19 1e-6"]), "unknown segment"),
        ("\n".join(lines + ["offset nan"]), "non-finite offset"),
    ]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text + "\n")
        with pytest.raises(MeasurementError, match=reason):
            read_segments(bad)


def test_swapped_segment_sign_fails(cases, tmp_path, capsys):
    text = (cases / "segments_cell.txt").read_text()
    flipped = tmp_path / "flipped.txt"
    flipped.write_text(text.replace(" ", " -"))
    assert main(["segments", str(flipped)]) != 0
    assert capsys.readouterr().out == ""


# dc sweep

def test_sweep_matches_ramp_file(cases, capsys):
    codes, values = read_sweep(cases / "sweep_bow.txt")
    assert codes.dtype == float
    inl, _ = inl_dnl(codes, values)
    assert inl[128] == pytest.approx(-0.6, abs=1e-6)
    assert main(["sweep", str(cases / "sweep_bow.txt")]) == 0
    assert capsys.readouterr().out == "inl_lsb = 0.6\ndnl_lsb = 0.009375\n"


# shared pieces

def test_relative_names_follow_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "ramp.txt").write_text("0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert locate("ramp.txt") == str(tmp_path / "ramp.txt")
    assert locate("absent.txt") == "absent.txt"
    assert locate("out.png", output=True) == str(tmp_path / "out.png")


def test_imports_without_matplotlib():
    check = "import sys; sys.modules['matplotlib'] = None; " \
            "import meas.linearity, meas.settling, meas.waveform"
    result = subprocess.run([sys.executable, "-c", check], cwd=ROOT, capture_output=True)
    assert result.returncode == 0, result.stderr


def test_plot(cases, tmp_path):
    pytest.importorskip("matplotlib")
    from meas.plot import main as plot_main

    png = tmp_path / "ramp.png"
    assert plot_main(["ramp", str(cases / "ramp_bow.txt"), str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (800, 500)
    assert len(data) < 100_000


def test_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.main(tmp_path)
    for written in tmp_path.iterdir():
        assert filecmp.cmp(written, CASES / written.name, shallow=False), written.name
        assert written.read_text().startswith("# written by tests/cases/make_cases.py\n")


def test_segments_through_a_bowed_path(cases, capsys):
    arguments = ["segments", str(cases / "segments_even.txt")]
    assert main(arguments) == 0
    straight = capsys.readouterr().out.split()
    assert float(straight[2]) < 1e-9 and float(straight[5]) < 1e-9
    assert main(arguments + ["--path", str(cases / "path_bow.txt")]) == 0
    assert capsys.readouterr().out == "inl_lsb = 0.6\ndnl_lsb = 0.009375\n"


def test_path_is_taken_by_code_not_by_its_current_column(cases, capsys):
    arguments = ["segments", str(cases / "segments_even.txt"), "--path"]
    assert main(arguments + [str(cases / "path_bow.txt")]) == 0
    assert main(arguments + [str(cases / "path_other_iout.txt")]) == 0
    bow, other = capsys.readouterr().out.split("inl_lsb")[1:]
    assert bow == other


def test_path_bow_sign(cases, tmp_path):
    table = tmp_path / "table.txt"
    assert main(["segments", str(cases / "segments_even.txt"),
                 "--path", str(cases / "path_bow.txt"), "--table", str(table)]) == 0
    rows = np.loadtxt(table)
    assert rows[128, 2] == pytest.approx(-0.6, abs=1e-6)
    assert rows[64, 2] == pytest.approx(bow_inl(64), abs=1e-6)


@pytest.mark.parametrize("name, reason", [
    ("path_missing.txt", "missing codes 128"),
    ("path_falling.txt", "must both rise"),
    ("ramp_bow.txt", "cannot read"),
])
def test_bad_path_files(cases, capsys, name, reason):
    assert main(["segments", str(cases / "segments_even.txt"), "--path", str(cases / name)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


@pytest.mark.parametrize("command", ["ramp", "segments", "sweep", "waveform"])
def test_binary_input_is_refused(tmp_path, capsys, command):
    binary = tmp_path / "ramp.gz"
    binary.write_bytes(b"\x1f\x8b\x08\x00" + bytes(range(256)))
    extra = ["--first-edge-after", "490n"] if command == "waveform" else []
    assert main([command, str(binary), *extra]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "not a text file" in output.err


def test_binary_input_from_the_shell(tmp_path):
    binary = tmp_path / "ramp.txt"
    binary.write_bytes(b"0 0.1\n1 \xff\xfe\n")
    result = run_module("meas.linearity", "waveform", str(binary), "--first-edge-after", "490n")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "not a text file, byte 8" in result.stderr
