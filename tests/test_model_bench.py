import numpy as np
import pytest

from conftest import CASES, ROOT, run_module
from meas import MeasurementError
from meas.linearity import read_ramp
from meas.waveform import falling_edges
from model.bench import (BLOCKS, FIRST_CODE, PERIOD, TOP, BenchError, block_deck, code_edge, code_source,
                         compare, compare_start, edge_dynamics, inline, probed_top, ramp_deck, ramp_options,
                         ramp_sequence, ramp_stop, same_sample, wake_dynamics)
from model.params import read_blocks

RUN = CASES / "model_run" / "spec"


# readings

def clock(t):
    # falling edges on multiples of 50 ns
    return np.where((t % PERIOD) >= PERIOD / 2, 1.2, 0.0)


def test_code_edges():
    t = np.arange(0, 2e-6, 0.05e-9)
    edges = falling_edges(t, clock(t), 0.6)
    assert code_edge(edges, 0) == pytest.approx(500e-9, abs=0.1e-9)
    assert code_edge(edges, 10) == pytest.approx(1000e-9, abs=0.1e-9)


def test_edge_dynamics_known_answer():
    t = np.arange(0, FIRST_CODE + 258 * PERIOD, 0.02e-9)
    clk = clock(t)
    values = 0.1 + 2e-3 * np.arange(256)

    # each code reaches OUT 2 ns after its edge with 4 ns, and the 8-unit cell's
    # gate falls 1.5 ns after the edges that steer it in
    out = np.full_like(t, values[0])
    switch = np.full_like(t, 1.2)
    for code in range(1, 256):
        edge = FIRST_CODE + (code + 1) * PERIOD
        late = t > edge + 2e-9
        out[late] = values[code] + (values[code - 1] - values[code]) * np.exp(-(t[late] - edge - 2e-9) / 4e-9)
        if code >> 3 & 1:
            switch[t > edge + 1.5e-9] = 0.0
        else:
            switch[t > edge + 1.5e-9] = 1.2

    figures = edge_dynamics(t, out, clk, switch, 0.6, values)
    assert figures["driver_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["tau_ns"] == pytest.approx(4.0 + 0.5, abs=0.05)


def test_edge_dynamics_refuse_a_still_switch():
    t = np.arange(0, FIRST_CODE + 258 * PERIOD, 0.1e-9)
    values = 0.1 + 2e-3 * np.arange(256)
    with pytest.raises(MeasurementError, match="no crossing"):
        edge_dynamics(t, np.interp(t, [0, t[-1]], [0.1, 0.6]), clock(t), np.full_like(t, 1.2), 0.6, values)


def test_wake_dynamics_known_answer():
    t = np.arange(0, 1e-6, 0.01e-9)
    pd = np.where(t >= 100e-9, 0.0, 1.2)
    # a wake from 0 to 0.1 V with 30 ns after 40 ns of nothing
    out = np.where(t > 140e-9, 0.1 * (1 - np.exp(-(t - 140e-9) / 30e-9)), 0.0)
    figures = wake_dynamics(t, out, pd, 1.2, 0.1)
    assert figures["wake_ns"] == pytest.approx(30.0, abs=0.1)


def test_same_sample_agrees_and_refuses():
    blocks = read_blocks(*(RUN / bench / "tt_sample_1" for bench in BLOCKS))
    # a tenth of an LSB (0.01 uA, 0.2 mV) off at both
    assert same_sample(blocks, 50.01e-6, 0.1002) == pytest.approx([0.1, 0.1], abs=1e-3)
    with pytest.raises(BenchError, match="not one mismatch sample"):
        same_sample(blocks, 50.6e-6, 0.1)
    with pytest.raises(BenchError, match="not one mismatch sample"):
        same_sample(blocks, 50e-6, 0.098)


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


def test_compare_start_known_answer():
    # 2 mV a code; the ramp starts 0.5 LSB high, which every later code
    # carries against code 0, and code 7 reads 0.25 LSB low on top
    codes = np.arange(256)
    model = 0.1 + 2e-3 * codes
    ramp = model[:20].copy()
    ramp[0] += 1e-3
    ramp[7] -= 0.5e-3
    figures = compare_start(ramp, codes, model)
    assert figures["start_error_lsb"] == pytest.approx(0.75, abs=1e-9)
    assert figures["error_code"] == 7


def test_compare_start_either_way_round():
    codes = np.arange(256)
    model = 0.1 + 2e-3 * codes
    high, low = model[:20].copy(), model[:20].copy()
    high[3] += 0.6e-3
    low[12] -= 0.4e-3
    assert compare_start(high, codes, model) == {"start_error_lsb": pytest.approx(0.3, abs=1e-9), "error_code": 3}
    assert compare_start(low, codes, model) == {"start_error_lsb": pytest.approx(0.2, abs=1e-9), "error_code": 12}


def test_compare_start_refuses_a_garbled_model():
    with pytest.raises(MeasurementError):
        compare_start(0.1 + 2e-3 * np.arange(20), *read_ramp(CASES / "ramp_duplicate.txt"))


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


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


# the bench's reference source comes first in every deck through the supplies
# include, so it shifts every deck's draws alike
SUPPLIES = instances((ROOT / "benches" / "supplies.inc").read_text())


def circuit_instances(text):
    found = instances(text)
    assert found[:len(SUPPLIES)] == SUPPLIES
    return found[len(SUPPLIES):]


def test_analog_blocks_come_first_in_the_top():
    text = (ROOT / "spice" / "felspar_ramp.sp").read_text()
    assert instances(text)[:3] == ["xbias", "xcore", "xoutput"]


@pytest.fixture
def kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_ramp_deck_places_the_circuit_first(kit):
    deck = ramp_deck(kit, ROOT, kit / "header.spice", kit / "cells.spice").read_text()
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck
    assert circuit_instances(deck)[0] == "xdut" and deck.count("\nxdut ") == 1
    assert circuit_instances(deck)[1:4] == ["xclock", "xpd", "xreset"]
    assert f"{TOP}\n" in deck and f".include {kit / (TOP + '.sp')}" in deck
    lines = deck.splitlines()
    assert lines[1:3] == [f".include {kit / 'header.spice'}", f".include {kit / 'cells.spice'}"]
    assert ramp_options(deck.split(".control", 1)[1]).startswith("option method=gear ")


@pytest.mark.parametrize("name", BLOCKS)
def test_block_decks_draw_as_the_top_does(kit, name):
    deck = block_deck(kit, ROOT, kit / "header.spice", kit / "cells.spice", name).read_text()
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck
    assert deck.startswith(f"model {name}: ")
    assert circuit_instances(deck)[:3] == ["xbias", "xcore", "xoutput"]
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")


def pwl_levels(source, times):
    points = source.split("pwl(")[1].rstrip(")").split()
    knots = [float(value.rstrip("n")) * 1e-9 for value in points[0::2]]
    levels = [0.0 if value in ("0", "{0*vddd}") else 1.0 for value in points[1::2]]
    return np.interp(times, knots, levels)


def test_ramp_code_sources_follow_the_ramp_pulses_and_hold_code_255():
    steps = ramp_sequence()

    # bit 7 rises at 6850 ns, as in benches/ramp.sp, and stays high
    points = code_source(7, steps).split("pwl(")[1].split()
    assert [value.rstrip("n") for value in points[2:6:2]] == ["6850.0000", "6850.1000"]
    assert len(points) == 6

    middles = [FIRST_CODE + (k + 0.5) * PERIOD for k in range(258)]
    codes = sum((pwl_levels(code_source(bit, steps), middles) * (1 << bit)).astype(int) for bit in range(8))
    assert list(codes) == list(range(256)) + [255, 255]


def test_ramp_deck_code_sources(kit):
    deck = ramp_deck(kit, ROOT, kit / "header.spice", kit / "cells.spice").read_text()
    for bit in range(8):
        assert code_source(bit, ramp_sequence()) + "\n" in deck


def test_shortened_ramp_deck_stops_after_its_last_code(kit):
    deck = ramp_deck(kit, ROOT, kit / "header.spice", kit / "cells.spice", 20).read_text()
    assert deck.startswith("model ramp: the whole circuit through codes 0 to 19,")
    assert f"tran 1n {ramp_stop(20) * 1e9:.0f}n 0 5n\n" in deck
    assert ramp_stop(20) == pytest.approx(FIRST_CODE + 21 * PERIOD + 5e-9)


@pytest.mark.parametrize("codes", ["16", "257"])
def test_codes_out_of_range_fail(codes):
    result = run_module("model.bench", "--codes", codes)
    assert result.returncode == 2
    assert "--codes must lie from 17 to 256" in result.stderr


def test_inline_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        inline(".include $ROOT/benches/supplies.inc\n", ROOT)


def test_without_a_run_folder_fails():
    result = run_module("model.bench")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "error_lsb" not in result.stdout
