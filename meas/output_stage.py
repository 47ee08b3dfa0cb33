"""Output stage characterisation: devices found in the netlists, mismatch figures and headroom tables."""

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from meas import CODES, MeasurementError
from meas.waveform import read_wrdata

Instance = namedtuple("Instance", "name nodes cell")
Subcircuit = namedtuple("Subcircuit", "name ports instances")
Device = namedtuple("Device", "label vector polarity")

MOS = re.compile(r"(?i)^sg13_(?:lv|hv)_([np])mos$")
MIN_POINTS = 17
BOW_CODE = 128
HEADROOM_FLAG_MV = 50
OFF_CURRENT_A = 1e-9
OP_PARAMETERS = ("vds", "vdss", "vgt", "ids")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")

MISMATCH_FIGURES = ("iin_code0_ua", "out_code0_v", "bow128_lsb", "inl_lsb")
# the lowest mirror current and pedestal are the ones nearest to clipping the ramp at code 0
WORST_OF = {"iin_code0_ua": "lowest", "out_code0_v": "lowest", "bow128_lsb": "largest magnitude",
            "inl_lsb": "largest"}


# netlists

def logical_lines(text, where="netlist"):
    """Lines of a SPICE text with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]\s", raw.strip() + " ", maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{where}:{number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words_of(line):
    # expressions in braces or quotes may hold spaces
    line = re.sub(r"\{[^}]*\}|'[^']*'", "{}", line)
    return [word for word in line.split() if "=" not in word and word.lower() != "params:"]


def read_subcircuits(text, where="netlist"):
    """Every .subckt of the text by its lower-case name, with its x instances."""
    found = {}
    current = None
    for line in logical_lines(text, where):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MeasurementError(f"{where}: .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise MeasurementError(f"{where}: .subckt without a name")
            current = Subcircuit(words[1], words_of(line)[2:], [])
        elif head == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends without .subckt")
            found[current.name.lower()] = current
            current = None
        elif current is not None and head.startswith("x"):
            fields = words_of(line)
            if len(fields) < 3:
                raise MeasurementError(f"{where}: cannot read instance {line!r}")
            current.instances.append(Instance(fields[0], fields[1:-1], fields[-1]))
    if current is not None:
        raise MeasurementError(f"{where}: .subckt {current.name} has no .ends")
    return found


def subcircuit(subcircuits, name):
    try:
        return subcircuits[name.lower()]
    except KeyError:
        raise MeasurementError(f"no subcircuit {name} in the netlist") from None


def mos_instances(subcircuits, name):
    """The kit MOS instances of one subcircuit, with their polarity n or p."""
    devices = []
    for instance in subcircuit(subcircuits, name).instances:
        match = MOS.match(instance.cell)
        if match:
            if len(instance.nodes) != 4:
                raise MeasurementError(f"{name}: {instance.name} has {len(instance.nodes)} nodes, not 4")
            devices.append((instance, match.group(1).lower()))
    if not devices:
        raise MeasurementError(f"{name} holds no MOS device")
    return devices


def instance_paths(subcircuits, tops, name):
    """Every hierarchical path, as a list of instance names, at which the subcircuit is placed."""
    paths = []

    def walk(instance, path):
        if instance.cell.lower() == name.lower():
            paths.append(path + [instance.name])
            return
        inner = subcircuits.get(instance.cell.lower())
        if inner is not None:
            for child in inner.instances:
                walk(child, path + [instance.name])

    for top in tops:
        walk(top, [])
    if not paths:
        raise MeasurementError(f"{name} is not placed under {', '.join(top.name for top in tops)}")
    return paths


def devices(subcircuits, tops, name):
    """Label, ngspice vector stem and polarity of every MOS device of every placement of a subcircuit."""
    found = []
    for path in instance_paths(subcircuits, tops, name):
        for instance, polarity in mos_instances(subcircuits, name):
            names = [part.lower() for part in path + [instance.name]]
            # the kit's subcircuit holds one PSP instance, named after the subcircuit
            vector = f"@n.{'.'.join(names)}.n{instance.cell.lower()}"
            found.append(Device(".".join(names), vector, polarity))
    return found


def port_node(sub, port):
    for node in sub.ports:
        if node.lower() == port.lower():
            return node.lower()
    raise MeasurementError(f"{sub.name} has no port {port}")


def mirror_input(subcircuits, name, port="IOUT"):
    """The PMOS devices gated by the port whose drains reach it directly or through one cascode."""
    iout = port_node(subcircuit(subcircuits, name), port)
    devices_here = mos_instances(subcircuits, name)
    feeding = {iout} | {instance.nodes[2].lower() for instance, _ in devices_here
                        if instance.nodes[0].lower() == iout}
    found = [instance for instance, polarity in devices_here
             if polarity == "p" and instance.nodes[1].lower() == iout and instance.nodes[0].lower() in feeding]
    if not found:
        raise MeasurementError(f"{name}: no PMOS mirror input gated by {port}")
    return found


# mismatch figures

def transfer_figures(codes, out):
    """Bow at code 128 and INL of OUT against the line through codes 0 and 255, in LSB."""
    codes = np.asarray(codes, dtype=float)
    out = np.asarray(out, dtype=float)
    if codes.shape != out.shape or codes.ndim != 1:
        raise MeasurementError("codes and levels differ in length")
    if codes.size < MIN_POINTS:
        raise MeasurementError(f"{codes.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(out))):
        raise MeasurementError("non-finite code or level")
    if not np.all(np.diff(codes) > 0):
        raise MeasurementError("codes do not rise through the sweep")

    def level(code):
        index = np.nonzero(np.abs(codes - code) < 1e-6)[0]
        if not index.size:
            raise MeasurementError(f"no point at code {code}")
        return out[index[0]]

    if codes[0] < -1e-6 or codes[-1] > CODES - 1 + 1e-6:
        raise MeasurementError(f"codes run outside 0..{CODES - 1}")
    low, high = level(0), level(CODES - 1)
    lsb = (high - low) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"LSB of {lsb:.6g} V is not positive")
    deviation = (out - low) / lsb - codes
    return {"bow128_lsb": float((level(BOW_CODE) - low) / lsb - BOW_CODE),
            "inl_lsb": float(np.max(np.abs(deviation))),
            "out_code0_v": float(low), "lsb_mv": float(lsb * 1e3)}


def read_sweep(path):
    """Codes and OUT of the wrdata file of the sink sweep."""
    codes, vectors = read_wrdata(path, 1)
    return codes, vectors[0]


def write_record(path, pairs):
    with open(path, "w") as handle:
        for name, value in pairs:
            text = value if isinstance(value, str) else str(value) if isinstance(value, int) else f"{value:.9g}"
            handle.write(f"{name} {text}\n")


def read_record(path, names):
    """corner, seed and the named figures of one mismatch run."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] in found:
                raise MeasurementError(f"{path}:{number}: cannot read {line.strip()!r}")
            found[fields[0]] = fields[1]
    missing = [name for name in ("corner", "seed", *names) if name not in found]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    record = {"corner": found["corner"]}
    try:
        record["seed"] = int(found["seed"])
        for name in names:
            record[name] = float(found[name])
    except ValueError:
        raise MeasurementError(f"{path}: a figure is not a number") from None
    if not all(np.isfinite(record[name]) for name in names):
        raise MeasurementError(f"{path}: non-finite figure")
    return record


def worst_index(name, values):
    if WORST_OF[name] == "lowest":
        return int(np.argmin(values))
    if WORST_OF[name] == "largest magnitude":
        return int(np.argmax(np.abs(values)))
    return int(np.argmax(values))


def mismatch_table(records, corners=CORNERS):
    """Mean, sigma and worst of each figure over the seeds of each corner."""
    lines = [f"{'corner':<8} {'figure':<14} {'seeds':>5} {'mean':>9} {'sigma':>9} {'worst':>9} {'seed':>5}"]
    for corner in corners:
        group = [record for record in records if record["corner"] == corner]
        if len(group) < 2:
            raise MeasurementError(f"{len(group)} seeds at {corner}, at least 2 needed")
        seeds = [record["seed"] for record in group]
        if len(set(seeds)) != len(seeds):
            raise MeasurementError(f"a seed is repeated at {corner}")
        for name in MISMATCH_FIGURES:
            values = np.array([record[name] for record in group])
            worst = worst_index(name, values)
            lines.append(f"{corner:<8} {name:<14} {len(values):>5} {values.mean():>9.3f} "
                         f"{values.std(ddof=1):>9.3f} {values[worst]:>9.3f} {seeds[worst]:>5}")
    lines.append("worst: " + ", ".join(f"{name} {WORST_OF[name]}" for name in MISMATCH_FIGURES))
    return "\n".join(lines) + "\n"


# headroom

def region(vds, vdss, vgt, ids):
    if abs(ids) < OFF_CURRENT_A:
        return "off"
    if abs(vds) < abs(vdss):
        return "triode"
    return "weak" if vgt < 0 else "sat"


def margin_mv(vds, vdss):
    return (abs(vds) - abs(vdss)) * 1e3


def read_headroom(path):
    """Corner and {code: {device: (vds, vdss, vgt, ids)}} of one headroom file."""
    table = {}
    with open(path) as handle:
        rows = [(number, line.split("#", 1)[0].split()) for number, line in enumerate(handle, 1)]
    rows = [(number, fields) for number, fields in rows if fields]
    if not rows or len(rows[0][1]) != 2 or rows[0][1][0] != "corner":
        raise MeasurementError(f"{path}: the first line must be 'corner NAME'")
    corner = rows[0][1][1]
    for number, fields in rows[1:]:
        try:
            if len(fields) != 2 + len(OP_PARAMETERS):
                raise ValueError
            code = int(fields[0])
            values = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read {' '.join(fields)!r}") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        devices_here = table.setdefault(code, {})
        if fields[1] in devices_here:
            raise MeasurementError(f"{path}:{number}: {fields[1]} given twice at code {code}")
        devices_here[fields[1]] = values
    if not table:
        raise MeasurementError(f"{path}: no devices")
    return corner, table


def headroom_tables(files, corners=CORNERS):
    """One table a code: devices worst first, corners as columns."""
    by_corner = {}
    for path in files:
        corner, table = read_headroom(path)
        if corner in by_corner:
            raise MeasurementError(f"{path}: corner {corner} given twice")
        by_corner[corner] = table
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise MeasurementError(f"no headroom file for {', '.join(missing)}")

    codes = sorted(by_corner[corners[0]])
    texts = []
    for code in codes:
        names = None
        for corner in corners:
            if code not in by_corner[corner]:
                raise MeasurementError(f"no code {code} at {corner}")
            found = set(by_corner[corner][code])
            if names is not None and found != names:
                raise MeasurementError(f"the devices at {corner} differ from those at {corners[0]}")
            names = found

        def worst(name):
            points = [by_corner[corner][code][name] for corner in corners]
            live = [margin_mv(*point[:2]) for point in points if region(*point) != "off"]
            return (not live, min(live) if live else 0.0, name)

        width = max(len(name) for name in names)
        lines = [f"code {code}: Vds - Vdsat in mV (PMOS magnitudes), worst first, * below {HEADROOM_FLAG_MV} mV",
                 f"{'device':<{width}}" + "".join(f"  {corner:>17}" for corner in corners)]
        for name in sorted(names, key=worst):
            cells = []
            for corner in corners:
                point = by_corner[corner][code][name]
                kind = region(*point)
                margin = margin_mv(*point[:2])
                flag = "*" if kind != "off" and margin < HEADROOM_FLAG_MV else " "
                cells.append(f"  {margin:8.1f} {kind:<6} {flag}")
            lines.append(f"{name:<{width}}" + "".join(cells))
        texts.append("\n".join(lines) + "\n")
    legend = ("regions: sat, weak (Vgs below Vth, Vds above Vdsat), triode (Vds below Vdsat), "
              f"off (under {OFF_CURRENT_A * 1e9:g} nA)\n")
    return "\n".join(texts) + "\n" + legend


# tables of a run folder

def run_files(folder, bench, name):
    files = sorted(Path(folder).glob(f"spec/{bench}/*/{name}"))
    if not files:
        raise MeasurementError(f"no {name} under {folder}/spec/{bench}")
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.output_stage")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("mismatch", "run folder of the output_mismatch bench"),
                        ("headroom", "run folder of the output_headroom bench")):
        command = commands.add_parser(name, help=about)
        command.add_argument("folder", help=about)
        command.add_argument("--corners", default=",".join(CORNERS))
        command.add_argument("--table", help="also write the table to this file")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        if args.command == "mismatch":
            records = [read_record(path, MISMATCH_FIGURES)
                       for path in run_files(args.folder, "output_mismatch", "figures.txt")]
            text = mismatch_table(records, corners)
        else:
            text = headroom_tables(run_files(args.folder, "output_headroom", "headroom.txt"), corners)
        if args.table:
            Path(args.table).write_text(text)
    except (MeasurementError, OSError) as error:
        print(f"meas.output_stage: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
