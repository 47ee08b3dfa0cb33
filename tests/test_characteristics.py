import filecmp
import importlib.util
import json
import shutil

import pytest

from conftest import CASES, ROOT, run_module
from meas import MeasurementError
from meas.characteristics import (bench_post, characteristics, characteristics_rst, core_rst, find_commit,
                                  first_command, iref_levels, logic_rst, power_rst, power_split, ramp_corners,
                                  read_specs, read_values, worst)
from meas.datasheet import fill, fill_markdown, main as datasheet_main
from meas.figures import post_options
from meas.supply_rejection import main as rejection_main, supply_rejection

CONFIG = "tests/cases/datasheet.toml"
POWER_CONFIG = "tests/cases/datasheet_power.toml"
CORNERS_CONFIG = "tests/cases/datasheet_corners.toml"


def specs():
    return {spec.name: spec for spec in read_specs(ROOT / CONFIG, ROOT)}


def table(run):
    return {spec.name: cells[1:] for spec, cells in characteristics(str(run), ROOT / CONFIG, ROOT)}


FULL_CONFIG = "tests/cases/datasheet_full.toml"
PARTS = ["run", "characteristics", "power", "ramp", "iref", "model_linearity", "supply_rejection", "layout", "logic"]
DATASHEET = "Datasheet\n=========\n\n" + "".join(
    f".. generated {name} by make datasheet\n\n.. end of generated {name}\n\nText after {name}.\n\n" for name in PARTS)


@pytest.fixture
def run(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "datasheet_run", folder)
    return folder


@pytest.fixture
def full_run(run, cases):
    """The datasheet run with the corner tables' ramps, IREF levels and report figures added."""
    shutil.rmtree(run / "spec" / "ramp")
    shutil.copytree(cases / "datasheet_corners" / "spec" / "ramp", run / "spec" / "ramp")
    corners = (cases / "datasheet_corners" / "spec" / "values.csv").read_text().splitlines(keepends=True)[1:]
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.writelines(corners)
    report = json.loads((run / "report.json").read_text())
    report["figures"].update({"spec.ramp_inl": 0.6, "spec.ramp_dnl": 0.009375, "spec.power": 0.893323,
                              "spec.iref_level": 0.803})
    (run / "report.json").write_text(json.dumps(report))
    return run


def datasheet_arguments(run, config=CONFIG):
    (run / "datasheet.rst").write_text(DATASHEET)
    (run / "model_linearity.txt").write_text("corner  model INL\ntt      0.3\n")
    return [str(run), "--config", config, "--commit", "abc1234", "--datasheet", str(run / "datasheet.rst"),
            "--core", str(CASES / "datasheet_core"), "--model-linearity", str(run / "model_linearity.txt"),
            "--supply-rejection", str(CASES / "supply_rejection_run"),
            "--supply-rejection-config", CORNERS_CONFIG]


def test_rows_in_order_with_own_rows_last():
    names = [spec.name for spec in read_specs(ROOT / CONFIG, ROOT)]
    assert names == ["inl", "inl_stretch", "stability", "logic_bench", "setup_slack", "hold_slack", "route",
                     "inl_split_supply"]
    assert [spec.own for spec in read_specs(ROOT / CONFIG, ROOT)] == [False] * 7 + [True]


@pytest.mark.parametrize("name", ["datasheet_run/spec/values.csv", "datasheet_values_reversed.csv"])
def test_worst_in_either_order(cases, name):
    values = read_values(cases / name)
    rows = specs()
    assert worst(rows["inl"], values["inl"]) == (0.7, "ss_cold sample 1")
    assert worst(rows["stability"], values["stability"]) == (47.5, "ss_cold")


def test_table(run):
    rows = table(run)
    assert rows["inl"] == ["at most 0.8 LSB", "0.5 LSB (worst of 3)", "0.7 LSB", "ss_cold sample 1",
                           "met", "extracted core, schematic bias and output"]
    assert rows["inl_stretch"][4] == "missed (stretch goal)"
    assert rows["stability"][:5] == ["at least 45 deg", "56.8 deg", "47.5 deg", "ss_cold", "met"]
    assert rows["inl_split_supply"][1:4] == ["no tt run", "0.35 LSB", "ff_hot vddd=1.08"]


def test_rows_without_corner(run):
    rows = table(run)
    assert rows["setup_slack"][1:4] == ["no tt run", "23.7 ns", "slow Liberty corner"]
    assert rows["hold_slack"][3] == "fast Liberty corner"
    assert rows["route"][1:4] == ["0", "0", "no corner"]


def test_row_without_figure_is_not_measured(run):
    row = table(run)["logic_bench"]
    assert row[1:5] == ["not measured"] * 4
    assert row[5] == "RTL in Icarus"


def test_reversed_file_gives_the_same_table(run, cases):
    before = table(run)
    shutil.copy(cases / "datasheet_values_reversed.csv", run / "spec" / "values.csv")
    assert table(run) == before


def test_flow_figures(run):
    text = logic_rst(str(run), ROOT / CONFIG, ROOT)
    assert "1,404 um2" in text and "10,585 um2 (103 um square)" in text
    assert "23.7 ns" in text and "0.068 ns" in text


def test_flow_without_report_is_not_measured(run):
    shutil.rmtree(run / "spec" / "flow")
    text = logic_rst(str(run), ROOT / CONFIG, ROOT)
    assert text.count("not measured") == 2


def test_drawn_core(run, cases):
    text = core_rst(str(cases / "datasheet_core"))
    assert "46,795 um2" in text and "pass, 89 devices and 52 ports match" in text


def test_typical_is_the_worst_tt_sample(run):
    text = characteristics_rst(str(run), ROOT / CONFIG, ROOT)
    assert "0.5 LSB (worst of 3)" in text
    assert "median" not in text


def test_garbled_line_fails(cases):
    with pytest.raises(MeasurementError, match=":15: 4 fields"):
        read_values(cases / "datasheet_values_garbled.csv")


def test_unknown_row_fails(cases):
    with pytest.raises(MeasurementError, match="no \\[\\[spec\\]\\] row is named 'stability'"):
        read_values(cases / "datasheet_run/spec/values.csv", {"inl", "inl_stretch", "inl_split_supply"})


def test_report_that_disagrees_fails(run):
    report = run / "report.json"
    report.write_text(report.read_text().replace('"spec.stability": 47.5', '"spec.stability": 56.8'))
    with pytest.raises(MeasurementError, match="worst stability"):
        table(run)


def test_missing_values_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        table(run)
    result = run_module("meas.datasheet", *datasheet_arguments(run))
    assert result.returncode == 1
    assert "values.csv" in result.stderr
    assert (run / "datasheet.rst").read_text() == DATASHEET


def test_commit_outside_a_clone_fails(tmp_path):
    assert find_commit(str(tmp_path), "abc1234") == "abc1234"
    with pytest.raises(MeasurementError, match="COMMIT"):
        find_commit(str(tmp_path))
    with pytest.raises(MeasurementError, match="no run folder"):
        find_commit(str(tmp_path / "missing"), "abc1234")


def judged_power(run, value):
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write(f"power,tt,{value},mW,schematic\n")


def test_power_split(run):
    figures = power_split(str(run), ROOT / CONFIG, ROOT)
    assert figures["power_vdda_mw"] == 0.858797
    assert figures["power_vddd_mw"] == 0.00568846
    assert figures["power_logic_mw"] == 0.0288367
    assert figures["power_mw"] == 0.893323


def test_power_table(run):
    judged_power(run, 0.893323)
    text = power_rst(str(run), ROOT / POWER_CONFIG, ROOT)
    rows = text.split("   * - ")[1:]
    assert [row.split("\n")[0] for row in rows] == ["supply", "VDDA", "VDDD", "VDDD", "both"]
    assert [row.rstrip().split("- ")[-1] for row in rows[1:]] == ["0.859", "0.00569", "0.0288", "0.893"]


def test_power_that_disagrees_with_values_fails(run):
    judged_power(run, 0.884)
    with pytest.raises(MeasurementError, match="values.csv gives power 0.884 mW at tt"):
        power_split(str(run), ROOT / POWER_CONFIG, ROOT)


def test_judged_power_missing_fails(run):
    with pytest.raises(MeasurementError, match="values.csv has no power at tt"):
        power_split(str(run), ROOT / POWER_CONFIG, ROOT)


@pytest.mark.parametrize("log, name", [("run.log", "power_vddd_mw"), ("post.log", "power_logic_mw")])
def test_missing_power_figure_fails(run, log, name):
    path = run / "spec" / "ramp" / "tt" / log
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(name)))
    with pytest.raises(MeasurementError, match=f"{log}: no {name}"):
        power_split(str(run), ROOT / CONFIG, ROOT)
    result = run_module("meas.datasheet", *datasheet_arguments(run))
    assert result.returncode == 1
    assert name in result.stderr
    assert (run / "datasheet.rst").read_text() == DATASHEET


def test_power_printed_twice_fails(run):
    path = run / "spec" / "ramp" / "tt" / "post.log"
    path.write_text(path.read_text() + "power_mw = 0.9\n")
    with pytest.raises(MeasurementError, match="power_mw printed twice"):
        power_split(str(run), ROOT / CONFIG, ROOT)


def test_power_that_does_not_add_up_fails(run):
    path = run / "spec" / "ramp" / "tt" / "post.log"
    path.write_text(path.read_text().replace("power_mw = 0.893323", "power_mw = 0.884"))
    with pytest.raises(MeasurementError, match="do not add up to power_mw"):
        power_split(str(run), ROOT / CONFIG, ROOT)


def test_power_without_ramp_run_fails(run):
    shutil.rmtree(run / "spec" / "ramp")
    with pytest.raises(MeasurementError, match="no ramp run at tt"):
        power_split(str(run), ROOT / CONFIG, ROOT)


def test_step_post_line():
    options = post_options(bench_post(ROOT / "signoff/felspar_ramp.toml", "step"))
    assert options.edge == pytest.approx([1050e-9, 1250e-9])
    assert options.window_end == pytest.approx([1250e-9, 1449e-9])
    assert options.band_lsb == 0.5


def test_ramp_post_line_ends_at_its_first_command():
    options = post_options(bench_post(ROOT / "signoff/felspar_ramp.toml", "ramp"))
    assert options.first_edge_after == pytest.approx(490e-9)
    assert first_command("python3 -m a x 490n; python3 -m b --log run.log") == ["python3", "-m", "a", "x", "490n"]
    assert first_command("a 'b; c' && d") == ["a", "b; c"]


def test_ramp_at_every_corner(cases):
    rows = ramp_corners(str(cases / "datasheet_corners"), ROOT / CORNERS_CONFIG, ROOT)
    assert [row[0] for row in rows] == ["tt", "ss_hot", "ss_cold", "ff_hot"]
    assert [row[1:3] for row in rows] == [["0.600", "0.009"]] * 4
    assert [row[3] for row in rows] == ["0.893", "0.765", "0.755", "0.996"]
    # pedestal and full scale of the bowed ramp, scaled and shifted at each corner
    assert rows[0][4:] == ["100.0", "500.0"]
    assert rows[1][4:] == ["90.0", "550.0"]


def test_ramp_that_disagrees_with_its_post_log_fails(cases, tmp_path):
    folder = tmp_path / "corners"
    shutil.copytree(cases / "datasheet_corners", folder)
    post = folder / "spec" / "ramp" / "ss_cold" / "post.log"
    post.write_text(post.read_text().replace("inl_lsb = 0.6", "inl_lsb = 0.61"))
    with pytest.raises(MeasurementError, match="ss_cold: ramp.txt gives inl_lsb 0.6, post.log 0.61"):
        ramp_corners(str(folder), ROOT / CORNERS_CONFIG, ROOT)


def test_ramp_missing_at_a_corner_fails(cases, tmp_path):
    folder = tmp_path / "corners"
    shutil.copytree(cases / "datasheet_corners", folder)
    shutil.rmtree(folder / "spec" / "ramp" / "ff_hot")
    with pytest.raises(MeasurementError, match="no ramp run at ff_hot"):
        ramp_corners(str(folder), ROOT / CORNERS_CONFIG, ROOT)


def test_iref_levels(cases):
    levels = iref_levels(str(cases / "datasheet_corners"), ROOT / CORNERS_CONFIG, ROOT)
    assert levels == [("tt", 1.2, 0.771), ("ss_hot", 1.08, 0.742), ("ss_cold", 1.08, 0.803),
                      ("ff_hot", 1.32, 0.702)]


def test_iref_without_its_row_fails(run):
    with pytest.raises(MeasurementError, match="no \\[\\[spec\\]\\] row takes wake_gap.iref_v"):
        iref_levels(str(run), ROOT / CONFIG, ROOT)


def test_iref_missing_at_a_corner_fails(cases, tmp_path):
    folder = tmp_path / "corners"
    shutil.copytree(cases / "datasheet_corners", folder)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("iref_level,ss_hot")))
    with pytest.raises(MeasurementError, match="no iref_level \\(wake_gap.iref_v\\) at ss_hot"):
        iref_levels(str(folder), ROOT / CORNERS_CONFIG, ROOT)


def test_supply_rejection(cases):
    rows = supply_rejection(str(cases / "supply_rejection_run"), ROOT / CORNERS_CONFIG, ROOT)
    assert len(rows) == 6
    assert rows[0] == ["tt", "0", "0.119", "52.0", "40.5", "21.2", "80.0", "70.0", "45.0"]
    assert rows[2] == ["tt", "255", "0.615", "53.0", "41.5", "22.2", "81.0", "71.0", "46.0"]
    assert rows[3][:4] == ["ff_hot", "0", "0.119", "49.0"]


def test_supply_rejection_table(cases, tmp_path, capsys):
    table = tmp_path / "table.txt"
    assert rejection_main([str(cases / "supply_rejection_run"), "--config", CORNERS_CONFIG,
                           "--table", str(table)]) == 0
    printed = capsys.readouterr().out
    assert printed == table.read_text()
    assert printed.splitlines()[0].split() == ["corner", "code", "OUT", "(V)", "VDDA", "1", "kHz", "VDDA", "1", "MHz",
                                               "VDDA", "10", "MHz", "VDDD", "1", "kHz", "VDDD", "1", "MHz",
                                               "VDDD", "10", "MHz"]


@pytest.mark.parametrize("change, reason", [
    (lambda log: log.replace("vddd_rejection_1mhz_db_code128", "vddd_rejection_2mhz_db_code128"),
     "no vddd_rejection_1mhz_db_code128"),
    (lambda log: log + "Note: Transient op started\n", "transient fallback"),
    (lambda log: log.replace("Doing analysis", "Skipping"), "no analysis ran"),
])
def test_supply_rejection_refusals(cases, tmp_path, capsys, change, reason):
    folder = tmp_path / "rejection"
    shutil.copytree(cases / "supply_rejection_run", folder)
    log = folder / "spec" / "supply_rejection" / "ff_hot" / "run.log"
    log.write_text(change(log.read_text()))
    assert rejection_main([str(folder), "--config", CORNERS_CONFIG]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


def test_supply_rejection_without_runs_fails(tmp_path, capsys):
    assert rejection_main([str(tmp_path), "--config", CORNERS_CONFIG]) != 0
    assert "no supply_rejection runs" in capsys.readouterr().err


def test_datasheet_parts_are_filled_in_place(full_run):
    assert datasheet_main(datasheet_arguments(full_run, FULL_CONFIG)) == 0
    text = (full_run / "datasheet.rst").read_text()
    assert "include::" not in text
    for name in PARTS:
        assert text.count(f".. generated {name} by meas/datasheet.py through make datasheet") == 1
        assert text.count(f".. end of generated {name}\n\nText after {name}.") == 1
    assert ".. |run| replace:: the ``make signoff`` run of commit abc1234" in text
    assert "    corner  model INL\n    tt      0.3\n" in text
    assert "from the make supply-rejection run (" in text
    assert "     - 0.803\n" in text


README = "# Project\n\n## Results\n\n<!-- generated results by make datasheet -->\n\n<!-- end of generated results -->\n\nText after.\n"


def test_readme_results_are_the_datasheets_rows(full_run):
    (full_run / "README.md").write_text(README)
    arguments = datasheet_arguments(full_run, FULL_CONFIG) + ["--readme", str(full_run / "README.md")]
    assert datasheet_main(arguments) == 0
    text = (full_run / "README.md").read_text()
    assert text.startswith("# Project\n\n## Results\n\n<!-- generated results by meas/datasheet.py through make datasheet, "
                           "from the sign-off run of commit abc1234 (")
    assert text.endswith("<!-- end of generated results -->\n\nText after.\n")
    rows = characteristics(str(full_run), ROOT / FULL_CONFIG, ROOT)
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert lines[0] == "| parameter | limit | typical (tt) | worst | at | state | source |"
    assert len(lines) == len(rows) + 1 + any(spec.own for spec, _ in rows)
    for spec, cells in rows:
        assert "| " + " | ".join(cells) + " |" in lines
    assert datasheet_main(arguments) == 0
    assert (full_run / "README.md").read_text() == text


def test_readme_without_markers_leaves_both_documents_alone(full_run, capsys):
    (full_run / "README.md").write_text("# Project\n")
    arguments = datasheet_arguments(full_run, FULL_CONFIG) + ["--readme", str(full_run / "README.md")]
    assert datasheet_main(arguments) != 0
    assert "the README has 0 parts marked as generated results" in capsys.readouterr().err
    assert (full_run / "README.md").read_text() == "# Project\n"
    assert (full_run / "datasheet.rst").read_text() == DATASHEET


def test_markdown_markers_must_be_there_once():
    with pytest.raises(MeasurementError, match="has 2 parts marked as generated results"):
        fill_markdown(README + README, "results", "table", "generated results by make datasheet")


def test_datasheet_is_idempotent(full_run):
    arguments = datasheet_arguments(full_run, FULL_CONFIG)
    assert datasheet_main(arguments) == 0
    first = (full_run / "datasheet.rst").read_text()
    assert datasheet_main(arguments) == 0
    assert (full_run / "datasheet.rst").read_text() == first


def test_datasheet_without_iref_levels_is_left_alone(full_run, capsys):
    values = full_run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("iref_level,")))
    report = json.loads((full_run / "report.json").read_text())
    del report["figures"]["spec.iref_level"]
    (full_run / "report.json").write_text(json.dumps(report))
    assert datasheet_main(datasheet_arguments(full_run, FULL_CONFIG)) != 0
    assert "values.csv has no iref_level (wake_gap.iref_v) at tt" in capsys.readouterr().err
    assert (full_run / "datasheet.rst").read_text() == DATASHEET


@pytest.mark.parametrize("text, count", [("no markers\n", 0), (DATASHEET + DATASHEET, 2)])
def test_markers_must_be_there_once(text, count):
    with pytest.raises(MeasurementError, match=f"has {count} parts marked as generated power"):
        fill(text, "power", "table", ".. generated power by make datasheet")


def test_corner_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_datasheet_cases", CASES / "make_datasheet_cases.py")
    make_datasheet_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_datasheet_cases)
    make_datasheet_cases.main(tmp_path)
    for name in ("datasheet_corners", "supply_rejection_run"):
        written = sorted(path.relative_to(tmp_path) for path in (tmp_path / name).rglob("*") if path.is_file())
        committed = sorted(path.relative_to(CASES) for path in (CASES / name).rglob("*") if path.is_file())
        assert written == committed
        for path in written:
            assert filecmp.cmp(tmp_path / path, CASES / path, shallow=False), path
