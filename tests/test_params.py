import filecmp
import importlib.util
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, run_module
from meas import MeasurementError
from model.params import (TYPICAL_DYNAMICS, main, parameters, path_on_summed_cells, read_blocks,
                          same_draw)

RUN = CASES / "model_run" / "spec"
VARIANTS = CASES / "model_blocks"
DYNAMICS = {"tau_ns": 5.0, "driver_ns": 1.5, "wake_ns": 2.0}

spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_model_cases.py")
make_model_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_model_cases)


def folders(sample=1):
    return [RUN / bench / f"tt_sample_{sample}" for bench in ("segments", "buffer", "output_path")]


def copied(tmp_path, sample=1, **replace):
    """The sample's folders copied, with a file of each bench replaced by a variant."""
    result = []
    for folder in folders(sample):
        target = tmp_path / folder.parent.name
        shutil.copytree(folder, target)
        for name, variant in replace.items():
            if (target / name).exists():
                shutil.copy(VARIANTS / variant, target / name)
        result.append(target)
    return result


# known answers

def test_even_cells_known_answer():
    values = parameters(read_blocks(*folders()), DYNAMICS)

    assert values["offset_ua"] == pytest.approx(50.0)
    assert [values[f"seg{k}_ua"] for k in range(15)] == pytest.approx([1.6] * 15)
    assert [values[f"seg{k}_ua"] for k in range(15, 19)] == pytest.approx([0.1, 0.2, 0.4, 0.8])

    # levels every 1 uA from code 0, up to the first past code 255 (75.5 uA)
    assert values["path_points"] == 27
    assert [values[f"path_iout{k}_ua"] for k in range(27)] == pytest.approx(50.0 + np.arange(27))
    assert values["path_out0_v"] == pytest.approx(0.1)
    assert values["path_out26_v"] == pytest.approx(make_model_cases.output(76e-6))
    assert values["zin_ohm"] == 9.5 and values["sum_v"] == 0.35
    for name, value in DYNAMICS.items():
        assert values[name] == value


def test_copy_bend_moves_levels_onto_summed_cells():
    # sample 2's copy falls short of its cells' sum by 0.5 LSB at code 255, so each level's
    # summed current is the one whose copy gives that level's IOUT
    blocks = read_blocks(*folders(2))
    levels, out = path_on_summed_cells(blocks)
    bend = make_model_cases.BEND
    for level, iout in zip(levels, blocks.path_iout):
        assert make_model_cases.copy(level, bend) == pytest.approx(iout, abs=1e-13)
    assert levels[0] == pytest.approx(50e-6, abs=1e-15)
    assert levels[-1] > make_model_cases.summed(255) > levels[-2]
    assert list(out) == list(blocks.path_out[:len(out)])


def test_levels_past_code_255_may_clip(tmp_path):
    # OUT stays at its 80 uA level beyond, where no code reaches
    clipped = parameters(read_blocks(*copied(tmp_path, **{"output_path.txt": "output_path_clipped.txt"})), DYNAMICS)
    assert clipped == parameters(read_blocks(*folders()), DYNAMICS)


def test_same_draw_of_both_benches():
    assert same_draw(read_blocks(*folders())) == pytest.approx(0.0, abs=1e-9)


# refusals

@pytest.mark.parametrize("replace, reason", [
    ({"output_path.txt": "output_path_other_sample.txt"}, "not one mismatch sample"),
    ({"output_path.txt": "output_path_short.txt"}, "below code 255"),
    ({"output_path.txt": "output_path_garbled.txt"}, "5 columns"),
    ({"output_path.txt": "output_path_falling.txt"}, "must both rise"),
    ({"buffer.txt": "buffer_without_zin.txt"}, "no zin_ohm"),
])
def test_bad_block_results_fail(tmp_path, capsys, replace, reason):
    benches = copied(tmp_path, **replace)
    with pytest.raises(MeasurementError, match=reason):
        parameters(read_blocks(*benches), DYNAMICS)

    out = tmp_path / "params.txt"
    assert main([*map(str, benches), str(out)]) != 0
    assert not out.exists()
    assert "model.params:" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["segments/segments.txt", "segments/path.txt", "buffer/buffer.txt",
                                     "output_path/output_path.txt", "output_path/output_path_figures.txt"])
def test_missing_file_fails(tmp_path, missing):
    benches = copied(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(OSError):
        read_blocks(*benches)


def test_missing_dynamics_fail():
    with pytest.raises(MeasurementError, match="no wake_ns"):
        parameters(read_blocks(*folders()), {"tau_ns": 5.0, "driver_ns": 1.5})


# file

def test_file_lists_every_entry_once(tmp_path):
    out = tmp_path / "params.txt"
    assert main([*map(str, folders()), str(out)]) == 0

    lines = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    names = [fields[0] for fields in lines]
    assert all(len(fields) == 2 for fields in lines)
    assert len(names) == len(set(names)) == 1 + 19 + 1 + 2 * 27 + 2 + len(TYPICAL_DYNAMICS)
    assert dict(lines)["seg18_ua"] == "0.8"
    assert dict(lines)["wake_ns"] == str(TYPICAL_DYNAMICS["wake_ns"])


def test_module_runs_as_script(tmp_path):
    out = tmp_path / "params.txt"
    good = run_module("model.params", *map(str, folders()), str(out))
    assert good.returncode == 0 and out.exists()

    bad = run_module("model.params", *[str(tmp_path / "nothing")] * 3, str(tmp_path / "none.txt"))
    assert bad.returncode != 0


def test_typical_dynamics_match_the_model():
    # the model's built-in values for the entries that only a transistor ramp gives
    source = (ROOT / "model" / "felspar_ramp_model.sv").read_text()
    for name, value in TYPICAL_DYNAMICS.items():
        found = re.findall(rf"^\s+{name} = ([-+0-9.e]+);$", source, re.MULTILINE)
        assert [float(text) for text in found] == [value], name


def test_cases_are_current(tmp_path):
    make_model_cases.main(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    stored = sorted(path.relative_to(CASES) for folder in ("model_run", "model_blocks")
                    for path in (CASES / folder).rglob("*") if path.is_file())
    assert written == stored
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name
        assert (tmp_path / name).read_text().startswith("# written by tests/cases/make_model_cases.py\n")
