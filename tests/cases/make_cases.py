"""Write the synthetic ramps, segment currents and waveforms that the tests read."""

import sys
from pathlib import Path

import numpy as np

HEADER = "# written by tests/cases/make_cases.py\n"

# bowed ramp
PEDESTAL = 0.1
LSB = 0.5 / 255
BOW_INL = -0.6
BOW = BOW_INL * LSB / (128 * 127)

# segment currents
UNIT = 2e-6
OFFSET = 0.5e-6
HIGH_CELL = 5

# staircase clock, 20 MS/s
PERIOD = 50e-9
FIRST_EDGE = 200e-9
VDDD = 1.2
CLOCK_SLEW = 0.1e-9
OUT_DELAY = 3e-9
OUT_RISE = 2e-9

# settling
STEP_LOW = 0.1
STEP_HIGH = 0.6


def bowed_ramp():
    codes = np.arange(256)
    return PEDESTAL + codes * LSB + BOW * codes * (255 - codes)


def ramp_text(pairs):
    return HEADER + "".join(f"{code} {value:.12e}\n" for code, value in pairs)


def wrdata_text(t, vectors):
    lines = [HEADER]
    for index, time in enumerate(t):
        lines.append(" ".join(f"{time:.10g} {vector[index]:.10g}" for vector in vectors) + "\n")
    return "".join(lines)


def ramp_cases():
    values = bowed_ramp()
    pairs = list(enumerate(values))
    garbled = [f"{code} {value:.12e}\n" for code, value in pairs]

    # two lines run together, as from an interrupted write
    garbled[100] = garbled[100].rstrip("\n") + garbled.pop(101)
    return {
        "ramp_bow.txt": ramp_text(pairs),
        "ramp_reversed.txt": ramp_text(pairs[::-1]),
        "ramp_truncated.txt": ramp_text(pairs[:200]),
        "ramp_duplicate.txt": ramp_text(pairs[:78] + [pairs[77]] + pairs[78:]),
        "ramp_missing.txt": ramp_text(pairs[:78] + pairs[79:]),
        "ramp_garbled.txt": HEADER + "".join(garbled),
        "ramp_falling.txt": ramp_text(zip(range(256), values[::-1])),
        "sweep_bow.txt": HEADER + "v-sweep v(out)\n" + "".join(
            f" {code:.8e}  {value:.12e} \n" for code, value in pairs),
    }


def segment_cases():
    # every unary cell is 16 units, seg5 one unit more
    units = [16.0] * 15 + [1.0, 2.0, 4.0, 8.0]
    units[HIGH_CELL] += 1
    lines = [HEADER, f"offset {OFFSET:.6e}\n"]
    lines += [f"seg{index} {unit * UNIT:.6e}\n" for index, unit in enumerate(units)]
    return {"segments_cell.txt": "".join(lines)}


def path_cases():
    # even cells, so the code-to-output bow comes from the path alone
    units = [16.0] * 15 + [1.0, 2.0, 4.0, 8.0]
    lines = [HEADER, f"offset {OFFSET:.6e}\n"]
    lines += [f"seg{index} {unit * UNIT:.6e}\n" for index, unit in enumerate(units)]

    codes = [0, 64, 128, 192, 255]
    rows = [(code, OFFSET + code * UNIT, bowed_ramp()[code]) for code in codes]
    falling = [(code, sink, rows[-1 - index][2]) for index, (code, sink, _) in enumerate(rows)]

    def path_text(rows):
        return HEADER + "".join(f"{code} {sink:.12e} {level:.12e}\n" for code, sink, level in rows)

    return {
        "segments_even.txt": "".join(lines),
        "path_bow.txt": path_text(rows),
        "path_missing.txt": path_text(rows[:2] + rows[3:]),
        "path_falling.txt": path_text(falling),
        "path_other_iout.txt": path_text([(code, 2 * sink + 1e-6, level) for code, sink, level in rows]),
    }


def staircase(end):
    """Clock falling through VDDD/2 exactly at each edge and the output stepping after it."""
    clock_t = [0.0]
    clock_v = [0.0]
    out_t = [0.0]
    out_v = [bowed_ramp()[255]]
    values = bowed_ramp()

    # three spare cycles ahead of edge 0, and code 0 again after code 255
    for k in range(-3, 258):
        edge = FIRST_EDGE + k * PERIOD
        rise = edge - PERIOD / 2
        clock_t += [rise - CLOCK_SLEW, rise + CLOCK_SLEW, edge - CLOCK_SLEW, edge + CLOCK_SLEW]
        clock_v += [0.0, VDDD, VDDD, 0.0]
        if k >= 0:
            previous = out_v[-1]
            out_t += [edge + OUT_DELAY, edge + OUT_DELAY + OUT_RISE]
            out_v += [previous, values[k % 256]]

    clock_t = np.round(clock_t, 15)
    out_t = np.round(out_t, 15)
    t = np.union1d(clock_t, out_t)
    t = np.append(t[t < end], end)
    return t, np.interp(t, out_t, out_v), np.interp(t, clock_t, clock_v)


def staircase_cases():
    full_end = FIRST_EDGE + 256 * PERIOD + PERIOD / 2 + 5e-9
    short_end = FIRST_EDGE + 256 * PERIOD - 5e-9
    cases = {}
    for name, end in (("staircase.txt", full_end), ("staircase_short.txt", short_end)):
        t, out, clock = staircase(round(end, 15))
        cases[name] = wrdata_text(t, [out, clock])
    return cases


def steps(t, edges):
    """First-order steps between STEP_LOW and STEP_HIGH, alternating up and down."""
    v = np.full_like(t, STEP_LOW)
    level = STEP_LOW
    for index, (edge, tau) in enumerate(edges):
        target = STEP_HIGH if index % 2 == 0 else STEP_LOW
        after = t >= edge
        v[after] = target + (level - target) * np.exp(-(t[after] - edge) / tau)
        level = target
    return v


def settling_cases():
    single = np.round(np.arange(0, 1001) * 0.1e-9, 15)
    two = np.round(np.arange(0, 2001) * 0.2e-9, 15)
    unsettled = np.round(np.arange(0, 201) * 0.1e-9, 15)
    long = np.round(np.arange(0, 3001) * 0.1e-9, 15)
    return {
        "settle_step.txt": wrdata_text(single, [steps(single, [(10e-9, 4e-9)])]),
        "settle_two.txt": wrdata_text(two, [steps(two, [(20e-9, 3e-9), (200e-9, 6e-9)])]),
        "settle_two_reversed.txt": wrdata_text(
            two, [steps(two, [(20e-9, 6e-9), (200e-9, 3e-9)])]),
        "settle_unsettled.txt": wrdata_text(unsettled, [steps(unsettled, [(10e-9, 4e-9)])]),
        "settle_tau5.txt": wrdata_text(long, [steps(long, [(100e-9, 5e-9)])]),
    }


def operating_point_log(fallback_at=()):
    lines = []
    for index in range(4):
        lines += ["Using SPARSE 1.3 as Direct Linear Solver", "Note: Starting dynamic gmin stepping"]
        if index in fallback_at:
            lines += ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
                      "Warning: True gmin stepping failed", "Note: Starting source stepping",
                      "Warning: source stepping failed", "Note: Transient op started",
                      "Note: Transient op finished successfully"]
        else:
            lines.append("Note: Dynamic gmin stepping completed")
        lines += ["", "No. of Data Rows : 1", "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000", ""]
    return HEADER + "\n".join(lines) + "\n"


def solution_cases():
    return {
        "op_converged.log": operating_point_log(),
        "op_fallback.log": operating_point_log(fallback_at=(1, 3)),
        "op_no_analysis.log": HEADER + "Error: incomplete or empty netlist\n",
        "figures_buffer.txt": HEADER + "zin_code0_ohm = 12.3\nzin_code255_ohm = 9.75e+00\nzin_ohm = 12.3\n",
        "figures_garbled.txt": HEADER + "zin_code0_ohm = 12.3\nzin_ohm = nan\n",
    }


def all_cases():
    cases = {}
    for group in (ramp_cases, segment_cases, path_cases, staircase_cases, settling_cases,
                  solution_cases):
        cases.update(group())
    return cases


def main(folder=None):
    folder = Path(folder) if folder else Path(__file__).parent
    for name, text in all_cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
