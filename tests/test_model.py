import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from meas.linearity import inl_dnl, read_ramp
from model.params import main as write_params

SOURCES = ["rtl/ramp_logic.sv", "model/felspar_ramp_model.sv", "model/ramp_tb.sv"]


@pytest.fixture(scope="module")
def ramp_tb(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("model") / "ramp_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *SOURCES], cwd=ROOT, check=True)
    return vvp


@pytest.fixture
def even_params(tmp_path, cases):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(cases / "segments_even.txt", folder / "segments.txt")
    shutil.copy(cases / "path_bow.txt", folder / "path.txt")
    params = tmp_path / "params.txt"
    assert write_params([str(folder), str(params)]) == 0
    return params


def run_ramp(vvp, params, out):
    arguments = ["vvp", "-n", str(vvp), f"+out={out}"]
    if params:
        arguments.append(f"+params={params}")
    return subprocess.run(arguments, capture_output=True, text=True)


def test_bowed_path_known_answer(ramp_tb, even_params, tmp_path):
    out = tmp_path / "ramp.txt"
    assert run_ramp(ramp_tb, even_params, out).returncode == 0

    codes, values = read_ramp(out)
    assert np.array_equal(codes, np.arange(256))
    assert values[0] == pytest.approx(0.1, abs=20e-6)
    assert values[255] == pytest.approx(0.6, abs=20e-6)

    # the path points fall on codes 64 and 128; bow -0.6 k (255 - k) / (128 * 127) LSB
    inl, _ = inl_dnl(codes, values)
    assert inl[128] == pytest.approx(-0.6, abs=0.01)
    assert inl[64] == pytest.approx(-0.6 * 64 * 191 / (128 * 127), abs=0.01)


def test_built_in_values_run(ramp_tb, tmp_path):
    out = tmp_path / "ramp.txt"
    assert run_ramp(ramp_tb, None, out).returncode == 0
    codes, values = read_ramp(out)
    assert np.all(np.diff(values) > 0)


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


BAD_EDITS = [
    (lambda text: edit(text, "seg3_ua 32\n", ""), "missing seg3_ua"),
    (lambda text: text + "tau_ns 4\n", "tau_ns given twice"),
    (lambda text: text + "seg19_ua 1\n", "unknown parameter seg19_ua"),
    (lambda text: edit(text, "seg3_ua 32\n", "seg3_ua 32 uA\n"), "cannot read 'seg3_ua 32 uA"),
    (lambda text: edit(text, "seg3_ua 32\n", "seg3_ua\n"), "cannot read 'seg3_ua"),
    (lambda text: text + "path_out5_v 0.7\n", "point 5 given, but path_points is 5"),
    (lambda text: edit(text, "path_points 5", "path_points 4.5"), "not a whole number"),
    (lambda text: edit(text, "path_iout2_ua 256.5", "path_iout2_ua 100"), "path_iout2_ua does not rise"),
    (lambda text: edit(text, "path_out3_v", "# path_out3_v"), "missing path_iout3_ua or path_out3_v"),
]


@pytest.mark.parametrize("change, reason", BAD_EDITS)
def test_bad_parameter_file_stops(ramp_tb, even_params, tmp_path, change, reason):
    bad = tmp_path / "bad.txt"
    bad.write_text(change(even_params.read_text()))
    result = run_ramp(ramp_tb, bad, tmp_path / "ramp.txt")
    assert result.returncode != 0
    assert reason in result.stdout + result.stderr


def test_missing_files_stop(ramp_tb, even_params, tmp_path):
    assert run_ramp(ramp_tb, tmp_path / "none.txt", tmp_path / "ramp.txt").returncode != 0
    result = subprocess.run(["vvp", "-n", str(ramp_tb), f"+params={even_params}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no +out" in result.stdout
