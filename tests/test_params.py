import re
import shutil

import pytest

from conftest import ROOT, run_module
from meas import MeasurementError
from model.params import TYPICAL, main, parameters

# even cells of 2 uA a unit over 0.5 uA, and a path with a bow of -0.6 LSB
EVEN_IOUT_UA = [0.5, 128.5, 256.5, 384.5, 510.5]


def run_folder(tmp_path, cases, segments="segments_even.txt", path="path_bow.txt"):
    folder = tmp_path / "run"
    folder.mkdir()
    if segments:
        shutil.copy(cases / segments, folder / "segments.txt")
    if path:
        shutil.copy(cases / path, folder / "path.txt")
    return folder


def test_even_cells_known_answer(tmp_path, cases):
    values = parameters(run_folder(tmp_path, cases))

    assert values["offset_ua"] == pytest.approx(0.5)
    assert [values[f"seg{k}_ua"] for k in range(15)] == pytest.approx([32.0] * 15)
    assert [values[f"seg{k}_ua"] for k in range(15, 19)] == pytest.approx([2.0, 4.0, 8.0, 16.0])
    assert values["path_points"] == 5
    assert [values[f"path_iout{k}_ua"] for k in range(5)] == pytest.approx(EVEN_IOUT_UA)
    assert values["path_out0_v"] == pytest.approx(0.1)
    assert values["path_out2_v"] == pytest.approx(0.3498039215686)
    assert values["path_out4_v"] == pytest.approx(0.6)
    for name, value in TYPICAL.items():
        assert values[name] == value


def test_path_placed_on_summed_cells(tmp_path, cases):
    # the path file's own current column is twice the cells' sum plus 1 uA
    values = parameters(run_folder(tmp_path, cases, path="path_other_iout.txt"))
    assert [values[f"path_iout{k}_ua"] for k in range(5)] == pytest.approx(EVEN_IOUT_UA)


def test_cell_step_moves_later_points(tmp_path, cases):
    # seg5 is one unit (2 uA) above the others, and on from code 96
    values = parameters(run_folder(tmp_path, cases, segments="segments_cell.txt"))
    assert values["seg5_ua"] == pytest.approx(34.0)
    assert values["path_iout1_ua"] == pytest.approx(128.5)
    assert values["path_iout2_ua"] == pytest.approx(258.5)


def test_file_lists_every_entry_once(tmp_path, cases):
    out = tmp_path / "params.txt"
    assert main([str(run_folder(tmp_path, cases)), str(out)]) == 0

    lines = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    names = [fields[0] for fields in lines]
    assert all(len(fields) == 2 for fields in lines)
    assert len(names) == len(set(names)) == 1 + 19 + 1 + 2 * 5 + len(TYPICAL)
    assert dict(lines)["seg18_ua"] == "16"


@pytest.mark.parametrize("segments, path, reason", [
    (None, "path_bow.txt", "segments.txt"),
    ("segments_even.txt", None, "path.txt"),
    ("figures_garbled.txt", "path_bow.txt", "unknown segment"),
    ("ramp_bow.txt", "path_bow.txt", "unknown segment '0'"),
    ("segments_even.txt", "path_missing.txt", "missing codes 128"),
    ("segments_even.txt", "path_falling.txt", "must both rise"),
])
def test_bad_folder_fails(tmp_path, cases, capsys, segments, path, reason):
    folder = run_folder(tmp_path, cases, segments, path)
    with pytest.raises((MeasurementError, OSError), match=reason):
        parameters(folder)

    out = tmp_path / "params.txt"
    assert main([str(folder), str(out)]) != 0
    assert not out.exists()
    assert "model.params:" in capsys.readouterr().err


def test_garbled_cell_fails(tmp_path, cases, capsys):
    folder = run_folder(tmp_path, cases)
    text = (folder / "segments.txt").read_text()
    (folder / "segments.txt").write_text(text.replace("seg7 3.200000e-05", "seg7 3.2e-05 uA"))
    assert main([str(folder), str(tmp_path / "params.txt")]) != 0
    assert "segments.txt:10: cannot read 'seg7 3.2e-05 uA'" in capsys.readouterr().err


def test_module_runs_as_script(tmp_path, cases):
    out = tmp_path / "params.txt"
    good = run_module("model.params", str(run_folder(tmp_path, cases)), str(out))
    assert good.returncode == 0 and out.exists()

    bad = run_module("model.params", str(tmp_path / "nothing"), str(tmp_path / "none.txt"))
    assert bad.returncode != 0


def test_typical_entries_match_the_model():
    # the model's built-in values for the entries that the segments bench does not give
    source = (ROOT / "model" / "felspar_ramp_model.sv").read_text()
    for name, value in TYPICAL.items():
        found = re.findall(rf"^\s+{name} = ([-+0-9.e]+);$", source, re.MULTILINE)
        assert [float(text) for text in found] == [value], name
