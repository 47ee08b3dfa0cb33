import numpy as np
import pytest

from conftest import CASES, ROOT, run_module
from meas import MeasurementError
from meas.linearity import read_ramp
from model.bench import (BINARY_CODES, FIRST_CODE, HOLD, HOLD_CODES, HOLD_START, PATH_CODES,
                         PERIOD, BenchError, code_source, compare, edge_dynamics, hold_sequence,
                         hold_stop, parameters, probed_top, ramp_options, ramp_sequence, read_holds,
                         same_sample, wake_dynamics)

# cells of 16.25, 16.5, ... uA, binary cells of 1.1, 2.1, 4.1 and 8.1 uA on a 10 uA offset
OFFSET = 10e-6
UNARY = [(16 + 0.25 * (k + 1)) * 1e-6 for k in range(15)]
BINARY = [(2 ** bit + 0.1) * 1e-6 for bit in range(4)]


def static_current(code):
    return OFFSET + sum(UNARY[:code >> 4]) + sum(b for bit, b in enumerate(BINARY) if code >> bit & 1)


def static_holds():
    currents = {code: static_current(code) for code in HOLD_CODES}
    levels = {code: 0.1 + 2e3 * (currents[code] - OFFSET) for code in HOLD_CODES}
    return currents, levels


# parameters from the holds

def test_parameters_known_answer():
    values = parameters(*static_holds())
    assert values["offset_ua"] == pytest.approx(10.0)
    for k in range(15):
        assert values[f"seg{k}_ua"] == pytest.approx(16 + 0.25 * (k + 1))
    for bit in range(4):
        assert values[f"seg{15 + bit}_ua"] == pytest.approx(2 ** bit + 0.1)
    assert values["path_points"] == 17
    assert values["path_iout0_ua"] == pytest.approx(10.0)
    assert values["path_iout16_ua"] == pytest.approx(static_current(255) * 1e6)
    assert values["path_out16_v"] == pytest.approx(0.1 + 2e3 * (static_current(255) - OFFSET))
    assert values["path_out1_v"] == pytest.approx(0.1 + 2e3 * UNARY[0])


def test_missing_hold_fails():
    currents, levels = static_holds()
    del currents[8]
    with pytest.raises(MeasurementError, match=r"no hold of codes \[8\]"):
        parameters(currents, levels)


def test_reversed_current_sign_fails():
    currents, levels = static_holds()
    with pytest.raises(MeasurementError, match="must both rise"):
        parameters({code: -value for code, value in currents.items()}, levels)


def test_hold_codes():
    assert HOLD_CODES[:2] == [255, 240] and HOLD_CODES[-5:] == [8, 4, 2, 1, 0]
    assert sorted(HOLD_CODES) == sorted(set(HOLD_CODES)) and len(HOLD_CODES) == 21
    assert BINARY_CODES == [1, 2, 4, 8]
    assert PATH_CODES == list(range(0, 241, 16)) + [255]


# readings

def clock(t):
    # falling edges on multiples of 50 ns
    return np.where((t % PERIOD) >= PERIOD / 2, 1.2, 0.0)


def test_holds_read_at_the_end_of_each_hold():
    t = np.arange(0, hold_stop(HOLD), 0.05e-9)
    # a step to each hold's level on its edge, after the unread lead-in hold,
    # and a slope in time that shows the reading instant
    level = np.zeros_like(t)
    for index, code in enumerate(HOLD_CODES):
        start = HOLD_START + (index + 1) * HOLD + PERIOD
        level[t >= start] = code
    values = level + 1e-3 * t / 1e-9
    readings = read_holds(t, clock(t), [values], 0.6)
    ends = HOLD_START + (np.arange(len(HOLD_CODES)) + 2) * HOLD + PERIOD - 1e-9
    assert readings[:, 0] == pytest.approx(np.array(HOLD_CODES) + 1e-3 * ends / 1e-9, abs=2e-4)


def test_edge_dynamics_known_answer():
    t = np.arange(0, HOLD_START + 4 * HOLD, 0.01e-9)
    clk = clock(t)
    edge = HOLD_START + 2 * HOLD + PERIOD
    switch = np.where(t >= edge + 2e-9, 0.0, 1.2)

    # the fall from 0.6 to 0.1 V with 8 ns, 2 ns after the edge
    out = np.full_like(t, 0.6)
    late = t > edge + 2e-9
    out[late] = 0.1 + 0.5 * np.exp(-(t[late] - edge - 2e-9) / 8e-9)

    figures = edge_dynamics(t, out, clk, switch, 0.6, (0.6, 0.1))
    assert figures["driver_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["tau_ns"] == pytest.approx(8.0, abs=0.02)


def test_wake_dynamics_known_answer():
    t = np.arange(0, 1e-6, 0.01e-9)
    pd = np.where(t >= 100e-9, 0.0, 1.2)
    # a wake from 0 to 0.1 V with 30 ns after 40 ns of nothing
    out = np.where(t > 140e-9, 0.1 * (1 - np.exp(-(t - 140e-9) / 30e-9)), 0.0)
    figures = wake_dynamics(t, out, pd, 1.2, 0.1)
    assert figures["wake_ns"] == pytest.approx(30.0, abs=0.1)


def test_same_sample_agrees_and_refuses():
    t = np.arange(0, 1e-6, 1e-9)
    out = 0.1 + 0 * t
    ramp_run = (t, [out])
    assert same_sample(ramp_run, (t, [out + 0.5e-6])) == pytest.approx([0.1, 0.1000005])
    with pytest.raises(BenchError, match="not one mismatch sample"):
        same_sample(ramp_run, (t, [out + 2e-3]))


# comparison

def bowed(k, bow):
    return 0.1 + k * 2e-3 + bow * 2e-3 * k * (255 - k) / (128 * 127)


def test_compare_known_answer():
    codes = np.arange(256)
    figures = compare(codes, bowed(codes, -0.6), codes, bowed(codes, -0.45))
    assert figures["error_lsb"] == pytest.approx(0.15, abs=1e-9)
    assert figures["error_code"] in (127, 128)
    assert figures["ramp_inl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert figures["model_inl_lsb"] == pytest.approx(0.45, abs=1e-9)


def test_compare_either_way_round():
    codes = np.arange(256)
    one = compare(codes, bowed(codes, 0.3), codes, bowed(codes, -0.2))
    other = compare(codes, bowed(codes, -0.2), codes, bowed(codes, 0.3))
    assert one["error_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert other["error_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_compare_reversed_model_file():
    forward = read_ramp(CASES / "ramp_bow.txt")
    backward = read_ramp(CASES / "ramp_reversed.txt")
    codes = np.arange(256)
    ramp = bowed(codes, -0.5)
    assert compare(codes, ramp, *forward) == compare(codes, ramp, *backward)
    assert compare(codes, ramp, *forward)["error_lsb"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("name", ["ramp_garbled.txt", "ramp_truncated.txt", "ramp_duplicate.txt"])
def test_bad_model_file_fails(name):
    codes = np.arange(256)
    with pytest.raises(MeasurementError):
        compare(codes, bowed(codes, 0.0), *read_ramp(CASES / name))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_ramp(tmp_path / "absent.txt")


# deck

def test_probed_top_adds_only_the_ammeter(tmp_path):
    top = (ROOT / "spice" / "felspar_ramp.sp").read_text().splitlines()
    probed = probed_top(ROOT).splitlines()
    assert len(probed) == len(top) + 1
    changed = [(old, new) for old, new in zip(top, probed) if old != new]
    assert changed[0][1].startswith(".subckt felspar_ramp_probed ")
    assert changed[1][1].replace("IOUT_CORE", "IOUT") == changed[1][0]
    assert "viout IOUT IOUT_CORE 0" in probed


def test_probed_top_refuses_an_unknown_top(tmp_path):
    (tmp_path / "spice").mkdir()
    text = (ROOT / "spice" / "felspar_ramp.sp").read_text()
    (tmp_path / "spice" / "felspar_ramp.sp").write_text(text.replace("SUM IOUT ", "SUM IOUT2 "))
    with pytest.raises(BenchError, match="IOUT exactly once"):
        probed_top(tmp_path)


def test_ramp_options_are_the_ramp_benchs_own():
    control = (ROOT / "benches" / "ramp.sp").read_text().split(".control", 1)[1]
    line = ramp_options(control)
    assert line.startswith("option method=gear ")
    assert line in control.splitlines()


@pytest.mark.parametrize("control, found", [
    ("set num_threads=1\ntran 1n 10n\n", 0),
    ("option reltol=1e-4\noption abstol=1e-10\n", 2),
])
def test_ramp_options_refuses_none_or_two(control, found):
    with pytest.raises(BenchError, match=f"found {found}"):
        ramp_options(control)


def pwl_levels(source, times):
    points = source.split("pwl(")[1].rstrip(")").split()
    knots = [float(value.rstrip("n")) * 1e-9 for value in points[0::2]]
    levels = [0.0 if value in ("0", "{0*vddd}") else 1.0 for value in points[1::2]]
    return np.interp(times, knots, levels)


def codes_at(steps, middles):
    return list(sum((pwl_levels(code_source(bit, steps), middles) * (1 << bit)).astype(int)
                    for bit in range(8)))


def test_ramp_code_sources_follow_the_ramp_pulses():
    steps = ramp_sequence()

    # bit 7 rises at 6850 ns, as in benches/ramp.sp, and stays high
    points = code_source(7, steps).split("pwl(")[1].split()
    assert [value.rstrip("n") for value in points[2:6:2]] == ["6850.0000", "6850.1000"]
    assert len(points) == 6

    middles = [FIRST_CODE + (k + 0.5) * PERIOD for k in range(256)]
    assert codes_at(steps, middles) == list(range(256))


def test_hold_code_sources():
    steps = hold_sequence(HOLD)
    # code 0 until the ramp's first code edge, then the staircase, the lead-in and the holds
    assert steps[0] == (FIRST_CODE, 0)
    middles = [FIRST_CODE + (k + 0.5) * PERIOD for k in range(16)]
    middles += [HOLD_START + (index + 0.5) * HOLD for index in range(len(HOLD_CODES) + 1)]
    assert codes_at(steps, middles) == PATH_CODES[:-1] + [255] + HOLD_CODES
    assert hold_stop(HOLD) > HOLD_START + (len(HOLD_CODES) + 1) * HOLD + PERIOD


def test_without_a_run_folder_fails():
    result = run_module("model.bench")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "error_lsb" not in result.stdout
