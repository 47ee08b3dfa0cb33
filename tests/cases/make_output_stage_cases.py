"""Write the sink sweeps, netlists, records and headroom files that tests/test_output_stage.py reads."""

import sys
from pathlib import Path

import numpy as np

HEADER = "# written by tests/cases/make_output_stage_cases.py\n"

# bowed sweep, +0.4 LSB at code 128
PEDESTAL = 0.1
LSB = 0.5 / 255
BOW_LSB = 0.4


def bowed_sweep(codes):
    codes = np.asarray(codes, dtype=float)
    return PEDESTAL + codes * LSB + BOW_LSB * LSB * codes * (255 - codes) / (128 * 127)


def wrdata(codes):
    return HEADER + "".join(f" {code:.10e}  {level:.10e} \n" for code, level in zip(codes, bowed_sweep(codes)))


def sweep_cases():
    codes = np.arange(256)
    lines = wrdata(codes).splitlines(keepends=True)

    # two lines run together, as from an interrupted write
    lines[51] = lines[51].rstrip("\n") + lines.pop(52)
    return {
        "output_sweep_bow.txt": wrdata(codes),
        "output_sweep_17.txt": wrdata(list(range(0, 256, 16)) + [255]),
        "output_sweep_short.txt": wrdata(range(0, 256, 32)),
        "output_sweep_no128.txt": wrdata([code for code in codes if code != 128]),
        "output_sweep_garbled.txt": "".join(lines),
    }


# a top cell over a wrapper that holds the follower, and an output stage whose
# mirror input feeds iout through a cascode
CELLS = """* synthetic cells
.subckt follower VDDA VSS SUM IOUT BIAS
xib X BIAS VDDA VDDA sg13_lv_pmos w=16u l=1u m=20
xm1 X SUM VSS VSS sg13_lv_nmos
+ w=90u l=0.3u
xm5 IOUT X VSS VSS sg13_lv_nmos w={max(1, 2) * 1u} l=0.5u $ inline comment
rshift X VSS 10k
.ends
.subckt wrapper VDDA VSS SUM IOUT BIAS
xbuffer VDDA VSS SUM IOUT BIAS follower
cdump SUM VSS 1p
.ends
.subckt stage VDDA VSS IOUT OUT BIAS
xin1 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xin2 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xcascode IOUT gate drain_in VDDA sg13_lv_pmos w=5u l=0.2u m=4
xout1 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xcascode_out OUT gate drain_out VDDA sg13_lv_pmos w=5u l=0.13u
xsink IOUT BIAS VSS VSS sg13_lv_nmos w=2u l=1u
xload OUT VSS VSS rppd w=2u l=19u
.ends
"""


def netlist_cases():
    unclosed = CELLS.rsplit(".ends", 1)[0]
    return {"output_cells.sp": CELLS, "output_cells_unclosed.sp": unclosed}


def record(corner, seed, iin, bow, inl):
    return f"corner {corner}\nseed {seed}\niin_code0_ua {iin}\nout_code0_v 0.08\nbow128_lsb {bow}\ninl_lsb {inl}\n"


def record_cases():
    return {
        "output_record.txt": HEADER + record("tt", 7, 10.5, -0.2, 0.25) + "sink_code0_ua 48.4\n",
        "output_record_garbled.txt": HEADER + record("tt", 7, 10.5, "-0.2x", 0.25),
        "output_record_missing.txt": HEADER + "corner tt\nseed 7\niin_code0_ua 10.5\nout_code0_v 0.08\ninl_lsb 0.25\n",
    }


# code, device, vds, vdss, vgt, ids: one device in saturation, one in triode,
# one in weak inversion and one off
HEADROOM = {
    "tt": [("xcore.xm1", 0.30, 0.10, 0.05, 2e-4), ("xout.xin1", 0.12, 0.13, 0.02, 3e-6),
           ("xout.xsink", 0.25, 0.11, -0.02, 1e-5), ("xout.xoff", 0.60, 0.10, -0.4, 1e-13)],
    "ss_hot": [("xcore.xm1", 0.28, 0.10, 0.05, 2e-4), ("xout.xin1", 0.19, 0.13, 0.02, 3e-6),
               ("xout.xsink", 0.15, 0.11, -0.02, 1e-5), ("xout.xoff", 0.60, 0.10, -0.4, 1e-13)],
}


def headroom_text(corner, rows):
    lines = [HEADER, f"corner {corner}\n", "# code device vds vdss vgt ids\n"]
    for code in (0, 255):
        lines += [f"{code} {name} {vds} {vdss} {vgt} {ids}\n" for name, vds, vdss, vgt, ids in rows]
    return "".join(lines)


def headroom_cases():
    cases = {f"output_headroom_{corner}.txt": headroom_text(corner, rows) for corner, rows in HEADROOM.items()}
    cases["output_headroom_garbled.txt"] = headroom_text("ff_hot", HEADROOM["tt"]).replace("0.13 0.02", "0.13")
    return cases


def main(folder=None):
    folder = Path(folder) if folder else Path(__file__).parent
    for group in (sweep_cases, netlist_cases, record_cases, headroom_cases):
        for name, text in group().items():
            (folder / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
