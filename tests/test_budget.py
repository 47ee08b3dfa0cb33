import filecmp
import importlib.util
import shutil

import pytest

from conftest import CASES, run_module
from meas import MeasurementError
from meas.budget import COLUMNS, Sample, bow, budget, main, pick, read_run, rst_table

SEGMENTS = "spec/segments"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "budget_run", folder)
    return folder


def cells(rows, corner):
    names = [long for _, long in COLUMNS]
    row = next(row for row in rows if row[0] == corner)
    return dict(zip(names, row))


def test_bows_to_the_known_values():
    samples = read_run(str(CASES / "budget_run"))
    tt = samples["tt"]
    assert [sample.number for sample in tt] == [1, 2, 3]
    assert [sample.stage_bow for sample in tt] == pytest.approx([0.3, 0, 0], abs=1e-7)
    assert [sample.copy_bow for sample in tt] == pytest.approx([0, -0.2, 0], abs=1e-7)
    assert [sample.path_bow for sample in tt] == pytest.approx([0.3, -0.2, 0], abs=1e-7)
    assert [sample.stage_bow for sample in samples["ss_cold"]] == pytest.approx([0.1, -0.5], abs=1e-7)


def test_inl_through_the_path_and_of_the_array():
    samples = read_run(str(CASES / "budget_run"))
    first, second, third = samples["tt"]
    assert first.path_inl == pytest.approx(0.3, abs=1e-6)
    assert first.array_inl == pytest.approx(0, abs=1e-9)
    assert third.path_inl == pytest.approx(0, abs=1e-6)

    # a unary cell 1 % high, on from code 96, which also widens the span
    assert second.array_inl == pytest.approx(0.16 * (1 - 96.16 / 255.16), abs=1e-9)
    assert samples["ss_cold"][1].path_inl == pytest.approx(0.5, abs=1e-6)


def test_bow_sign_follows_the_middle_point():
    assert bow([0, 1, 2, 3, 4], [0, 1, 2.5, 3, 4]) > 0
    assert bow([0, 1, 2, 3, 4], [0, 1, 1.5, 3, 4]) < 0
    assert bow([0, 1, 3, 3.5, 4], [0, 1, 3, 3.5, 4]) == pytest.approx(0, abs=1e-12)


def test_worst_in_either_order():
    rows = budget(str(CASES / "budget_run"))
    assert [row[0] for row in rows] == ["tt", "ss_cold"]
    tt, ss_cold = cells(rows, "tt"), cells(rows, "ss_cold")

    assert tt["INL through the path, worst / median (LSB)"].startswith("0.300 / ")
    assert tt["worst INL at sample"] == "1"
    assert ss_cold["INL through the path, worst / median (LSB)"].startswith("0.500 / ")
    assert ss_cold["worst INL at sample"] == "2"

    assert tt["worst array at sample"] == "2"
    assert ss_cold["worst array at sample"] == "1"

    assert (tt["OUT at code 0, lowest (mV)"], tt["lowest at sample"]) == ("95.0", "2")
    assert (ss_cold["OUT at code 0, lowest (mV)"], ss_cold["lowest at sample"]) == ("90.0", "2")


def test_pick_in_either_order():
    low = Sample(1, 0.2, 0, 0, 0, 0, 0.1)
    high = Sample(2, 0.6, 0, 0, 0, 0, 0.08)
    for samples in ([low, high], [high, low]):
        assert pick(samples, lambda sample: sample.path_inl) is high
        assert pick(samples, lambda sample: sample.pedestal, lowest=True) is high


def test_statistics_of_a_corner():
    tt = cells(budget(str(CASES / "budget_run")), "tt")
    assert tt["samples"] == "3"
    assert tt["path bow at code 128, sigma / mean (LSB)"] == "0.252 / 0.033"
    assert tt["M5 copy bow, sigma / mean (LSB)"] == "0.115 / -0.067"
    assert tt["OUT at code 0, mean / sigma (mV)"] == "100.0 / 5.0"


def test_split_supply_folder_left_out(capsys):
    assert main([str(CASES / "budget_run")]) == 0
    text = capsys.readouterr().out
    assert "vddd" not in text and "50.0" not in text
    assert len(text.splitlines()) == 3


def test_rst_table(run, capsys):
    target = run / "budget.rst"
    assert main([str(run), "--rst", str(target)]) == 0
    text = target.read_text()
    assert text.startswith(".. list-table::\n   :header-rows: 1\n\n   * - corner\n     - samples\n")
    assert "   * - tt\n     - 3\n     - 0.300 / " in text
    assert text == rst_table(budget(str(run)))


def test_corners_in_the_given_order(run):
    rows = budget(str(run), ["ss_cold", "tt"])
    assert [row[0] for row in rows] == ["ss_cold", "tt"]


def fails(run, reason, *options):
    target = run / "budget.rst"
    result = run_module("meas.budget", str(run), "--rst", str(target), *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("meas.budget: ")
    assert reason in result.stderr
    assert not target.exists()


def test_garbled_segment_line_fails(run):
    segments = run / SEGMENTS / "tt_sample_2" / "segments.txt"
    segments.write_text(segments.read_text().replace("seg7 ", "seg7 4.0e-06 "))
    with pytest.raises(MeasurementError, match="segments.txt:10: cannot read"):
        read_run(str(run))
    fails(run, "cannot read")


def test_garbled_path_line_fails(run):
    path = run / SEGMENTS / "ss_cold_sample_1" / "path.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[4] = lines[4].rstrip("\n") + lines.pop(5)
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="path.txt:5: cannot read"):
        read_run(str(run))


def test_missing_path_fails(run):
    (run / SEGMENTS / "tt_sample_3" / "path.txt").unlink()
    with pytest.raises(FileNotFoundError):
        read_run(str(run))
    fails(run, "tt_sample_3/path.txt")


def test_post_log_that_disagrees_fails(run):
    log = run / SEGMENTS / "ss_cold_sample_2" / "post.log"
    log.write_text(log.read_text().replace("inl_lsb = 0.5", "inl_lsb = 0.51"))
    fails(run, "post.log printed 0.51")


def test_post_log_without_figure_fails(run):
    log = run / SEGMENTS / "tt_sample_1" / "post.log"
    log.write_text("meas.linearity: operating point fell back to a transient\n")
    fails(run, "0 lines of inl_lsb")


def test_corner_without_samples_fails(run):
    fails(run, "no mismatch samples at ff_hot", "--corners", "tt,ff_hot")


def test_corner_with_one_sample_fails(run):
    shutil.rmtree(run / SEGMENTS / "ss_cold_sample_2")
    fails(run, "one sample at ss_cold")


def test_run_without_samples_fails(run):
    for folder in (run / SEGMENTS).glob("*_sample_*"):
        shutil.rmtree(folder)
    fails(run, "no mismatch samples")


def test_missing_run_fails(tmp_path):
    fails(tmp_path, "not found")


def test_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_budget_cases", CASES / "make_budget_cases.py")
    make_budget_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_budget_cases)
    make_budget_cases.main(tmp_path)

    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    stored = sorted(path.relative_to(CASES / "budget_run") for path in (CASES / "budget_run").rglob("*")
                    if path.is_file())
    assert written == stored
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / "budget_run" / name, shallow=False), name
        assert (tmp_path / name).read_text().startswith("# written by tests/cases/make_budget_cases.py\n")
