"""Output stage benches: the stage alone under mismatch on an ideal sink, and the headroom of its devices."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from meas import CODES, MeasurementError
from meas.linearity import BINARY, UNARY
from meas.output_stage import (OP_PARAMETERS, Instance, devices, margin_mv, mirror_input,
                               port_node, read_subcircuits, read_sweep, region, subcircuit,
                               transfer_figures, write_record)
from meas.solution import check_log

CELLS = ("ramp_bias", "ramp_core", "ramp_output")
FOLLOWER = "ramp_fvf"
OUTPUT = "ramp_output"
HEADROOM_CODES = (0, 128, 255)
CORE_IOUT = "iout_core"

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|undefined parameter|unable to open|too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)
SECTION = re.compile(r"^section (\S+)$")
PRINTED = re.compile(r"^(\S+) = (\S+)$")

Wiring = namedtuple("Wiring", "bias core output pd iout out sum_gates dump_gates")


class BenchError(RuntimeError):
    """A simulation that did not finish as it must."""


# wiring of the blocks, as spice/felspar_ramp.sp places them

def placed_line(instance):
    return " ".join([instance.name, *instance.nodes, instance.cell])


def wiring(root, cells):
    top = subcircuit(read_subcircuits((root / "spice" / "felspar_ramp.sp").read_text(),
                                      "spice/felspar_ramp.sp"), "felspar_ramp")
    ground = port_node(top, "VSS")
    placed = {}
    for cell in CELLS:
        found = [instance for instance in top.instances if instance.cell.lower() == cell]
        if len(found) != 1:
            raise MeasurementError(f"spice/felspar_ramp.sp places {cell} {len(found)} times")
        ports = subcircuit(cells, cell).ports
        if len(found[0].nodes) != len(ports):
            raise MeasurementError(f"{found[0].name} has {len(found[0].nodes)} nodes, {cell} {len(ports)} ports")
        nodes = ["0" if node.lower() == ground else node for node in found[0].nodes]
        placed[cell] = Instance(found[0].name, nodes, found[0].cell)

    def node(cell, port):
        ports = [name.lower() for name in subcircuit(cells, cell).ports]
        if port.lower() not in ports:
            raise MeasurementError(f"{cell} has no port {port}")
        return placed[cell].nodes[ports.index(port.lower())]

    segments = UNARY + BINARY
    sum_gates = [node("ramp_core", f"SW{k}") for k in range(segments)]
    dump_gates = [node("ramp_core", f"DW{k}") for k in range(segments)]
    iout = node(OUTPUT, "IOUT")
    if node("ramp_core", "IOUT") != iout:
        raise MeasurementError("ramp_core and ramp_output are not joined at IOUT")
    core = placed["ramp_core"]
    core_nodes = list(core.nodes)
    core_nodes[[name.lower() for name in subcircuit(cells, "ramp_core").ports].index("iout")] = CORE_IOUT
    return Wiring(placed["ramp_bias"], Instance(core.name, core_nodes, core.cell), placed[OUTPUT],
                  node("ramp_bias", "PD"), iout, node(OUTPUT, "OUT"), sum_gates, dump_gates)


def steered(code):
    """Whether each cell is steered into the summing node: unary cells of 16 units, then the binary ones."""
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} is outside 0..{CODES - 1}")
    return [k < code >> 4 for k in range(UNARY)] + [bool(code >> bit & 1) for bit in range(BINARY)]


def set_code(code):
    lines = []
    for k, on in enumerate(steered(code)):
        lines.append(f"alter vsum{k} dc = {'0' if on else '$high'}")
        lines.append(f"alter vdump{k} dc = {'$high' if on else '0'}")
    return lines


def nominal_header(text):
    """The header with the kit's mismatch sections replaced by their nominal ones."""
    return re.sub(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)


def deck(title, header, netlist, root, wires, iout_lines, control):
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {root / 'benches' / 'supplies.inc'}", ".csparam vddd={vddd}", "",
             "* blocks as the top level places them, the core split from the output stage at iout",
             f"vpd {wires.pd} 0 0", placed_line(wires.bias), placed_line(wires.core), *iout_lines,
             placed_line(wires.output), f"cload {wires.out} 0 1p", "",
             "* switch gates at code 0"]
    for k, (sum_gate, dump_gate) in enumerate(zip(wires.sum_gates, wires.dump_gates)):
        lines += [f"vsum{k} {sum_gate} 0 {{vddd}}", f"vdump{k} {dump_gate} 0 0"]
    lines += ["", ".control", "set num_threads=1", 'set high = "$&vddd"', *control, ".endc", ".end", ""]
    return "\n".join(lines)


# ngspice

def simulate(run_dir, name, text):
    (run_dir / f"{name}.sp").write_text(text)
    with open(run_dir / f"{name}.log", "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT)
    log = (run_dir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {name}.log")
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"{name}.log holds {failure.group(0).strip()!r}")
    check_log(run_dir / f"{name}.log")
    return log


def read_sections(log, where):
    """{section: {printed name: value}} of the echo and print lines of a log."""
    sections = {}
    current = None
    for line in log.splitlines():
        line = line.strip()
        match = SECTION.match(line)
        if match:
            current = sections.setdefault(match.group(1), {})
            continue
        match = PRINTED.match(line)
        if match and current is not None:
            try:
                current[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where}: cannot read {line!r}") from None
    return sections


def printed(sections, section, name, where):
    try:
        value = sections[section][name.lower()]
    except KeyError:
        raise BenchError(f"{where}: no {name} in section {section}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} is {value} in section {section}")
    return value


# benches

def path_currents(run_dir, header, netlist, root, wires):
    """The m5 copy's current at codes 0 and 255 and IOUT at code 0, on the nominal whole path."""
    control = []
    for code in (0, CODES - 1):
        control += [*set_code(code), "op", f"echo section code{code}", f"print v({wires.iout}) i(viout)"]
    text = deck("output stage: the nominal whole path at codes 0 and 255", header, netlist, root, wires,
                [f"viout {wires.iout} {CORE_IOUT} 0"], control)
    sections = read_sections(simulate(run_dir, "path", text), "path.log")
    low = printed(sections, "code0", "i(viout)", "path.log")
    high = printed(sections, f"code{CODES - 1}", "i(viout)", "path.log")
    level = printed(sections, "code0", f"v({wires.iout})", "path.log")
    if not 0 < low < high:
        raise BenchError(f"the m5 copy gives {low:.6g} A at code 0 and {high:.6g} A at code 255")
    return low, high, level


def mismatch(run_dir, root, header, netlist):
    cells = read_subcircuits(netlist.read_text(), str(netlist))
    wires = wiring(root, cells)
    nominal = run_dir / "header_nominal.spice"
    nominal.write_text(nominal_header(header.read_text()))
    low, high, level = path_currents(run_dir, nominal, netlist, root, wires)

    # the core stays in the deck, held at its code-0 iout level, so the output
    # stage draws the same mismatch as in the whole-path benches of this seed
    path = wires.output.name.lower()
    vectors = [f"@n.{path}.{instance.name.lower()}.n{instance.cell.lower()}[ids]"
               for instance in mirror_input(cells, OUTPUT)]
    step = (high - low) / (CODES - 1)
    # a behavioural sink is not scaled by source stepping and left two seeds
    # without an operating point; a plain source and a transconductance are,
    # and iout starts from the nominal level
    iout_lines = [f"vcore {CORE_IOUT} 0 {level:.9g}", "vcode code 0 0",
                  f"isink {wires.iout} 0 dc {low:.9g}", f"gsink {wires.iout} 0 code 0 {step:.9g}",
                  f".nodeset v({wires.iout})={level:.9g}"]
    control = ["op", "echo section code0", *(f"print {vector}" for vector in vectors),
               f"save v({wires.out})", f"dc vcode 0 {CODES - 1} 1", f"wrdata sweep.txt v({wires.out})"]
    text = deck("output stage: the stage alone on an ideal sink swept from the code-0 to the code-255 copy",
                header, netlist, root, wires, iout_lines, control)
    sections = read_sections(simulate(run_dir, "stage", text), "stage.log")
    current = sum(abs(printed(sections, "code0", vector, "stage.log")) for vector in vectors)

    codes, out = read_sweep(run_dir / "sweep.txt")
    if len(codes) != CODES:
        raise BenchError(f"the sweep gave {len(codes)} points")
    return {"iin_code0_ua": current * 1e6, **transfer_figures(codes, out),
            "sink_code0_ua": low * 1e6, "sink_code255_ua": high * 1e6}


def headroom(run_dir, root, header, netlist):
    cells = read_subcircuits(netlist.read_text(), str(netlist))
    wires = wiring(root, cells)
    tops = [wires.bias, wires.core, wires.output]
    found = devices(cells, tops, FOLLOWER) + devices(cells, tops, OUTPUT)

    control = []
    for code in HEADROOM_CODES:
        control += [*set_code(code), "op", f"echo section code{code}"]
        control += [f"print {device.vector}[{name}]" for device in found for name in OP_PARAMETERS]
    text = deck("output stage: operating points of the follower and output stage devices",
                header, netlist, root, wires, [f"viout {wires.iout} {CORE_IOUT} 0"], control)
    sections = read_sections(simulate(run_dir, "headroom", text), "headroom.log")

    rows = [f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
            "# code device " + " ".join(OP_PARAMETERS)]
    figures = {}
    for code in HEADROOM_CODES:
        margins = []
        for device in found:
            point = [printed(sections, f"code{code}", f"{device.vector}[{name}]", "headroom.log")
                     for name in OP_PARAMETERS]
            rows.append(f"{code} {device.label} " + " ".join(f"{value:.9g}" for value in point))
            if region(*point) != "off":
                margins.append(margin_mv(*point[:2]))
        figures[f"headroom_code{code}_mv"] = min(margins)
    (run_dir / "headroom.txt").write_text("\n".join(rows) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.output_stage")
    parser.add_argument("bench", choices=["mismatch", "headroom"])
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"benches.output_stage: {missing} is not set", file=sys.stderr)
        return 1

    try:
        if args.bench == "mismatch":
            figures = mismatch(run_dir, root, header, netlist)
            seed = os.environ.get("SIGNOFF_SEED") or "0"
            write_record(run_dir / "figures.txt", [("corner", corner), ("seed", int(seed)), *figures.items()])
        else:
            figures = headroom(run_dir, root, header, netlist)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"benches.output_stage: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
