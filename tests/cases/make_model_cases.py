"""Write the block bench results that the model's parameter and linearity tests read."""

import sys
from pathlib import Path

import numpy as np

HEADER = "# written by tests/cases/make_model_cases.py\n"

# cells of 0.1 uA a unit on a 50 uA copy at code 0
OFFSET = 50e-6
UNIT = 0.1e-6
FULL = 255 * UNIT
PATH_CODES = [0, 64, 128, 192, 255]

# output path: 20 mV/uA with a bow of -0.6 LSB at mid-scale, swept to 40 uA
PEDESTAL = 0.1
GAIN = 2e4
CURVE = 0.6 * GAIN * UNIT / (FULL / 2) ** 2
SWEEP = np.arange(41) * 1e-6

# the copy of sample 2 falls 0.5 LSB short of its cells' sum at code 255
BEND = 0.5 * UNIT / FULL ** 2


def summed(code):
    return OFFSET + UNIT * code


def copy(current, bend):
    return current - bend * (current - OFFSET) ** 2


def output(iout):
    d = iout - OFFSET
    return PEDESTAL + GAIN * d + CURVE * d * (d - FULL)


def segments_text():
    lines = [HEADER, f"offset {OFFSET:.6e}\n"]
    lines += [f"seg{k} {16 * UNIT:.6e}\n" for k in range(15)]
    lines += [f"seg{15 + bit} {(1 << bit) * UNIT:.6e}\n" for bit in range(4)]
    return "".join(lines)


def path_text(bend):
    lines = [HEADER, "# code iout out\n"]
    for code in PATH_CODES:
        iout = copy(summed(code), bend)
        lines.append(f"{code} {iout:.12e} {output(iout):.12e}\n")
    return "".join(lines)


def output_path_text(sweep=SWEEP, shift=0.0, levels=output):
    lines = [HEADER]
    for sink in sweep:
        iout = OFFSET + shift + sink
        lines.append(f"{sink:.10e} {OFFSET + shift:.10e} {sink:.10e} {levels(iout):.10e}\n")
    return "".join(lines)


def log_text():
    return HEADER + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


BUFFER = HEADER + "zin_code0_ohm = 9.5\nzin_code128_ohm = 8.25\nzin_code255_ohm = 7.5\nzin_ohm = 9.5\n"
FIGURES = HEADER + "sum_code0_v = 0.35\niout_code0_ua = 50\nout_code0_v = 0.1\n"


def sample_files(bend):
    return {
        "segments": {"segments.txt": segments_text(), "path.txt": path_text(bend), "run.log": log_text()},
        "buffer": {"buffer.txt": BUFFER, "run.log": log_text()},
        "output_path": {"output_path.txt": output_path_text(), "output_path_figures.txt": FIGURES,
                        "run.log": log_text()},
    }


def variant_files():
    garbled = output_path_text().splitlines(keepends=True)
    garbled[10] = garbled[10].rstrip("\n") + " 1e-6\n"
    return {
        "output_path_other_sample.txt": output_path_text(shift=UNIT),
        "output_path_short.txt": output_path_text(sweep=SWEEP[:21]),
        "output_path_garbled.txt": "".join(garbled),
        "output_path_falling.txt": output_path_text(levels=lambda iout: 1.0 - output(iout)),
        "output_path_clipped.txt": output_path_text(levels=lambda iout: min(output(iout), output(80e-6))),
        "buffer_without_zin.txt": HEADER + "zin_code0_ohm = 9.5\n",
    }


def all_cases():
    cases = {}
    for sample, bend in ((1, 0.0), (2, BEND)):
        for bench, files in sample_files(bend).items():
            for name, text in files.items():
                cases[f"model_run/spec/{bench}/tt_sample_{sample}/{name}"] = text
    for name, text in variant_files().items():
        cases[f"model_blocks/{name}"] = text
    return cases


def main(folder=None):
    folder = Path(folder) if folder else Path(__file__).parent
    for name, text in all_cases().items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
