"""Write the run folders of the datasheet's corner tables that tests/test_characteristics.py reads."""

import importlib.util
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.linearity import inl_dnl, worst  # noqa: E402
from meas.waveform import ramp_from_waveform  # noqa: E402

HEADER = "# written by tests/cases/make_datasheet_cases.py\n"
HERE = Path(__file__).parent

spec = importlib.util.spec_from_file_location("make_cases", HERE / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

# each corner's ramp is the bowed staircase of make_cases.py scaled and shifted,
# which keeps its INL and DNL and moves its pedestal and full scale
CORNERS = {
    "tt": (1.0, 0.0, 0.893323, 0.771),
    "ss_hot": (1.1, -0.02, 0.7651, 0.742),
    "ss_cold": (1.05, 0.01, 0.7548, 0.803),
    "ff_hot": (0.9, 0.005, 0.9963, 0.702),
}
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_hot": 1.32}

# rejection in dB at codes 0, 128 and 255 and at 1 kHz, 1 MHz and 10 MHz
REJECTION = {"vdda": (52.0, 40.5, 21.25), "vddd": (80.0, 70.0, 45.0)}
LEVELS = {0: 0.119, 128: 0.367, 255: 0.615}


def ramp_folder(folder, scale, offset, power):
    t, out, clock = make_cases.staircase(round(make_cases.FIRST_EDGE + 256.5 * make_cases.PERIOD + 5e-9, 15))
    out = offset + scale * out
    folder.mkdir(parents=True)
    # the netlist that tells the source column which blocks were extracted
    shutil.copy(HERE / "datasheet_run" / "spec" / "loop" / "tt" / "cells.spice", folder)
    (folder / "ramp.txt").write_text(make_cases.wrdata_text(t, [out, clock]).replace(make_cases.HEADER, HEADER))
    codes, values = ramp_from_waveform(t, out, clock, make_cases.VDDD / 2, 190e-9)
    figures = worst(*inl_dnl(codes, values))
    (folder / "post.log").write_text(f"inl_lsb = {figures.inl_lsb:.6g}\ndnl_lsb = {figures.dnl_lsb:.6g}\n"
                                     f"power_logic_mw = 0.0288367\npower_mw = {power:.6g}\n")
    (folder / "run.log").write_text(f"power_vdda_mw = 0.858797\npower_vddd_mw = 0.00568846\n"
                                    f"power_blocks_mw = {power - 0.0288367:.6g}\n")
    return figures


def corners_run(folder):
    lines = ["row,where,value,unit,netlist"]
    for corner, (scale, offset, power, iref) in CORNERS.items():
        figures = ramp_folder(folder / "spec" / "ramp" / corner, scale, offset, power)
        lines.append(f"ramp_dnl,{corner},{figures.dnl_lsb:.6g},LSB,schematic")
        lines.append(f"iref_level,{corner},{iref:.6g},V,schematic")
        if corner == "tt":
            lines.append(f"ramp_inl,{corner},{figures.inl_lsb:.6g},LSB,schematic")
            lines.append(f"power,{corner},{power:.6g},mW,schematic")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def rejection_run(folder):
    for corner in ("tt", "ff_hot"):
        shift = 0.0 if corner == "tt" else -3.0
        lines = [HEADER.rstrip(), "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        for code, level in LEVELS.items():
            lines.append(f"out_v_code{code} = {level}")
            for supply, figures in REJECTION.items():
                for frequency, value in zip(("1khz", "1mhz", "10mhz"), figures):
                    lines.append(f"{supply}_rejection_{frequency}_db_code{code} = {value + shift + code / 255:.4f}")
        run = folder / "spec" / "supply_rejection" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("\n".join(lines) + "\n")


def main(folder=None):
    folder = Path(folder) if folder else HERE
    for name, write in (("datasheet_corners", corners_run), ("supply_rejection_run", rejection_run)):
        shutil.rmtree(folder / name, ignore_errors=True)
        write(folder / name)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
