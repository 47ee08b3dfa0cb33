import numpy as np
import pytest

from conftest import run_module
from meas import MeasurementError
from meas.linearity import inl_dnl, main as linearity_main, read_ramp
from meas.waveform import falling_edges, main, ramp_from_waveform, read_wrdata

# staircase: clock falls through 0.6 V at 200 ns + k 50 ns, code k is held
# until the next fall and the output reaches v(k) 5 ns after its own fall
LSB = 0.5 / 255
BOW = -0.6 * LSB / (128 * 127)
CODES = np.arange(256)
RAMP = 0.1 + CODES * LSB + BOW * CODES * (255 - CODES)
EDGES = 200e-9 + np.arange(257) * 50e-9


@pytest.fixture
def staircase(cases):
    t, (out, clk) = read_wrdata(cases / "staircase.txt", 2)
    return t, out, clk


def test_falling_edges(staircase):
    t, _, clk = staircase
    edges = falling_edges(t, clk, 0.6)
    edges = edges[edges > 180e-9]
    assert edges[:257] == pytest.approx(EDGES, abs=1e-15)


def test_sampled_ramp(staircase):
    t, out, clk = staircase
    codes, values = ramp_from_waveform(t, out, clk, 0.6, 180e-9)
    assert np.array_equal(codes, CODES)
    assert values == pytest.approx(RAMP, abs=1e-9)

    inl, _ = inl_dnl(codes, values)
    assert inl[128] == pytest.approx(-0.6, abs=1e-6)


def test_one_edge_short_raises(cases):
    t, (out, clk) = read_wrdata(cases / "staircase_short.txt", 2)
    with pytest.raises(MeasurementError, match="256 falling clock edges"):
        ramp_from_waveform(t, out, clk, 0.6, 180e-9)


def test_rising_edges_give_the_wrong_ramp(staircase):
    t, out, clk = staircase
    _, values = ramp_from_waveform(t, out, 1.2 - clk, 0.6, 180e-9)

    # read half a period late, every code shows its successor
    assert np.max(np.abs(values - RAMP)) > 0.5 * LSB
    assert values[:255] == pytest.approx(RAMP[1:], abs=1e-9)


def test_read_before_longer_than_a_period_raises(staircase):
    t, out, clk = staircase
    with pytest.raises(MeasurementError, match="read_before"):
        ramp_from_waveform(t, out, clk, 0.6, 180e-9, read_before=60e-9)


@pytest.mark.parametrize("text, reason", [
    ("", "no data"),
    ("# comment only\n", "no data"),
    ("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2.5e-9 2\n", "x column 3 differs"),
    ("0 1 0 2\n1e-9 1 1e-9\n", "3 columns where the file has 4"),
    ("0 1 0 2\n1e-9 1 1e-9 2x\n", "not numeric"),
    ("0 1 0\n1e-9 1 1e-9\n", "expected x and vector pairs"),
    ("0 1\n1e-9 1\n", "1 vectors, expected 2"),
    ("0 1 0 2\n1e-9 nan 1e-9 2\n", "non-finite"),
])
def test_garbled_wrdata_raises(tmp_path, text, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        read_wrdata(path, 2)


def test_vecnames_header_is_skipped(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time v(out) time v(clk)\n 0 0.1 0 1.2\n 1e-9 0.2 1e-9 0\n")
    t, (out, clk) = read_wrdata(path)
    assert list(t) == [0, 1e-9] and list(clk) == [1.2, 0]


def test_cli_writes_the_ramp_file(cases, tmp_path, capsys):
    ramp = tmp_path / "ramp.txt"
    assert main(["ramp", str(cases / "staircase.txt"), "--first-edge-after", "180n",
                 "--out", str(ramp)]) == 0
    codes, values = read_ramp(ramp)
    assert np.array_equal(codes, CODES)
    assert values == pytest.approx(RAMP, abs=1e-9)

    capsys.readouterr()
    assert linearity_main(["ramp", str(ramp)]) == 0
    assert capsys.readouterr().out.startswith("inl_lsb = 0.6\n")


def test_one_step_cli(cases, capsys):
    assert linearity_main(["waveform", str(cases / "staircase.txt"),
                           "--first-edge-after", "180n", "--threshold", "0.6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "inl_lsb = 0.6"
    assert lines[1].startswith("dnl_lsb = 0.00937")


def test_short_record_cli_prints_no_figure(cases):
    result = run_module("meas.linearity", "waveform", str(cases / "staircase_short.txt"),
                        "--first-edge-after", "180n", "--threshold", "0.6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "257 needed" in result.stderr

    result = run_module("meas.waveform", "ramp", str(cases / "staircase_short.txt"),
                        "--first-edge-after", "180n")
    assert result.returncode != 0
    assert result.stdout == ""
