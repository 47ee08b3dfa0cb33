import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from meas.linearity import inl_dnl, read_ramp
from model.linearity import main as linearity
from model.params import main as write_params

SOURCES = ["rtl/ramp_logic.sv", "model/felspar_ramp_model.sv", "model/ramp_tb.sv"]


@pytest.fixture(scope="module")
def ramp_tb(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("model") / "ramp_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *SOURCES], cwd=ROOT, check=True)
    return vvp


@pytest.fixture
def even_params(tmp_path, cases):
    folders = [cases / "model_run" / "spec" / bench / "tt_sample_1" for bench in ("segments", "buffer", "output_path")]
    params = tmp_path / "params.txt"
    assert write_params([*map(str, folders), str(params)]) == 0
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
    assert values[255] == pytest.approx(0.1 + 2e4 * 25.5e-6, abs=20e-6)

    # cells of 0.1 uA a unit through 20 mV/uA with a bow of -0.6 k (255 - k) / (127.5 * 127.5) LSB
    inl, _ = inl_dnl(codes, values)
    assert inl[128] == pytest.approx(-0.6 * 128 * 127 / 127.5 ** 2, abs=0.01)
    assert inl[64] == pytest.approx(-0.6 * 64 * 191 / 127.5 ** 2, abs=0.01)


def test_built_in_values_run(ramp_tb, tmp_path):
    out = tmp_path / "ramp.txt"
    assert run_ramp(ramp_tb, None, out).returncode == 0
    codes, values = read_ramp(out)
    assert np.all(np.diff(values) > 0)


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


BAD_EDITS = [
    (lambda text: edit(text, "seg3_ua 1.6\n", ""), "missing seg3_ua"),
    (lambda text: text + "tau_ns 4\n", "tau_ns given twice"),
    (lambda text: text + "seg19_ua 1\n", "unknown parameter seg19_ua"),
    (lambda text: edit(text, "seg3_ua 1.6\n", "seg3_ua 1.6 uA\n"), "cannot read 'seg3_ua 1.6 uA"),
    (lambda text: edit(text, "seg3_ua 1.6\n", "seg3_ua\n"), "cannot read 'seg3_ua"),
    (lambda text: text + "path_out27_v 0.7\n", "point 27 given, but path_points is 27"),
    (lambda text: edit(text, "path_points 27", "path_points 26.5"), "not a whole number"),
    (lambda text: edit(text, "path_iout2_ua 52\n", "path_iout2_ua 50\n"), "path_iout2_ua does not rise"),
    (lambda text: edit(text, "path_out3_v", "# path_out3_v"), "missing path_iout3_ua or path_out3_v"),
    (lambda text: text.replace("path_points 27", "path_points 49"), "not a whole number from 2 to 48"),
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


def test_linearity_table_known_answer(ramp_tb, cases, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(cases / "model_run", run)
    table = tmp_path / "table.txt"
    assert linearity([str(run), "--vvp", str(ramp_tb), "--table", str(table)]) == 0

    # sample 1 bows by -0.6 LSB; sample 2's copy takes 0.125 LSB of that back at mid-scale
    rows = [line.split() for line in table.read_text().splitlines() if not line.startswith("#")]
    assert rows[1][:2] == ["tt", "2"] and rows[1][3] == "(1)"
    assert float(rows[1][2]) == pytest.approx(0.6, abs=0.005)
    assert float(rows[-1][-1]) < 0.005
    model = [read_ramp(run / "model" / f"tt_sample_{sample}.ramp.txt") for sample in (1, 2)]
    assert inl_dnl(*model[1])[0][128] == pytest.approx(-0.6 * 128 * 127 / 127.5 ** 2 + 0.125, abs=0.01)


def test_linearity_refuses_a_missing_bench(ramp_tb, cases, tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(cases / "model_run", run)
    shutil.rmtree(run / "spec" / "output_path" / "tt_sample_2")
    table = tmp_path / "table.txt"
    assert linearity([str(run), "--vvp", str(ramp_tb), "--table", str(table)]) != 0
    assert "# no figure: tt sample 2: no output_path run" in table.read_text()
