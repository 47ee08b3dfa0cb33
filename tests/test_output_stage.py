import re

import numpy as np
import pytest

from benches.output_stage import (CORE_IOUT, FOLLOWER, OUTPUT, deck, nominal_header, read_sections,
                                  set_code, steered, wiring)
from conftest import ROOT
from meas import MeasurementError
from meas.output_stage import (MISMATCH_FIGURES, devices, headroom_tables, instance_paths, main, mirror_input,
                               mismatch_table, mos_instances, read_headroom, read_record,
                               read_subcircuits, read_sweep, transfer_figures)

CELLS = ("ramp_bias", "ramp_core", "ramp_output")


# sink sweeps

def test_bow_known_answer(cases):
    figures = transfer_figures(*read_sweep(cases / "output_sweep_bow.txt"))
    assert figures["bow128_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["lsb_mv"] == pytest.approx(500 / 255, rel=1e-6)
    assert figures["out_code0_v"] == pytest.approx(0.1, abs=1e-9)


def test_seventeen_points_are_enough(cases):
    figures = transfer_figures(*read_sweep(cases / "output_sweep_17.txt"))
    assert figures["bow128_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("output_sweep_short.txt", "8 points, at least 17"),
    ("output_sweep_no128.txt", "no point at code 128"),
    ("output_sweep_garbled.txt", "4 columns where the file has 2"),
    ("output_sweep_absent.txt", "No such file"),
])
def test_bad_sweep_is_refused(cases, name, message):
    with pytest.raises((MeasurementError, OSError), match=message):
        transfer_figures(*read_sweep(cases / name))


def test_falling_sweep_is_refused(cases):
    codes, out = read_sweep(cases / "output_sweep_bow.txt")
    with pytest.raises(MeasurementError, match="not positive"):
        transfer_figures(codes, out[::-1])


# netlists

def test_synthetic_cells(cases):
    cells = read_subcircuits((cases / "output_cells.sp").read_text())
    top = read_subcircuits(".subckt top A B\nxwrap VDDA 0 SUM IOUT BIAS wrapper\nxstage VDDA 0 IOUT OUT BIAS stage\n.ends\n")
    tops = top["top"].instances
    assert instance_paths(cells, tops, "follower") == [["xwrap", "xbuffer"]]

    found = devices(cells, tops, "follower")
    assert [device.label for device in found] == ["xwrap.xbuffer.xib", "xwrap.xbuffer.xm1", "xwrap.xbuffer.xm5"]
    assert found[1].vector == "@n.xwrap.xbuffer.xm1.nsg13_lv_nmos"
    assert [device.polarity for device in found] == ["p", "n", "n"]
    assert [instance.nodes for instance, _ in mos_instances(cells, "follower")][2] == ["IOUT", "X", "VSS", "VSS"]
    assert [instance.name for instance in mirror_input(cells, "stage")] == ["xin1", "xin2"]


def test_unclosed_subcircuit_is_refused(cases):
    with pytest.raises(MeasurementError, match="has no .ends"):
        read_subcircuits((cases / "output_cells_unclosed.sp").read_text())


def test_missing_cell_is_refused(cases):
    cells = read_subcircuits((cases / "output_cells.sp").read_text())
    with pytest.raises(MeasurementError, match="no subcircuit ramp_fvf"):
        mos_instances(cells, "ramp_fvf")


def current_cells():
    return read_subcircuits("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS))


def test_current_netlists():
    cells = current_cells()
    wires = wiring(ROOT, cells)
    tops = [wires.bias, wires.core, wires.output]

    # every kit mos line of the two blocks, counted apart from the parser
    for cell, file in ((FOLLOWER, "ramp_core.sp"), (OUTPUT, "ramp_output.sp")):
        body = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends", (ROOT / "spice" / file).read_text()).group(0)
        count = len(re.findall(r"(?m)^x\S*\s.*\bsg13_lv_[np]mos\b", body))
        found = devices(cells, tops, cell)
        assert len(found) == count > 0
        assert all(device.vector.startswith("@n.x") for device in found)

    inputs = mirror_input(cells, OUTPUT)
    assert inputs and all(instance.nodes[1].lower() == "iout" for instance in inputs)
    assert CORE_IOUT in wires.core.nodes and CORE_IOUT not in wires.output.nodes
    assert len(wires.sum_gates) == len(wires.dump_gates) == 19


def test_deck_of_current_netlists():
    wires = wiring(ROOT, current_cells())
    text = deck("title", "header.spice", "cells.spice", ROOT, wires, [f"viout {wires.iout} {CORE_IOUT} 0"],
                set_code(128) + ["op"])
    assert text.startswith("title\n.include header.spice\n.include cells.spice\n")
    assert len(re.findall(r"(?m)^vsum\d+ ", text)) == 19
    assert f"viout {wires.iout} {CORE_IOUT} 0" in text
    assert "alter vsum7 dc = 0" in text and "alter vsum8 dc = $high" in text
    assert text.rstrip().endswith(".end")


def test_codes_steer_cells():
    assert steered(0) == [False] * 19
    assert steered(255) == [True] * 19
    assert steered(128) == [True] * 8 + [False] * 11
    assert steered(5) == [False] * 15 + [True, False, True, False]
    with pytest.raises(MeasurementError):
        steered(256)


def test_nominal_header():
    text = (".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
            ".lib /kit/cornerDIO.lib dio_ss\n.option seed=4\n")
    assert nominal_header(text) == (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                                    ".lib /kit/cornerDIO.lib dio_ss\n.option seed=4\n")


def test_printed_sections():
    log = "Note: x\nsection code0\nv(iout) = 7.6e-01\n@n.xo.xm.nsg13_lv_pmos[ids] = 2.5e-06\nsection code255\nv(iout) = 6.6e-01\n"
    sections = read_sections(log, "log")
    assert sections["code0"]["@n.xo.xm.nsg13_lv_pmos[ids]"] == 2.5e-6
    assert sections["code255"]["v(iout)"] == 0.66


# tables

def test_record_known_answer(cases):
    record = read_record(cases / "output_record.txt", MISMATCH_FIGURES)
    assert record == {"corner": "tt", "seed": 7, "iin_code0_ua": 10.5, "out_code0_v": 0.08, "bow128_lsb": -0.2,
                      "inl_lsb": 0.25}


@pytest.mark.parametrize("name, message", [
    ("output_record_garbled.txt", "not a number"),
    ("output_record_missing.txt", "missing bow128_lsb"),
])
def test_bad_record_is_refused(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        read_record(cases / name, MISMATCH_FIGURES)


def test_mismatch_table_known_answer():
    records = [{"corner": "tt", "seed": seed, "iin_code0_ua": iin, "out_code0_v": iin / 100, "bow128_lsb": bow,
                "inl_lsb": abs(bow)} for seed, iin, bow in ((1, 10.0, 0.1), (2, 12.0, -0.3), (3, 8.0, 0.2))]
    lines = mismatch_table(records, ["tt"]).splitlines()
    assert lines[1].split() == ["tt", "iin_code0_ua", "3", "10.000", "2.000", "8.000", "3"]
    assert lines[2].split() == ["tt", "out_code0_v", "3", "0.100", "0.020", "0.080", "3"]
    assert lines[3].split() == ["tt", "bow128_lsb", "3", "0.000", "0.265", "-0.300", "2"]
    assert lines[4].split() == ["tt", "inl_lsb", "3", "0.200", "0.100", "0.300", "2"]
    with pytest.raises(MeasurementError, match="0 seeds at ss_hot"):
        mismatch_table(records, ["tt", "ss_hot"])


def test_headroom_known_answer(cases):
    files = [cases / "output_headroom_tt.txt", cases / "output_headroom_ss_hot.txt"]
    text = headroom_tables(files, ("tt", "ss_hot"))
    tables = text.split("\n\n")
    assert tables[0].startswith("code 0:")
    rows = [line.split() for line in tables[0].splitlines()[2:]]
    assert [row[0] for row in rows] == ["xout.xin1", "xout.xsink", "xcore.xm1", "xout.xoff"]
    assert rows[0] == ["xout.xin1", "-10.0", "triode", "*", "60.0", "sat"]
    assert rows[1] == ["xout.xsink", "140.0", "weak", "40.0", "weak", "*"]
    assert rows[3][2] == "off"


def test_garbled_headroom_is_refused(cases):
    with pytest.raises(MeasurementError, match="cannot read '0 xout.xin1 0.12 0.13 3e-06'"):
        read_headroom(cases / "output_headroom_garbled.txt")


def test_headroom_needs_every_corner(cases):
    with pytest.raises(MeasurementError, match="no headroom file for ss_cold"):
        headroom_tables([cases / "output_headroom_tt.txt"], ("tt", "ss_cold"))


def test_cli_tables(cases, tmp_path, capsys):
    for seed in (1, 2):
        run = tmp_path / "mismatch" / "spec" / "output_mismatch" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        text = (cases / "output_record.txt").read_text().replace("seed 7", f"seed {seed}")
        (run / "figures.txt").write_text(text.replace("10.5", str(10 + seed)))
    table = tmp_path / "mismatch_table.txt"
    assert main(["mismatch", str(tmp_path / "mismatch"), "--corners", "tt", "--table", str(table)]) == 0
    assert capsys.readouterr().out == table.read_text()
    assert "iin_code0_ua" in table.read_text()

    assert main(["headroom", str(tmp_path / "absent"), "--corners", "tt"]) == 1
    assert "no headroom.txt" in capsys.readouterr().err
