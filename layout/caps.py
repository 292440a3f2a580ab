# MIM capacitor array for the input and feedback capacitors, with its dummy ring and buses
import math

from devices import Canvas, fmt_um, snap

GAP = 1.8
DROP = 4.2
BUS_PITCH = 1.3
BUS_WIDTH = 0.6
LINE = 0.8


def choose_grid(units_per_side, unit_w, unit_l, below, min_width):
    """Columns (a multiple of 4) and rows for the active units, least area with the circuit below."""
    best = None
    for columns in range(4, 4 * units_per_side + 1, 4):
        rows = int(math.ceil(units_per_side / (columns / 2)))
        spares = rows * columns // 2 - units_per_side
        if spares >= columns // 2:
            continue
        width = columns * (unit_w + GAP)
        height = rows * (unit_l + GAP) + below
        area = max(width + 12, min_width) * (height + 12)
        key = (round(area, -2), abs(width - height))
        if best is None or key < best[0]:
            best = (key, columns, rows)
    return best[1], best[2]


def column_sides(columns):
    """Side of every column: pairs of columns p n or n p, half of each, so both sides share a centroid.

    Starting from ABBA, the last pair turns to p n and a middle pair to n p, which puts side p
    against the left dummies and side n against the right ones."""
    pairs = columns // 2
    order = ['pn' if k % 2 == 0 else 'np' for k in range(pairs)]
    if pairs >= 4:
        order[-1] = 'pn'
        flip = min((k for k in range(1, pairs - 1) if order[k] == 'pn'), key=lambda k: abs(k - (pairs - 1) / 2))
        order[flip] = 'np'
    return ''.join(order)


def assign(columns, rows, n_in, n_f):
    """Role of every active slot, as {(row, column): (side, role)} with role cin, cf or spare.

    Side n takes the column paired with each of side p."""
    centre_x = (columns - 1) / 2.0
    centre_y = (rows - 1) / 2.0
    sides = column_sides(columns)
    p_slots = [(r, c) for c in range(columns) if sides[c] == 'p' for r in range(rows)]
    spares = rows * columns // 2 - n_in - n_f
    top = sorted([s for s in p_slots if s[0] == rows - 1], key=lambda s: (-abs(s[1] - centre_x), s[1]))
    spare_slots = set(top[:spares])
    rest = [s for s in p_slots if s not in spare_slots]
    rest.sort(key=lambda s: (round(math.hypot(s[1] - centre_x, s[0] - centre_y), 6), s[0], s[1]))
    roles = {}
    for index, (r, c) in enumerate(rest):
        role = 'cf' if index < n_f else 'cin'
        roles[(r, c)] = ('p', role)
        roles[(r, c ^ 1)] = ('n', role)
    for (r, c) in spare_slots:
        roles[(r, c)] = ('p', 'spare')
        roles[(r, c ^ 1)] = ('n', 'spare')
    return roles


NETS = {'p': {'in': 'inp', 'g': 'gp', 'fb': 'fbn'}, 'n': {'in': 'inn', 'g': 'gn', 'fb': 'fbp'}}
# the gate buses sit between the input buses, away from the feedback buses
BUS_ORDER = ['fbn', 'inp', 'gp', 'gn', 'inn', 'fbp']


class CapArray:
    """Array drawn with its bottom-left dummy corner at (0, 0) and its buses under the bottom dummies."""

    def __init__(self, layout, name, unit_w, unit_l, n_in, n_f, below, min_width):
        self.layout = layout
        self.cell = layout.create_cell(name)
        canvas = Canvas(layout, self.cell)
        self.canvas = canvas
        self.unit_w, self.unit_l = unit_w, unit_l
        # three Metal4 lines run under every column
        if unit_w < 4.0 or unit_l < 2.0:
            raise RuntimeError('capacitor unit %g x %g um is too small for the array (4 x 2 um at least)'
                               % (unit_w, unit_l))
        per_side = n_in + n_f
        columns, rows = choose_grid(per_side, unit_w, unit_l, below, min_width)
        self.columns, self.rows = columns, rows
        self.roles = assign(columns, rows, n_in, n_f)
        ring = max(2.0, min(3.0, unit_w, unit_l))
        self.ring = ring

        def column_x(c):
            return snap(ring + GAP + c * (unit_w + GAP))

        def row_y(r):
            return snap(ring + DROP + r * (unit_l + GAP))

        self.column_x, self.row_y = column_x, row_y
        width = column_x(columns) + ring
        height = row_y(rows) + ring
        self.width, self.height = width, height

        unit = layout.create_cell('cmim', 'SG13_dev', {'w': fmt_um(unit_w), 'l': fmt_um(unit_l)})
        if unit is None:
            raise RuntimeError('no cmim PCell in SG13_dev; is KLAYOUT_PATH set to the kit?')
        self.unit = unit

        # buses run under the bottom dummies and the drop gap
        bus_top = ring + DROP - 1.2
        self.buses = {net: snap(bus_top - k * BUS_PITCH) for k, net in enumerate(BUS_ORDER)}
        self.lines = []
        self.counts = {'cin_p': 0, 'cin_n': 0, 'cf_p': 0, 'cf_n': 0, 'spare': 0}

        self.draw_ring()
        for c in range(columns):
            self.draw_column(c)
        # the vss drop of the ring hangs lower, at the far left, where the circuit below keeps clear
        bottom = min(min(self.buses.values()) - BUS_WIDTH / 2, -0.6)
        for net, y in self.buses.items():
            canvas.box('m3', -0.6, y - BUS_WIDTH / 2, width + 0.6, y + BUS_WIDTH / 2)
        self.bottom = bottom

    def dummy(self, x, y, w, l):
        cell = self.layout.create_cell('cmim', 'SG13_dev', {'w': fmt_um(w), 'l': fmt_um(l)})
        self.canvas.place(cell, x, y)

    def draw_ring(self):
        canvas = self.canvas
        ring, width, height = self.ring, self.width, self.height
        top = self.row_y(self.rows)
        right = self.column_x(self.columns)

        # dummy units
        for x, w in [(0, ring), (right, ring)] + [(self.column_x(c), self.unit_w) for c in range(self.columns)]:
            self.dummy(x, 0, w, ring)
            self.dummy(x, top, w, ring)
        for r in range(self.rows):
            self.dummy(0, self.row_y(r), ring, self.unit_l)
            self.dummy(right, self.row_y(r), ring, self.unit_l)

        # plates joined into one ring
        for name, grow in (('m5', 0.6), ('tm1', 0.02)):
            canvas.box(name, -grow, -grow, width + grow, ring + grow)
            canvas.box(name, -grow, top - grow, width + grow, height + grow)
            canvas.box(name, -grow, -grow, ring + grow, height + grow)
            canvas.box(name, right - grow, -grow, width + grow, height + grow)

        # top plate to bottom plate, then down to vss
        canvas.box('m5', -0.6, -3.0, ring + 0.6, 0)
        canvas.box('tm1', -0.02, -2.3, ring + 0.02, 0)
        canvas.box('tv1', ring / 2 - 0.21, -1.81, ring / 2 + 0.21, -1.39)
        self.vss_x = ring / 2
        canvas.cuts('v4', ring / 2 - LINE / 2 + 0.05, -2.95, ring / 2 + LINE / 2 - 0.05, -2.45)
        canvas.box('m4', ring / 2 - LINE / 2, -2.95, ring / 2 + LINE / 2, -2.45)
        self.vss_top = -2.45

    def draw_column(self, c):
        canvas = self.canvas
        x = self.column_x(c)
        w, l = self.unit_w, self.unit_l
        side = column_sides(self.columns)[c]
        nets = NETS[side]
        in_line = (x + 0.4, x + 0.4 + LINE)
        fb_line = (x + w - 0.4 - LINE, x + w - 0.4)
        centre = x + w / 2
        g_line = (centre - LINE / 2, centre + LINE / 2)
        in_top = fb_top = strip_top = None

        for r in range(self.rows):
            y = self.row_y(r)
            unit_side, role = self.roles[(r, c)]
            self.canvas.place(self.unit, x, y)
            if role == 'spare':
                self.counts['spare'] += 1
                canvas.box('m5', x - 0.6, y - 0.6, x + w + 0.6, self.row_y(self.rows) + 0.6)
                canvas.box('tm1', x - 0.02, y, x + w + 0.02, self.row_y(self.rows))
                continue
            self.counts['%s_%s' % (role, side)] += 1
            line = in_line if role == 'cin' else fb_line
            for y1, y2 in ((y - 0.5, y - 0.1), (y + l + 0.1, y + l + 0.5)):
                canvas.cuts('v4', line[0] + 0.05, y1, line[1] - 0.05, y2)
            if role == 'cin':
                in_top = y + l + 0.6
            else:
                fb_top = y + l + 0.6
            strip_top = y + l + 0.02

        # top plates of the column joined, dropped to Metal4 below the array
        y0 = self.row_y(0)
        canvas.box('tm1', x - 0.02, y0 - 2.3, x + w + 0.02, strip_top)
        canvas.box('m5', centre - 0.6, y0 - 2.2, centre + 0.6, y0 - 1.0)
        canvas.box('tv1', centre - 0.21, y0 - 1.81, centre + 0.21, y0 - 1.39)
        canvas.cuts('v4', g_line[0] + 0.05, y0 - 2.15, g_line[1] - 0.05, y0 - 1.9)

        for line, top, net in ((in_line, in_top, nets['in']), (fb_line, fb_top, nets['fb']),
                               (g_line, y0 - 1.0, nets['g'])):
            if top is None:
                continue
            bus = self.buses[net]
            canvas.box('m4', line[0], bus - BUS_WIDTH / 2, line[1], top)
            canvas.cuts('v3', line[0] + 0.05, bus - BUS_WIDTH / 2 + 0.05, line[1] - 0.05, bus + BUS_WIDTH / 2 - 0.05)
            self.lines.append((line[0], line[1], net))


def mim(layout, name, w, l):
    """One cmim with Metal4 landings for both plates, above its top edge.

    Returns the cell and the landings {'top': (x, y), 'bottom': (x, y)} in the cell's um; the MIM
    itself spans (0, 0) to (w, l). The top plate leaves on a TopMetal1 tab to a Metal5 island,
    the bottom plate through Via4 in its own Metal5 margin."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    unit = layout.create_cell('cmim', 'SG13_dev', {'w': fmt_um(w), 'l': fmt_um(l)})
    if unit is None:
        raise RuntimeError('no cmim PCell in SG13_dev; is KLAYOUT_PATH set to the kit?')
    canvas.place(unit, 0, 0)
    if w < 4.0:
        raise RuntimeError('%s: a MIM of %g um is too narrow for both landings (4 um at least)' % (name, w))

    # top plate
    centre = snap(w * 0.75)
    canvas.box('tm1', centre - 1.0, l - 1.0, centre + 1.0, l + 2.3)
    canvas.box('m5', centre - 0.6, l + 1.0, centre + 0.6, l + 2.2)
    canvas.box('tv1', centre - 0.21, l + 1.39, centre + 0.21, l + 1.81)
    canvas.cuts('v4', centre - LINE / 2 + 0.05, l + 1.9, centre + LINE / 2 - 0.05, l + 2.15)

    # bottom plate
    side = snap(w * 0.25)
    canvas.cuts('v4', side - LINE / 2 + 0.05, l + 0.1, side + LINE / 2 - 0.05, l + 0.5)
    return cell, {'top': (centre, l + 2.0), 'bottom': (side, l + 0.3)}
