"""Model bench: the real-number model's INL against a whole transistor ramp of the same sample."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import CODES, MeasurementError
from meas.linearity import inl_dnl, read_ramp
from meas.waveform import falling_edges, ramp_from_waveform, read_wrdata

UNARY = 15
BINARY = 4

# ramp timing of benches/ramp.sp: code k is applied at 450 ns + 50 ns k and
# reaches the switches on the falling clock edge 50 ns later
PERIOD = 50e-9
FIRST_CODE = 450e-9
FIRST_EDGE_AFTER = 490e-9
READ_BEFORE = 1e-9
EDGE = 0.1e-9
PD_RELEASE = 100e-9

# the ramp and the static holds run as two ngspice processes side by side,
# from one netlist, so they hold one mismatch sample; their OUT at code 0,
# before the first code edge, must agree to SAME_SAMPLE_V
RAMP_STOP = FIRST_CODE + CODES * PERIOD + PERIOD + 5e-9
SAME_SAMPLE_V = 1e-6

# static holds, each read 1 ns before the edge that ends it, as the ramp's
# codes are. a staircase of 16-unit steps and one unread hold of the last code
# lead in; the holds then step down, so that no hold follows a full-scale
# step: its tail (about 125 ns at tt) would still leave 0.9 nA at IOUT after
# 700 ns, where a 16-unit step leaves 0.8 nA (0.004 LSB) after 400 ns
HOLD = 400e-9
PATH_CODES = [16 * k for k in range(UNARY + 1)] + [CODES - 1]
BINARY_CODES = [1 << bit for bit in range(BINARY)]
HOLD_CODES = PATH_CODES[:0:-1] + BINARY_CODES[::-1] + [0]
STAIRCASE = PATH_CODES[1:-1]
HOLD_START = FIRST_CODE + (len(STAIRCASE) + 1) * PERIOD

# summing-node impedance at 10 MHz, worst over code, from the buffer bench in
# the CI run of commit 445ff66 (.ci/run, extracted core); the model uses it
# only for its summing-node level
ZIN_OHM = {"tt": 10.3, "ss_hot": 14.8, "ss_cold": 8.7, "ff_hot": 14.4}

VECTORS = ["v(OUT)", "v(CLK)", "v.xdut.viout#branch", "v(xdut.SUM)", "v(xdut.SW18)", "v(PD)"]
TOP = "felspar_ramp_probed"


class BenchError(RuntimeError):
    """A simulation or tool that did not finish as it must."""


# decks

def replace_once(text, pattern, replacement, where):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{where}: expected one match of {pattern!r}, found {count}")
    return result


def ramp_options(control):
    """The one option line of the ramp bench's control section."""
    lines = re.findall(r"^option .*$", control, flags=re.MULTILINE)
    if len(lines) != 1:
        raise BenchError(f"benches/ramp.sp: expected one option line, found {len(lines)}")
    return lines[0]


def probed_top(root):
    """spice/felspar_ramp.sp with a 0 V source in series with IOUT between the core and the output stage."""
    text = (root / "spice" / "felspar_ramp.sp").read_text()
    where = "spice/felspar_ramp.sp"
    text = replace_once(text, r"^\.subckt felspar_ramp\b", f".subckt {TOP}", where)
    core = re.search(r"^xcore\b.*$", text, flags=re.MULTILINE)
    if core is None:
        raise BenchError(f"{where}: no xcore instance")
    fields = core.group(0).split()
    if fields.count("IOUT") != 1:
        raise BenchError(f"{where}: xcore must have IOUT exactly once")
    fields[fields.index("IOUT")] = "IOUT_CORE"
    line = " ".join(fields) + "\nviout IOUT IOUT_CORE 0"
    return text[:core.start()] + line + text[core.end():]


def expand(text, root):
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    return text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", str(root))


def ramp_sequence():
    """(time, code) at which each code of the ramp is applied."""
    return [(FIRST_CODE + code * PERIOD, code) for code in range(CODES)]


def hold_sequence(hold):
    """(time, code) of the staircase, the unread lead-in hold and the holds."""
    steps = [(FIRST_CODE + index * PERIOD, code) for index, code in enumerate([0] + STAIRCASE)]
    steps.append((HOLD_START, HOLD_CODES[0]))
    steps += [(HOLD_START + (index + 1) * hold, code) for index, code in enumerate(HOLD_CODES)]
    return steps


def hold_stop(hold):
    # past the clock edge that ends the last hold
    return HOLD_START + (len(HOLD_CODES) + 1) * hold + PERIOD + 5e-9


def code_source(bit, steps):
    points = ["0 0"]
    level = 0
    for time, code in steps:
        new = (code >> bit) & 1
        if new != level:
            points.append(f"{time * 1e9:.4f}n {{{level}*vddd}}")
            points.append(f"{(time + EDGE) * 1e9:.4f}n {{{new}*vddd}}")
            level = new
    return f"vcode{bit} code{bit}_source 0 pwl({' '.join(points)})"


def write_deck(run_dir, root, header, netlist, name, steps, stop):
    """Write the top and the deck NAME.sp into the run folder and return the deck's path."""
    top = run_dir / "felspar_ramp_probed.sp"
    top.write_text(probed_top(root))

    whole = expand((root / "benches" / "whole_circuit.inc").read_text(), root)
    whole = replace_once(whole, r"^\.include \S*/spice/felspar_ramp\.sp$",
                         f".include {top}", "benches/whole_circuit.inc")

    # the stimulus of the ramp bench, with its code pulses replaced by the steps
    ramp = expand((root / "benches" / "ramp.sp").read_text(), root)
    parts = ramp.split("\n", 1)[1].split(".control", 1)
    if len(parts) != 2:
        raise BenchError("benches/ramp.sp: no .control section")
    body, control = parts
    options = ramp_options(control)
    body = replace_once(body, r"^\.include \S*/benches/whole_circuit\.inc$",
                        whole.replace("\\", "\\\\"), "benches/ramp.sp")
    for bit in range(8):
        body = replace_once(body, rf"^vcode{bit} .*$", code_source(bit, steps), "benches/ramp.sp")
    body = replace_once(body, r"^(xdut .*) felspar_ramp$", rf"\1 {TOP}", "benches/ramp.sp")

    deck = run_dir / f"{name}.sp"
    deck.write_text(
        f"model {name}: the whole circuit through the codes of the model bench\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        "* the ramp bench's own, whose codes are read where they have settled\n"
        f"{options}\n"
        f"save {' '.join(VECTORS)}\n"
        f"shell cp {root}/build/rtl/ramp_logic.vvp .\n"
        f"tran 1n {stop * 1e9:.0f}n 0 5n\n"
        f"wrdata {name}.txt {' '.join(VECTORS)}\n"
        ".endc\n"
        ".end\n")
    return deck


def run(command, run_dir, log):
    with open(run_dir / log, "w") as handle:
        result = subprocess.run(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    text = (run_dir / log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def run_side_by_side(decks, run_dir):
    """Run each deck in its own ngspice process at once; return their logs."""
    handles, processes = [], []
    for deck in decks:
        handle = open(run_dir / f"{deck.stem}.log", "w")
        handles.append(handle)
        processes.append(subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir,
                                          stdout=handle, stderr=subprocess.STDOUT))
    codes = [process.wait() for process in processes]
    for handle in handles:
        handle.close()
    for deck, code in zip(decks, codes):
        if code != 0:
            raise BenchError(f"ngspice exited with {code}, see {deck.stem}.log")
    return [(run_dir / f"{deck.stem}.log").read_text(errors="replace") for deck in decks]


def read_run(run_dir, name, stop):
    t, vectors = read_wrdata(run_dir / f"{name}.txt", len(VECTORS))
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the {name} transient stopped at {t[-1] * 1e9:.1f} ns")
    return t, vectors


def check_ngspice(text):
    for pattern in ("timestep too small", "simulation(s) aborted", "Error", "error:"):
        if pattern in text:
            raise BenchError(f"ngspice log holds {pattern!r}")


# readings

def crossing(t, signal, level, after, rising=None):
    """First time after 'after' at which signal crosses level, interpolated."""
    above = signal > level
    change = above[1:] != above[:-1]
    if rising is not None:
        change &= above[1:] == rising
    index = np.nonzero(change & (t[1:] > after))[0]
    if not index.size:
        raise MeasurementError(f"no crossing of {level:.4g} after {after * 1e9:.1f} ns")
    i = index[0]
    return t[i] + (level - signal[i]) * (t[i + 1] - t[i]) / (signal[i + 1] - signal[i])


def edge_near(edges, time, tolerance=5e-9):
    nearest = edges[np.argmin(np.abs(edges - time))] if edges.size else np.nan
    if not abs(nearest - time) < tolerance:
        raise MeasurementError(f"no falling clock edge near {time * 1e9:.1f} ns")
    return nearest


def read_holds(t, clk, vectors, threshold, hold=HOLD):
    """Each vector at the end of each hold, a row per hold code."""
    edges = falling_edges(t, clk, threshold)
    ends = [edge_near(edges, HOLD_START + (index + 2) * hold + PERIOD) - READ_BEFORE
            for index in range(len(HOLD_CODES))]
    return np.array([[np.interp(end, t, vector) for vector in vectors] for end in ends])


def parameters(holds, levels):
    """Static parameters of the model from the hold readings.

    holds maps each code of HOLD_CODES to its IOUT current (A), levels each
    path code to OUT (V). Currents come back in uA.
    """
    missing = [code for code in HOLD_CODES if code not in holds]
    if missing:
        raise MeasurementError(f"no hold of codes {missing}")
    current = {code: holds[code] * 1e6 for code in HOLD_CODES}
    if not all(np.isfinite(value) for value in current.values()):
        raise MeasurementError("non-finite hold current")

    values = {"offset_ua": current[0]}
    for k in range(UNARY):
        values[f"seg{k}_ua"] = current[16 * (k + 1)] - current[16 * k]
    for bit, code in enumerate(BINARY_CODES):
        values[f"seg{UNARY + bit}_ua"] = current[code] - current[0]

    iout = np.array([current[code] for code in PATH_CODES])
    out = np.array([levels[code] for code in PATH_CODES])
    if not (np.all(np.diff(iout) > 0) and np.all(np.diff(out) > 0)):
        raise MeasurementError("IOUT and OUT must both rise over the path codes")
    values["path_points"] = len(PATH_CODES)
    for index, sink in enumerate(iout):
        values[f"path_iout{index}_ua"] = sink
    for index, level in enumerate(out):
        values[f"path_out{index}_v"] = level
    return values


def write_parameters(path, values, notes):
    with open(path, "w") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        for name, value in values.items():
            text = str(value) if isinstance(value, int) else f"{value:.9g}"
            handle.write(f"{name} {text}\n")


def compare(ramp_codes, ramp_values, model_codes, model_values):
    """INL of both ramps and their worst difference code by code."""
    ramp_inl, _ = inl_dnl(ramp_codes, ramp_values)
    model_inl, _ = inl_dnl(model_codes, model_values)
    difference = model_inl - ramp_inl
    code = int(np.argmax(np.abs(difference)))
    return {
        "error_lsb": abs(float(difference[code])),
        "error_code": code,
        "ramp_inl_lsb": float(np.max(np.abs(ramp_inl))),
        "model_inl_lsb": float(np.max(np.abs(model_inl))),
    }


def edge_dynamics(t, out, clk, switch, threshold, steps, hold=HOLD):
    """Driver delay and output time constant, in ns, from the holds run.

    steps holds OUT at the end of the first two holds, whose change moves
    the switch of the 8-unit cell.
    """
    vddd = float(np.max(clk))

    # the fall from the first hold into the second
    edge = edge_near(falling_edges(t, clk, threshold), HOLD_START + 2 * hold + PERIOD)
    switched = crossing(t, switch, 0.5 * vddd, edge - 1e-9)
    start, final = steps
    settled = crossing(t, out, final + (start - final) / np.e, switched)
    return {
        "driver_ns": (switched - edge) * 1e9,
        "tau_ns": (settled - switched) * 1e9,
    }


def wake_dynamics(t, out, pd, vddd, out_code0):
    """Wake time constant, in ns, from the ramp run.

    power-down is released with code 0 at the switches. the output rises after
    a dead time of about 75 ns and overshoots, neither of which a first-order
    recovery can follow, so its time constant is taken from the 10 to 90 %
    rise alone; the overshoot's tail is left for the comparison to show
    """
    released = crossing(t, pd, 0.5 * vddd, PD_RELEASE - 1e-9, rising=False)
    asleep = float(np.interp(released, t, out))
    rise = out_code0 - asleep
    low = crossing(t, out, asleep + 0.1 * rise, released)
    high = crossing(t, out, asleep + 0.9 * rise, low)
    return {"wake_ns": (high - low) / np.log(9) * 1e9}


def same_sample(ramp_run, hold_run):
    """OUT of both runs just before the first code edge, which must agree."""
    at = FIRST_CODE - READ_BEFORE
    levels = [float(np.interp(at, t, vectors[0])) for t, vectors in (ramp_run, hold_run)]
    if not abs(levels[0] - levels[1]) <= SAME_SAMPLE_V:
        raise BenchError(f"OUT at {at * 1e9:.0f} ns differs between the ramp and the holds runs "
                         f"({levels[0]:.9f} V, {levels[1]:.9f} V): not one mismatch sample")
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--hold", type=float, default=HOLD * 1e9, help="hold of each static code (ns)")
    args = parser.parse_args(argv)
    hold = args.hold * 1e-9

    root = Path.cwd()
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model.bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        if corner not in ZIN_OHM:
            raise BenchError(f"no buffer impedance known for corner {corner}")

        # transistors: the ramp and the holds side by side
        decks = [write_deck(run_dir, root, header, netlist, "ramp", ramp_sequence(), RAMP_STOP),
                 write_deck(run_dir, root, header, netlist, "holds", hold_sequence(hold),
                            hold_stop(hold))]
        for text in run_side_by_side(decks, run_dir):
            check_ngspice(text)
        ramp_run = read_run(run_dir, "ramp", RAMP_STOP)
        hold_run = read_run(run_dir, "holds", hold_stop(hold))
        code0 = same_sample(ramp_run, hold_run)

        t, (out, clk, iout, summing, switch, pd) = ramp_run
        threshold = 0.5 * (clk.min() + clk.max())
        ramp_codes, ramp_values = ramp_from_waveform(t, out, clk, threshold, FIRST_EDGE_AFTER,
                                                     read_before=READ_BEFORE)
        if len(ramp_codes) != CODES:
            raise BenchError(f"the ramp run gave {len(ramp_codes)} codes")
        np.savetxt(run_dir / "ramp_codes.txt", np.column_stack((ramp_codes, ramp_values)),
                   fmt=["%d", "%.12e"], header="code out_v")
        wake = wake_dynamics(t, out, pd, float(np.max(clk)), ramp_values[0])

        t, (out, clk, iout, summing, switch, pd) = hold_run
        readings = read_holds(t, clk, [iout, out, summing], threshold, hold)
        holds = dict(zip(HOLD_CODES, readings))
        np.savetxt(run_dir / "holds_read.txt", np.column_stack((HOLD_CODES, readings)),
                   fmt=["%d", "%.12e", "%.12e", "%.12e"], header="code iout_a out_v sum_v")

        # parameters
        values = parameters({code: row[0] for code, row in holds.items()},
                            {code: row[1] for code, row in holds.items()})
        values["zin_ohm"] = ZIN_OHM[corner]
        values["sum_v"] = holds[0][2]
        values.update(edge_dynamics(t, out, clk, switch, threshold, readings[:2, 1], hold))
        values.update(wake)
        write_parameters(run_dir / "params.txt", values, [
            f"static holds and edges of the transistor runs at {corner} ({run_dir.name})",
            "zin_ohm from the buffer bench at the same corner, CI run of commit 445ff66"])

        # model
        run(["iverilog", "-g2012", "-o", "ramp_tb.vvp", str(root / "rtl" / "ramp_logic.sv"),
             str(root / "model" / "felspar_ramp_model.sv"), str(root / "model" / "ramp_tb.sv")],
            run_dir, "iverilog.log")
        run(["vvp", "-n", "ramp_tb.vvp", "+params=params.txt", "+out=model_ramp.txt"],
            run_dir, "vvp.log")
        model_codes, model_values = read_ramp(run_dir / "model_ramp.txt")
        figures = compare(ramp_codes, ramp_values, model_codes, model_values)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    print(f"OUT at code 0 before its first edge: {code0[0]:.9f} V in the ramp run, "
          f"{code0[1]:.9f} V in the holds run")
    for name in ("tau_ns", "driver_ns", "wake_ns"):
        print(f"model parameter {name} {values[name]:.4g}")
    print(f"worst difference at code {figures['error_code']}")
    for name in ("error_lsb", "ramp_inl_lsb", "model_inl_lsb"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
