"""Write the segments run folder that tests/test_budget.py reads (tests/cases/budget_run)."""

import contextlib
import io
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import linearity  # noqa: E402

HEADER = "# written by tests/cases/make_budget_cases.py\n"

UNIT = 0.25e-6
OFFSET = 50e-6
SPAN = 0.5

# pedestal in V, a high unary cell (index, fraction) or None, and the bows at
# code 128 in LSB of the M5 copy (IOUT against the summed cells) and of the
# output stage (OUT against IOUT); at most one bow a sample, so the path's bow
# is that one exactly
SAMPLES = {
    "tt_sample_1": (0.100, None, 0.0, 0.3),
    "tt_sample_2": (0.095, (5, 0.01), -0.2, 0.0),
    "tt_sample_3": (0.105, None, 0.0, 0.0),
    "ss_cold_sample_1": (0.098, (9, 0.02), 0.0, 0.1),
    "ss_cold_sample_2": (0.090, None, 0.0, -0.5),
    # a split-supply run, which the budget leaves out
    "tt_vddd_1.08": (0.050, None, 0.0, 0.9),
}


def cells(high):
    unary = np.full(15, 16 * UNIT)
    if high is not None:
        unary[high[0]] *= 1 + high[1]
    binary = UNIT * np.array([1.0, 2.0, 4.0, 8.0])
    return unary, binary


def bowed(x, first, last, bow_lsb):
    """last - first over the span of x, with bow_lsb of that span's LSB at the point of code 128."""
    share = (x - x[0]) / (x[-1] - x[0])
    middle = share[linearity.PATH_CODES.index(128)]
    lsb = (last - first) / 255
    return first + share * (last - first) + bow_lsb * lsb * share * (1 - share) / (middle * (1 - middle))


def sample_files(pedestal, high, copy_bow, stage_bow):
    unary, binary = cells(high)
    summed = linearity.transfer_from_segments(OFFSET, unary, binary)[linearity.PATH_CODES]
    iout = bowed(summed, summed[0], summed[-1], copy_bow)
    out = bowed(iout, pedestal, pedestal + SPAN, stage_bow)

    names = ["offset"] + [f"seg{index}" for index in range(19)]
    segments = HEADER + "".join(f"{name} {value:.12e}\n"
                                for name, value in zip(names, [OFFSET, *unary, *binary]))
    path = HEADER + "# code iout out\n" + "".join(
        f"{code} {current:.12e} {level:.12e}\n" for code, current, level in zip(linearity.PATH_CODES, iout, out))
    return {"segments.txt": segments, "path.txt": path}


def post_log(folder):
    """What the bench's post script prints for the folder."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = linearity.main(["segments", str(folder / "segments.txt"), "--path", str(folder / "path.txt")])
    if status != 0:
        raise SystemExit(f"meas.linearity failed on {folder}")
    return HEADER + printed.getvalue()


def main(folder=None):
    top = Path(folder) if folder else Path(__file__).parent / "budget_run"
    for name, parameters in SAMPLES.items():
        sample = top / "spec" / "segments" / name
        sample.mkdir(parents=True, exist_ok=True)
        for file, text in sample_files(*parameters).items():
            (sample / file).write_text(text)
        (sample / "post.log").write_text(post_log(sample))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
