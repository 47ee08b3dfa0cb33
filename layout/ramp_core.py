import os
import sys

import klayout.db as db

# device sizes in um, as in spice/ramp_core.sp
UNIT_W, UNIT_L = 2.0, 4.0
CASCODE_W, CASCODE_L = 0.8, 0.5
SWITCH_W_PER_UNIT, SWITCH_W_MIN, SWITCH_L = 0.25, 0.5, 0.13
IB_W, IB_L, IB_M = 16.0, 1.0, 20
M1_W, M1_L, M1_FINGERS = 90.0, 0.3, 6
M1C_W, M1C_L, M1C_FINGERS = 80.0, 0.3, 4
M3_W, M3_L, M3_M = 20.0, 0.5, 8
M3C_W, M3C_L = 20.0, 0.3
M5_M = 2
M5CC_W, M5CC_L, M5CC_FINGERS = 60.0, 0.3, 5
SINK_W, SINK_L, SINK_M = 2.0, 1.0, 2
SHIFT_W, SHIFT_L = 1.0, 145.0
BYPASS_W, BYPASS_L = 45.0, 45.0
COMP_W, COMP_L = 16.0, 16.0
DUMP_W, DUMP_L, DUMP_FINGERS = 16.0, 2.0, 8

# array pitch and track grid
UNIT_GAP = 0.6
TRACK_PITCH = 0.42
TRUNK_PITCH = 0.6
NODE_OFFSET = 0.21

# unary cells as four quarter-turn orbits each, named by their point (2x, 2y) in
# pitch halves from the array centre; every group sums x2 + y2 to 720, so the
# x, y, xy, x2 and y2 moments of all fifteen unary cells are equal
UNARY_ORBITS = [
    ((15, 15), (11, 1), (7, 7), (5, 5)), ((13, 15), (15, 1), (1, 7), (7, 1)),
    ((15, 13), (13, 1), (9, 1), (7, 5)), ((11, 15), (1, 15), (1, 11), (1, 5)),
    ((15, 11), (15, 3), (9, 5), (3, 5)), ((13, 13), (7, 13), (5, 9), (7, 3)),
    ((9, 15), (3, 15), (9, 9), (3, 3)), ((15, 9), (11, 9), (11, 3), (1, 9)),
    ((11, 13), (13, 5), (5, 11), (9, 3)), ((13, 11), (11, 7), (3, 11), (7, 9)),
    ((7, 15), (13, 7), (5, 13), (5, 3)), ((15, 7), (15, 5), (7, 11), (5, 1)),
    ((5, 15), (9, 13), (11, 5), (5, 7)), ((13, 9), (9, 11), (3, 13), (3, 9)),
    ((11, 11), (13, 3), (1, 13), (9, 7)),
]
# binary cells 15 to 18 hold 1, 2, 4 and 8 units; the spare centre slot is a dummy
BINARY_POINTS = {
    15: [(1, -1)], 16: [(1, 1), (-1, -1)],
    17: [(3, 7), (-7, 3), (-3, -7), (7, -3)],
    18: [(1, 3), (-3, 1), (-1, -3), (3, -1), (3, 1), (-1, 3), (-3, -1), (1, -3)],
}
CELLS = 19


def layer(name):
    numbers = {
        'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
        'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
        'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
        'TopVia1': (125, 0), 'TopMetal1': (126, 0),
        'Metal1.pin': (8, 2), 'Metal2.pin': (10, 2), 'Metal3.pin': (30, 2), 'Metal4.pin': (50, 2),
    }
    return layout.layer(*numbers[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y, half=0.1):
    box(metal + '.pin', x - half, y - half, x + half, y + half)
    top.shapes(layer(metal + '.pin')).insert(db.DText(text, db.DTrans(x, y)))


METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']


def via(lower, upper, x, y, pad=0.2):
    # cuts from metal index lower to upper; pad=0 leaves the metal to the wires
    for level in range(lower, upper):
        cut = 'Via%d' % (level + 1)
        box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lower, upper + 1):
        if pad:
            box(METALS[level], x - pad, y - pad, x + pad, y + pad)


# kit cells
root = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ.setdefault('KLAYOUT_PATH', root)
sys.path.insert(0, os.path.join(root, 'python'))
sys.path.insert(0, os.path.join(root, 'python', 'pycell4klayout-api', 'source', 'python'))
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('ramp_core')
variants = {}


def um(value):
    return '%gu' % round(value, 3)


class Device:
    def __init__(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in variants:
            variants[key] = layout.create_cell(kind, 'SG13_dev', params)
        self.cell = variants[key]
        self.active = self.region('Activ').bbox().to_dtype(layout.dbu)
        self.gates = self.boxes('GatPoly')
        self.strips = [b for b in self.boxes('Metal1') if b.overlaps(self.active)]

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(layer(name))).merged()

    def boxes(self, name):
        found = [p.bbox().to_dtype(layout.dbu) for p in self.region(name).each()]
        return sorted(found, key=lambda b: b.left)

    def place(self, x, y):
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))
        shift = db.DVector(x, y)
        return ([g.moved(shift) for g in self.gates], [s.moved(shift) for s in self.strips],
                self.active.moved(shift))


def mos(kind, w, l, ng=1):
    return Device(kind, w=um(w), l=um(l), ng=str(ng))


def gate_contact(gate, end):
    # poly pad below the gate end, one contact and its metal
    cx = gate.center().x
    half = max(gate.width() / 2, 0.15)
    box('GatPoly', cx - half, end - 0.30, cx + half, end + 0.05)
    box('Cont', cx - 0.08, end - 0.23, cx + 0.08, end - 0.07)
    box('Metal1', cx - 0.13, end - 0.28, cx + 0.13, end - 0.02)
    return cx


# unit cell, source and cascode in one row
source = mos('pmos', UNIT_W, UNIT_L)
cascode = mos('pmos', CASCODE_W, CASCODE_L)
cascode_dx = source.active.right + 0.3 - cascode.active.left
unit_width = cascode_dx + cascode.active.right
unit_height = max(UNIT_W, CASCODE_W)
pitch_x = unit_width + UNIT_GAP

# assignment of array slots (column, row) to cells; -1 is a dummy
grid = {}
for cell, orbits in enumerate(UNARY_ORBITS):
    for a, b in orbits:
        for x2, y2 in ((a, b), (-b, a), (-a, -b), (b, -a)):
            grid[(x2, y2)] = cell
for cell, points in BINARY_POINTS.items():
    for point in points:
        grid[point] = cell
assert len(grid) == 255
for cell in range(15):
    points = [p for p, c in grid.items() if c == cell]
    moments = [sum(x for x, _ in points), sum(y for _, y in points), sum(x * y for x, y in points),
               sum(x * x for x, _ in points), sum(y * y for _, y in points)]
    assert len(points) == 16 and moments == [0, 0, 0, 1440, 1440], (cell, moments)

columns = rows = 18
slot = {}
for col in range(columns):
    for row in range(rows):
        x2, y2 = 2 * col - 17, 2 * row - 17
        slot[(col, row)] = grid.get((x2, y2), -1)

row_cells = [sorted({slot[(col, row)] for col in range(columns)} - {-1}) for row in range(rows)]
tracks = max(len(cells) for cells in row_cells)
vbpc_y, vbp_y, vdda_y = -1.40, -0.85, unit_height + 1.05
track_base = unit_height + 1.55
pitch_y = track_base + TRACK_PITCH * (tracks - 1) + 0.1 + 0.3 + 1.55
array_right = (columns - 1) * pitch_x + unit_width
trunk_x = [array_right + 1.5 + TRUNK_PITCH * c for c in range(CELLS)]
left_vdda, left_vbp, left_vbpc = -1.6, -2.6, -3.6
track_spans = {c: [] for c in range(CELLS)}
node_spans = {c: [] for c in range(CELLS)}
node_x = [left_vbpc - 1.0 - TRUNK_PITCH * c for c in range(CELLS)]

# array rows
for row in range(rows):
    y0 = row * pitch_y
    for name, y, x_end in (('VBPC', vbpc_y, left_vbpc), ('VBP', vbp_y, left_vbp),
                           ('VDDA', vdda_y, left_vdda)):
        box('Metal2', x_end - 0.3, y0 + y - 0.15, array_right, y0 + y + 0.15)
        via(1, 2, x_end, y0 + y, pad=0.0)
    box('pSD', -0.18, y0 - 0.3, array_right + 0.18, y0 + unit_height + 0.3)
    track_of = {c: t for t, c in enumerate(row_cells[row])}

    for col in range(columns):
        cell = slot[(col, row)]
        x0 = col * pitch_x
        (source_gate,), source_strips, _ = source.place(x0, y0)
        (cascode_gate,), cascode_strips, _ = cascode.place(x0 + cascode_dx, y0)
        supply, node_s, drain = source_strips[0], source_strips[1], cascode_strips[1]
        box('Metal1', node_s.left, y0, cascode_strips[0].right, y0 + min(UNIT_W, CASCODE_W))
        source_x = gate_contact(source_gate, y0 - 0.18)
        cascode_x = gate_contact(cascode_gate, y0 - 0.18)

        # well tie over every source keeps the latch-up distance
        Device('ntap1', w='1u', l='1u').place(source_x - 0.5, y0 + vdda_y - 0.5)
        via(0, 1, source_x, y0 + vdda_y, pad=0.0)
        sx = supply.center().x
        box('Metal1', sx - 0.13, y0 + UNIT_W - 0.1, sx + 0.13, y0 + vdda_y + 0.15)
        via(0, 1, sx, y0 + vdda_y, pad=0.0)

        if cell < 0:
            # dummy: gates, node_s and drain all on the supply
            box('Metal1', supply.left - 0.05, y0 - 0.46, drain.right + 0.05, y0 + 0.05)
            continue
        box('Metal1', source_x - 0.13, y0 + vbp_y - 0.15, source_x + 0.13, y0 - 0.2)
        via(0, 1, source_x, y0 + vbp_y, pad=0.0)
        box('Metal1', cascode_x - 0.13, y0 + vbpc_y - 0.15, cascode_x + 0.13, y0 - 0.2)
        via(0, 1, cascode_x, y0 + vbpc_y, pad=0.0)

        dx = drain.center().x
        track_y = y0 + track_base + TRACK_PITCH * track_of[cell]
        box('Metal1', dx - 0.13, y0 + CASCODE_W - 0.1, dx + 0.13, track_y + 0.15)
        via(0, 1, dx, track_y, pad=0.0)
        track_spans[cell].append((dx - 0.15, track_y))

        # node_s of a cell is one net, as in the schematic's m=units devices
        nx = (node_s.left + cascode_strips[0].right) / 2
        ny = y0 + min(UNIT_W, CASCODE_W) / 2
        via(0, 2, nx, ny, pad=0.2)
        box('Metal3', nx - 0.15, ny - 0.2, nx + 0.15, track_y + NODE_OFFSET + 0.15)
        via(2, 3, nx, track_y + NODE_OFFSET, pad=0.0)
        node_spans[cell].append((nx + 0.15, track_y + NODE_OFFSET))

# node_c tracks to their trunks
trunk_ends = {}
for cell, spans in track_spans.items():
    for row_y in sorted({y for _, y in spans}):
        x_start = min(x for x, y in spans if y == row_y)
        box('Metal2', x_start, row_y - 0.1, trunk_x[cell] + 0.15, row_y + 0.1)
        box('Via2', trunk_x[cell] - 0.095, row_y - 0.095, trunk_x[cell] + 0.095, row_y + 0.095)
    trunk_ends[cell] = [y for _, y in spans]
    for row_y in sorted({y for _, y in node_spans[cell]}):
        x_end = max(x for x, y in node_spans[cell] if y == row_y)
        box('Metal4', node_x[cell] - 0.15, row_y - 0.1, x_end, row_y + 0.1)
        box('Via3', node_x[cell] - 0.095, row_y - 0.095, node_x[cell] + 0.095, row_y + 0.095)
    ends = [y for _, y in node_spans[cell]]
    box('Metal3', node_x[cell] - 0.15, min(ends) - 0.3, node_x[cell] + 0.15, max(ends) + 0.3)

array_top = (rows - 1) * pitch_y + track_base + TRACK_PITCH * tracks
array_bottom = vbpc_y - 0.3
box('NWell', -0.5, array_bottom + 0.3, array_right + 0.5, array_top - 0.2)
for x_end, name in ((left_vdda, 'VDDA'), (left_vbp, 'VBP'), (left_vbpc, 'VBPC')):
    box('Metal3', x_end - 0.3, array_bottom, x_end + 0.3, (rows - 1) * pitch_y + vdda_y + 0.3)
    label('Metal3', name, x_end, (rows - 1) * pitch_y)

# switch pairs, one n-well each on its cell's node_c
switch_w = [max(SWITCH_W_MIN, SWITCH_W_PER_UNIT * units) for units in [16] * 15 + [1, 2, 4, 8]]
switch_pitch = max(switch_w) + 5.5
switch_x = trunk_x[-1] + 3.5
switch_y0 = (array_top + array_bottom) / 2 - switch_pitch * CELLS / 2
sum_bus_x = switch_x + 3.0
dump_bus_x = sum_bus_x + 1.5
port_x = dump_bus_x + 1.5
for cell in range(CELLS):
    w = switch_w[cell]
    y0 = switch_y0 + cell * switch_pitch
    steer = mos('pmos', w, SWITCH_L)
    (sum_gate,), (sum_strip, node_strip), active = steer.place(switch_x, y0)
    dx = node_strip.left - steer.strips[0].left - switch_x
    (dump_gate,), (_, dump_strip), dump_active = steer.place(switch_x + dx, y0)
    # both gates contacted below, all three strips taken up to their own line above
    y_dump, y_sum, y_node = y0 + w + 0.45, y0 + w + 0.95, y0 + w + 1.45

    for gate, y, name in ((sum_gate, y0 - 0.85, 'SW%d' % cell), (dump_gate, y0 - 1.40, 'DW%d' % cell)):
        gx = gate_contact(gate, y0 - 0.18)
        box('Metal1', gx - 0.13, y - 0.15, gx + 0.13, y0 - 0.2)
        via(0, 1, gx, y, pad=0.0)
        box('Metal2', gx - 0.15, y - 0.15, port_x, y + 0.15)
        label('Metal2', name, port_x - 0.2, y)

    for strip, y in ((dump_strip, y_dump), (sum_strip, y_sum), (node_strip, y_node)):
        sx = strip.center().x
        box('Metal1', sx - 0.13, y0 + w - 0.1, sx + 0.13, y + 0.15)
        via(0, 1, sx, y, pad=0.0)
    box('Metal2', dump_strip.center().x - 0.15, y_dump - 0.14, dump_bus_x + 0.3, y_dump + 0.14)
    via(1, 2, dump_bus_x, y_dump, pad=0.0)
    box('Metal2', sum_strip.center().x - 0.15, y_sum - 0.14, sum_bus_x + 0.3, y_sum + 0.14)
    via(1, 2, sum_bus_x, y_sum, pad=0.0)

    tap_x = sum_strip.left - 2.0
    Device('ntap1', w='1u', l='1u').place(tap_x, y_node - 0.5)
    via(0, 1, tap_x + 0.5, y_node, pad=0.14)
    stack_x = tap_x - 0.6
    box('Metal2', stack_x - 0.2, y_node - 0.14, node_strip.center().x + 0.15, y_node + 0.14)
    via(1, 3, stack_x, y_node)
    box('Metal4', trunk_x[cell] - 0.15, y_node - 0.15, stack_x, y_node + 0.15)
    via(2, 3, trunk_x[cell], y_node, pad=0.15)
    ends = trunk_ends[cell] + [y_node]
    box('Metal3', trunk_x[cell] - 0.15, min(ends) - 0.15, trunk_x[cell] + 0.15, max(ends) + 0.15)
    box('NWell', tap_x - 1.3, y0 - 0.31, dump_active.right + 0.31, y_node + 1.8)

# dump load under the switch pairs, gates and drains joined above it
load = mos('nmos', DUMP_W, DUMP_L, DUMP_FINGERS)
load_x = dump_bus_x - 0.5 - load.active.width()
load_y = switch_y0 - 3.0 - load.active.height()
load_gates, load_strips, load_active = load.place(load_x, load_y)
for gate in load_gates:
    gate_contact(gate, gate.top + 0.3)
bar_y = load_active.top + 0.33
box('Metal1', load_gates[0].center().x - 0.13, bar_y - 0.13, dump_bus_x, bar_y + 0.13)
for strip in load_strips[1::2]:
    box('Metal1', strip.left, load_active.top - 0.1, strip.right, bar_y)
via(0, 2, dump_bus_x, bar_y)
box('Metal3', dump_bus_x - 0.3, bar_y, dump_bus_x + 0.3, switch_y0 + CELLS * switch_pitch)
# substrate tie under the middle source, within the latch-up distance of both ends
Device('ptap1', w='1u', l='1u').place(load_strips[len(load_strips) // 2].center().x - 0.5, load_y - 1.6)


# follower: every block's active top on one line, source and drain nets on the
# level lines above it, gate lines below each block
LEVELS = ['VDDA', 'X', 'N1', 'SUM', 'N3', 'N5', 'N5C', 'IOUT', 'VSS', 'GX']
active_top = min(array_bottom, load_y - 1.8) - 3.0 - 0.5 * len(LEVELS)
level_y = {net: active_top + 0.8 + 0.5 * i for i, net in enumerate(LEVELS)}
level_x = {net: [] for net in LEVELS}


def column(x, y, net):
    box('Metal1', x - 0.13, y, x + 0.13, level_y[net] + 0.15)
    via(0, 1, x, level_y[net], pad=0.0)
    level_x[net].append(x)


def block(device, x, strip_nets, gate_nets, ports):
    # gates of one net side by side share a poly bar; a dummy's gate goes to its outer strip
    y = active_top - device.active.height()
    gates, strips, active = device.place(x, y)
    for strip, net in zip(strips, strip_nets):
        column(strip.center().x, active.top - 0.1, net)
    bottom = y - 0.18
    index = 0
    while index < len(gates):
        net = gate_nets[index]
        last = index
        while last + 1 < len(gates) and gate_nets[last + 1] == net:
            last += 1
        first_gate, last_gate = gates[index], gates[last]
        if net in ports:
            box('GatPoly', first_gate.left, bottom - 0.30, last_gate.right, bottom + 0.05)
            for gate in gates[index:last + 1]:
                cx = gate.center().x
                box('Cont', cx - 0.08, bottom - 0.23, cx + 0.08, bottom - 0.07)
            box('Metal1', first_gate.center().x - 0.13, bottom - 0.28, last_gate.center().x + 0.13, bottom - 0.02)
            box('Metal2', first_gate.center().x - 0.13, bottom - 0.28, last_gate.center().x + 0.13, bottom - 0.02)
            for strip in strips[index + 1:last + 1]:
                via(0, 1, strip.center().x, bottom - 0.15, pad=0.0)
            ports[net].append((first_gate.center().x - 0.13, last_gate.center().x + 0.13, bottom - 0.15))
        else:
            for gate in gates[index:last + 1]:
                outer = strips[0] if gate is gates[0] else strips[-1]
                cx = gate_contact(gate, bottom)
                box('Metal1', min(outer.left, cx - 0.13), bottom - 0.28, max(outer.right, cx + 0.13), bottom - 0.02)
                box('Metal1', outer.left, bottom - 0.1, outer.right, active.bottom + 0.1)
        index = last + 1
    return active


def tap(kind, x, net):
    Device(kind, w='1u', l='1u').place(x, active_top - 6.0)
    column(x + 0.5, active_top - 5.5, net)


def alternate(first, second, fingers, outer=True):
    nets = [first if i % 2 == 0 else second for i in range(fingers + 1)]
    return [first] + nets + [first] if outer else nets


gate_ports = {net: [] for net in ['VBPF', 'VBNF', 'VBN', 'G3', 'VBNC', 'VBNK', 'VBNS']}
x = 0.0
tap('ntap1', x, 'VDDA')
ib = block(mos('pmos', IB_W * IB_M, IB_L, IB_M), x + 2.5, alternate('VDDA', 'X', IB_M, False),
           ['VBPF'] * IB_M, gate_ports)
tap('ntap1', ib.right + 1.5, 'VDDA')
box('NWell', x - 1.3, ib.bottom - 1.3, ib.right + 3.8, ib.top + 0.5)
x = ib.right + 5.0

finger = M1C_W / M1C_FINGERS
m1c = block(mos('nmos', finger * (M1C_FINGERS + 2), M1C_L, M1C_FINGERS + 2), x,
            alternate('X', 'N1', M1C_FINGERS), ['X'] + ['VBNF'] * M1C_FINGERS + ['X'], gate_ports)
tap('ptap1', m1c.right + 1.0, 'VSS')
x = m1c.right + 3.0

finger = M1_W / M1_FINGERS
m1 = block(mos('nmos', finger * (M1_FINGERS + 2), M1_L, M1_FINGERS + 2), x,
           alternate('SUM', 'N1', M1_FINGERS), ['SUM'] + ['VBN'] * M1_FINGERS + ['SUM'], gate_ports)
tap('ptap1', m1.right + 1.0, 'VSS')
x = m1.right + 3.0

# m3 and m5 as A A B B A A between dummies, both cascode rows likewise
pairs = M3_M // 2
order = ['N3'] * (pairs // 2) + ['N5'] * (M5_M // 2) + ['N3'] * (pairs - pairs // 2)
strips = ['VSS', 'VSS']
for drain in order:
    strips += [drain, 'VSS']
mirror = block(mos('nmos', M3_W * (M3_M + M5_M + 2), M3_L, M3_M + M5_M + 2), x, strips + ['VSS'],
               ['VSS'] + ['G3'] * (M3_M + M5_M) + ['VSS'], gate_ports)
tap('ptap1', mirror.right + 1.0, 'VSS')
x = mirror.right + 3.0

spare = mos('nmos', M3C_W, M3C_L)
x = block(spare, x, ['VSS', 'VSS'], ['VSS'], gate_ports).right + 0.6
for source_net in order:
    drain = {'N3': 'SUM', 'N5': 'N5C'}[source_net]
    x = block(mos('nmos', 2 * M3C_W, M3C_L, 2), x, [source_net, drain, source_net],
              ['VBNC', 'VBNC'], gate_ports).right + 0.6
x = block(spare, x, ['VSS', 'VSS'], ['VSS'], gate_ports).right
tap('ptap1', x + 1.0, 'VSS')
x += 3.0

finger = M5CC_W / M5CC_FINGERS
m5cc = block(mos('nmos', finger * (M5CC_FINGERS + 2), M5CC_L, M5CC_FINGERS + 2), x,
             ['N5C'] + alternate('N5C', 'IOUT', M5CC_FINGERS, False) + ['IOUT'],
             ['N5C'] + ['VBNK'] * M5CC_FINGERS + ['IOUT'], gate_ports)
tap('ptap1', m5cc.right + 1.0, 'VSS')
x = m5cc.right + 3.0

sink = block(mos('nmos', SINK_W * SINK_M, SINK_L, SINK_M), x, alternate('VSS', 'GX', SINK_M, False),
             ['VBNS'] * SINK_M, gate_ports)
tap('ptap1', sink.right + 1.0, 'VSS')
x = sink.right + 4.0

for net, spans in gate_ports.items():
    left = min(a for a, _, _ in spans)
    right = max(b for _, b, _ in spans)
    y = spans[0][2]
    box('Metal2', left, y - 0.13, right, y + 0.13)
    label('Metal2', net, (left + right) / 2, y)

# level shift beside the array, X at its lower end
shift_x = node_x[-1] - 3.5
shift = Device('rppd', w=um(SHIFT_W), l=um(SHIFT_L), b='0')
shift_y = array_top - SHIFT_L - 1.0
shift.place(shift_x, shift_y)
end_x = shift_x + SHIFT_W / 2
via(0, 2, end_x, shift_y - 0.28, pad=0.2)
box('Metal3', end_x - 0.2, level_y['X'] - 0.15, end_x + 0.2, shift_y - 0.28)
via(1, 2, end_x, level_y['X'], pad=0.0)
level_x['X'].append(end_x)
gx_x = shift_x - 1.5
via(0, 2, end_x, shift_y + SHIFT_L + 0.28, pad=0.2)
box('Metal3', gx_x - 0.2, shift_y + SHIFT_L + 0.08, end_x, shift_y + SHIFT_L + 0.48)
box('Metal3', gx_x - 0.2, level_y['GX'] - 0.15, gx_x + 0.2, shift_y + SHIFT_L + 0.48)
via(1, 2, gx_x, level_y['GX'], pad=0.0)
level_x['GX'].append(gx_x)

# mim capacitors right of the follower, top plates on X
cap_top = active_top - 1.0
bypass = Device('cmim', w=um(BYPASS_W), l=um(BYPASS_L))
comp = Device('cmim', w=um(COMP_W), l=um(COMP_L))
bypass_x, comp_x = x + 0.6, x + BYPASS_W + 4.0
bypass.place(bypass_x, cap_top - BYPASS_L)
comp.place(comp_x, cap_top - COMP_L)
bar_y = cap_top - COMP_L / 2
box('TopMetal1', bypass_x + BYPASS_W - 2.0, bar_y - 1.0, comp_x + COMP_W + 4.0, bar_y + 1.0)
land_x = comp_x + COMP_W + 3.0
box('TopVia1', land_x - 0.21, bar_y - 0.21, land_x + 0.21, bar_y + 0.21)
box('Metal5', land_x - 0.8, bar_y - 0.8, land_x + 0.8, bar_y + 0.8)
via(2, 4, land_x, bar_y, pad=0.3)
box('Metal3', land_x - 0.3, bar_y, land_x + 0.3, level_y['X'] + 0.15)
via(1, 2, land_x, level_y['X'], pad=0.0)
level_x['X'].append(land_x)
for plate_x, width, net in ((bypass_x, BYPASS_W, 'GX'), (comp_x, COMP_W, 'VSS')):
    tab_x = plate_x + width / 2
    box('Metal5', tab_x - 0.8, cap_top, tab_x + 0.8, cap_top + 2.0)
    via(2, 4, tab_x, cap_top + 1.2, pad=0.3)
    box('Metal3', tab_x - 0.3, cap_top + 1.2, tab_x + 0.3, level_y[net] + 0.15)
    via(1, 2, tab_x, level_y[net], pad=0.0)
    level_x[net].append(tab_x)

# summing bus, dump load sources and the array supply down to the level lines
box('Metal3', sum_bus_x - 0.3, level_y['SUM'] - 0.15, sum_bus_x + 0.3, switch_y0 + CELLS * switch_pitch)
via(1, 2, sum_bus_x, level_y['SUM'], pad=0.0)
level_x['SUM'].append(sum_bus_x)
for strip in load_strips[0::2]:
    sx = strip.center().x
    box('Metal1', sx - 0.13, level_y['VSS'] - 0.15, sx + 0.13, load_active.bottom + 0.1)
    via(0, 1, sx, level_y['VSS'], pad=0.0)
    level_x['VSS'].append(sx)
box('Metal3', left_vdda - 0.3, level_y['VDDA'] - 0.15, left_vdda + 0.3, array_bottom)
via(1, 2, left_vdda, level_y['VDDA'], pad=0.0)
level_x['VDDA'].append(left_vdda)

for net, xs in level_x.items():
    box('Metal2', min(xs) - 0.3, level_y[net] - 0.14, max(xs) + 0.3, level_y[net] + 0.14)
label('Metal2', 'IOUT', max(level_x['IOUT']), level_y['IOUT'])
label('Metal2', 'GX', gx_x, level_y['GX'])
label('Metal3', 'SUM', sum_bus_x, switch_y0 + CELLS * switch_pitch - 1.0)
label('Metal2', 'VSS', max(level_x['VSS']), level_y['VSS'])

layout.write(sys.argv[1] if len(sys.argv) > 1 else 'build/layout/ramp_core.gds')
