"""Model bench: the real-number model, built from the block benches, against a transistor ramp of the same sample.

With --codes N the transistor ramp stops after its first N codes, and the
figure is the worst difference of the two over those codes, each level taken
from its own code 0, in LSB of the model's whole ramp.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import CODES, MeasurementError
from meas.linearity import inl_dnl, ordered_ramp, read_ramp
from meas.solution import check_log
from meas.waveform import falling_edges, ramp_from_waveform, read_wrdata
from model.params import MICRO, parameters, read_blocks, same_draw, summed_currents, write

# ramp timing of benches/ramp.sp: code k is applied at 450 ns + 50 ns k and
# reaches the switches on the falling clock edge 50 ns later
PERIOD = 50e-9
FIRST_CODE = 450e-9
FIRST_EDGE_AFTER = 490e-9
READ_BEFORE = 1e-9
PD_RELEASE = 100e-9
EDGE = 0.1e-9


def ramp_stop(codes):
    """End of a transient that reads codes 0 to codes - 1."""
    return FIRST_CODE + codes * PERIOD + PERIOD + 5e-9

# a shortened ramp still reaches the 8-unit cell's first steering edge and the
# carry into the first unary cell at code 16
MIN_CODES = 17

# block benches, run one after another beside the ramp
BLOCKS = ("segments", "buffer", "output_path")

# the ramp's code 0, read 1 ns before code 1 reaches the pins, against the
# block benches' static code 0. one sample's wake-up tail leaves under 0.1 LSB
# there, while two samples differ by tens of LSB in IOUT and OUT alike. a later
# reading would let a line that skips the register show as another sample
SAME_SAMPLE_AT = FIRST_CODE + PERIOD - READ_BEFORE
SAME_SAMPLE_LSB = 0.5

VECTORS = ["v(OUT)", "v(CLK)", "v.xdut.viout#branch", "v(xdut.SUM)", "v(xdut.SW18)", "v(PD)"]
TOP = "felspar_ramp_probed"


class BenchError(RuntimeError):
    """A simulation or tool that did not finish as it must."""


# decks

def replace_once(text, pattern, replacement, where):
    result, count = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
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


def inline(text, root, depth=0):
    """The deck text with the project's own includes pasted in and $ROOT and $PDK_ROOT set."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    if depth > 4:
        raise BenchError("includes nest more than four deep")

    def paste(match):
        path = Path(match.group(1).replace("$ROOT", str(root)))
        return inline(path.read_text(), root, depth + 1).rstrip("\n")

    text = re.sub(r"^\.include (\$ROOT/benches/\S+)$", paste, text, flags=re.MULTILINE)
    return text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", str(root))


def split_deck(text, where):
    """Title, body and control section of a deck."""
    title, rest = text.split("\n", 1)
    parts = rest.split(".control", 1)
    if len(parts) != 2:
        raise BenchError(f"{where}: no .control section")
    return title, parts[0], parts[1]


def ramp_sequence():
    """(time, code) at which each code of the ramp is applied."""
    return [(FIRST_CODE + code * PERIOD, code) for code in range(CODES)]


def code_source(bit, steps):
    points = ["0 0"]
    level = 0
    for moment, code in steps:
        new = (code >> bit) & 1
        if new != level:
            points.append(f"{moment * 1e9:.4f}n {{{level}*vddd}}")
            points.append(f"{(moment + EDGE) * 1e9:.4f}n {{{new}*vddd}}")
            level = new
    return f"vcode{bit} code{bit}_source 0 pwl({' '.join(points)})"


def ramp_deck(run_dir, root, header, netlist, codes=CODES):
    """The ramp bench on the probed top, its circuit placed ahead of every bench-side kit cell."""
    top = run_dir / f"{TOP}.sp"
    top.write_text(probed_top(root))

    _, body, control = split_deck((root / "benches" / "ramp.sp").read_text(), "benches/ramp.sp")
    options = ramp_options(control)

    # ngspice draws mismatch in netlist order, and the ramp bench drives its
    # clock, reset and code pins through kit cells placed ahead of xdut
    dut = re.findall(r"^xdut .* felspar_ramp$", body, flags=re.MULTILINE)
    if len(dut) != 1:
        raise BenchError(f"benches/ramp.sp: expected one xdut line, found {len(dut)}")
    body = replace_once(body, r"^xdut .* felspar_ramp\n", "", "benches/ramp.sp")

    # the ramp bench's pulses take the pins back to code 0 at 13.25 us, so the
    # register moves all nineteen lines 24 ns before code 255 is read; the
    # model's testbench holds code 255, and so does this deck
    for bit in range(8):
        body = replace_once(body, rf"^vcode{bit} .*$", code_source(bit, ramp_sequence()), "benches/ramp.sp")
    dut_line = dut[0][:-len("felspar_ramp")] + TOP
    body = inline(body, root)
    body = replace_once(body, r"^\.include \S*/spice/felspar_ramp\.sp$",
                        f".include {top}\n{dut_line}", "benches/whole_circuit.inc")

    deck = run_dir / "ramp.sp"
    deck.write_text(
        f"model ramp: the whole circuit through codes 0 to {codes - 1}, as the ramp bench drives it\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        f"{options}\n"
        f"save {' '.join(VECTORS)}\n"
        f"shell cp {root}/build/rtl/ramp_logic.vvp .\n"
        f"tran 1n {ramp_stop(codes) * 1e9:.0f}n 0 5n\n"
        f"wrdata ramp.txt {' '.join(VECTORS)}\n"
        ".endc\n"
        ".end\n")
    return deck


def block_deck(run_dir, root, header, netlist, name):
    """A block bench as signoff would run it, with the sample's header and netlist."""
    text = inline((root / "benches" / f"{name}.sp").read_text(), root)
    title, rest = text.split("\n", 1)
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"model {title}\n.include {header}\n.include {netlist}\n{rest}")
    return deck


# ngspice

def check_ngspice(text, where):
    for pattern in ("timestep too small", "simulation(s) aborted", "Error", "error:"):
        if pattern in text:
            raise BenchError(f"{where} holds {pattern!r}")


def ngspice(deck):
    handle = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                               stdout=handle, stderr=subprocess.STDOUT)
    return process, handle


def finish(deck, process, handle):
    code = process.wait()
    handle.close()
    log = deck.with_suffix(".log")
    if code != 0:
        raise BenchError(f"ngspice exited with {code}, see {log.name}")
    check_ngspice(log.read_text(errors="replace"), log.name)
    return log


def run_blocks(decks, times):
    """Each block deck in turn, its log checked for failed operating points."""
    for deck in decks:
        start = time.monotonic()
        log = finish(deck, *ngspice(deck))
        check_log(log)
        times[deck.stem] = time.monotonic() - start


def run(command, run_dir, log):
    with open(run_dir / log, "w") as handle:
        result = subprocess.run(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")


# readings

def crossing(t, signal, level, after, before=None, rising=None):
    """First time after 'after' (and before 'before') at which signal crosses level, interpolated."""
    above = signal > level
    change = above[1:] != above[:-1]
    if rising is not None:
        change &= above[1:] == rising
    index = np.nonzero(change & (t[1:] > after))[0]
    if index.size:
        i = index[0]
        found = t[i] + (level - signal[i]) * (t[i + 1] - t[i]) / (signal[i + 1] - signal[i])
        if before is None or found < before:
            return found
    limit = f" before {before * 1e9:.1f} ns" if before is not None else ""
    raise MeasurementError(f"no crossing of {level:.4g} after {after * 1e9:.1f} ns{limit}")


def edge_near(edges, moment, tolerance=5e-9):
    nearest = edges[np.argmin(np.abs(edges - moment))] if edges.size else np.nan
    if not abs(nearest - moment) < tolerance:
        raise MeasurementError(f"no falling clock edge near {moment * 1e9:.1f} ns")
    return nearest


def code_edge(edges, code):
    """The falling clock edge that brings code to the switches."""
    return edge_near(edges, FIRST_CODE + (code + 1) * PERIOD)


def edge_dynamics(t, out, clk, switch, threshold, values):
    """Driver delay and output time constant, in ns, from the ramp run.

    The driver delay is the median over the codes that steer the 8-unit cell
    in, where its switch gate falls. The time constant is the median over the
    even-to-odd codes, where only the 1-unit cell moves, of the time from
    the edge plus that delay until OUT has covered 1 - 1/e of its step.
    """
    vddd = float(np.max(clk))
    edges = falling_edges(t, clk, threshold)
    codes = len(values)

    delays = []
    for code in range(8, codes, 16):
        edge = code_edge(edges, code)
        delays.append(crossing(t, switch, 0.5 * vddd, edge - 1e-9, edge + PERIOD / 2, rising=False) - edge)
    driver = float(np.median(delays))

    spans = []
    for code in range(1, codes, 2):
        edge = code_edge(edges, code)
        start, final = values[code - 1], values[code]
        level = final + (start - final) / np.e
        spans.append(crossing(t, out, level, edge + driver, edge + PERIOD - READ_BEFORE) - edge - driver)
    return {"driver_ns": driver * 1e9, "tau_ns": float(np.median(spans)) * 1e9}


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


def same_sample(blocks, iout_code0, out_code0):
    """IOUT and OUT at code 0 of the ramp less those of the block benches, in LSB of each."""
    _, lsb = summed_currents(blocks)
    iout = (iout_code0 - blocks.offset) / lsb
    out_lsb = (blocks.path_out[-1] - blocks.path_out[0]) / (blocks.path_iout[-1] - blocks.path_iout[0]) * lsb
    out = (out_code0 - blocks.path_out[0]) / out_lsb
    if not (abs(iout) <= SAME_SAMPLE_LSB and abs(out) <= SAME_SAMPLE_LSB):
        raise BenchError(
            f"code 0 differs between the ramp and the block benches by {iout:.3f} LSB at IOUT "
            f"({iout_code0 * MICRO:.6f} uA, {blocks.offset * MICRO:.6f} uA) and {out:.3f} LSB at OUT "
            f"({out_code0:.6f} V, {blocks.path_out[0]:.6f} V): not one mismatch sample")
    return iout, out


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


def compare_start(ramp_values, model_codes, model_values):
    """Worst difference over the codes of a shortened ramp, each level from its code 0, in LSB of the model."""
    model, lsb = ordered_ramp(model_codes, model_values)
    ramp = np.asarray(ramp_values, dtype=float)
    difference = ((ramp - ramp[0]) - (model[:len(ramp)] - model[0])) / lsb
    code = int(np.argmax(np.abs(difference)))
    return {"start_error_lsb": abs(float(difference[code])), "error_code": code}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--codes", type=int, default=CODES,
                        help="codes of the transistor ramp, from code 0 (default all 256)")
    args = parser.parse_args(argv)
    if not MIN_CODES <= args.codes <= CODES:
        parser.error(f"--codes must lie from {MIN_CODES} to {CODES}")

    root = Path.cwd()
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model.bench: {missing} is not set", file=sys.stderr)
        return 1

    times = {}
    ramp = None
    try:
        # the ramp, and the block benches one after another beside it
        start = time.monotonic()
        decks = [block_deck(run_dir, root, header, netlist, name) for name in BLOCKS]
        ramp_file = ramp_deck(run_dir, root, header, netlist, args.codes)
        ramp = ngspice(ramp_file)
        run_blocks(decks, times)
        blocks = read_blocks(run_dir, run_dir, run_dir)
        same_draw(blocks)
        finish(ramp_file, *ramp)
        ramp = None
        times["ramp"] = time.monotonic() - start

        t, vectors = read_wrdata(run_dir / "ramp.txt", len(VECTORS))
        if t[-1] < ramp_stop(args.codes) * (1 - 1e-6):
            raise BenchError(f"the ramp transient stopped at {t[-1] * 1e9:.1f} ns")
        out, clk, iout, summing, switch, pd = vectors
        threshold = 0.5 * (clk.min() + clk.max())
        ramp_codes, ramp_values = ramp_from_waveform(t, out, clk, threshold, FIRST_EDGE_AFTER,
                                                     codes=args.codes, read_before=READ_BEFORE)
        if len(ramp_codes) != args.codes:
            raise BenchError(f"the ramp run gave {len(ramp_codes)} codes")
        np.savetxt(run_dir / "ramp_codes.txt", np.column_stack((ramp_codes, ramp_values)),
                   fmt=["%d", "%.12e"], header="code out_v")

        # one mismatch sample in every run
        sample = same_sample(blocks, float(np.interp(SAME_SAMPLE_AT, t, iout)),
                             float(np.interp(SAME_SAMPLE_AT, t, out)))

        # parameters
        dynamics = edge_dynamics(t, out, clk, switch, threshold, ramp_values)
        dynamics.update(wake_dynamics(t, out, pd, float(np.max(clk)), ramp_values[0]))
        values = parameters(blocks, dynamics)
        write(run_dir / "params.txt", values,
              f"the segments, buffer and output_path benches at {corner} in {run_dir.name}, "
              "dynamics from its ramp")

        # model
        start = time.monotonic()
        run(["iverilog", "-g2012", "-o", "ramp_tb.vvp", str(root / "rtl" / "ramp_logic.sv"),
             str(root / "model" / "felspar_ramp_model.sv"), str(root / "model" / "ramp_tb.sv")],
            run_dir, "iverilog.log")
        run(["vvp", "-n", "ramp_tb.vvp", "+params=params.txt", "+out=model_ramp.txt"],
            run_dir, "vvp.log")
        model_codes, model_values = read_ramp(run_dir / "model_ramp.txt")
        if args.codes == CODES:
            figures = compare(ramp_codes, ramp_values, model_codes, model_values)
        else:
            figures = compare_start(ramp_values, model_codes, model_values)
        times["model"] = time.monotonic() - start
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    finally:
        if ramp is not None:
            ramp[0].kill()
            ramp[0].wait()
            ramp[1].close()

    print(f"code 0 of the ramp less the block benches': {sample[0]:+.4f} LSB at IOUT, "
          f"{sample[1]:+.4f} LSB at OUT")
    for name in ("tau_ns", "driver_ns", "wake_ns"):
        print(f"model parameter {name} {values[name]:.4g}")
    print("wall time in s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in times.items()))
    print(f"worst difference at code {figures['error_code']}")
    for name in ("error_lsb", "ramp_inl_lsb", "model_inl_lsb", "start_error_lsb"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
