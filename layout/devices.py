# Drawing primitives, MOS devices with gate contacts, taps and rings for the IHP SG13G2 layouts
import json
import os

import pya

LAYERS = {
    'activ': (1, 0), 'gatpoly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0),
    'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0), 'mim': (36, 0),
    'tgo': (44, 0),
}
TEXT = {'m1': (8, 25), 'm2': (10, 25), 'm3': (30, 25), 'm4': (50, 25), 'm5': (67, 25), 'tm1': (126, 25)}

GRID = 0.005
WIRE = 0.32
CUT = 0.19
CUT_SPACE = 0.22
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']
CUTS = {('m1', 'm2'): 'v1', ('m2', 'm3'): 'v2', ('m3', 'm4'): 'v3', ('m4', 'm5'): 'v4'}


_RULES = {}


def kit_rule(name):
    """A rule value in um from the kit's PCell technology file, such as TGO_a."""
    if not _RULES:
        found = None
        for folder in os.environ.get('KLAYOUT_PATH', '').split(os.pathsep):
            path = os.path.join(folder, 'python', 'sg13g2_pycell_lib', 'sg13g2_tech.json')
            if folder and os.path.exists(path):
                found = path
                break
        if found is None:
            raise RuntimeError('no sg13g2_tech.json under KLAYOUT_PATH; is it set to the kit?')
        with open(found) as handle:
            _RULES.update(json.load(handle)['techParams'])
    if name not in _RULES:
        raise RuntimeError('the kit gives no value for rule %s' % name)
    return float(_RULES[name])


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(snap(value) * 1000))


def fmt_um(value):
    return ('%.3f' % value).rstrip('0').rstrip('.') + 'u'


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.layer(name)).insert(box)

    def label(self, metal, text, x, y):
        number, datatype = TEXT[metal]
        index = self.layout.layer(number, datatype)
        self.cell.shapes(index).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))

    def place(self, child, x, y, mirror=False):
        trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, dbu(x), dbu(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def hline(self, name, x1, x2, y, width=WIRE):
        self.box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, name, x, y1, y2, width=WIRE):
        self.box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def cuts(self, cut, x1, y1, x2, y2, size=CUT, space=CUT_SPACE):
        # Cuts are centred in the box, as many as fit
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.box(cut, x, y, x + size, y + size)

    def via(self, bottom, top, x, y, cols=1, rows=1, wide=False):
        # Stack of vias between two metals; pads grow along y (along x if wide) to the minimum area
        first = METALS.index(bottom)
        last = METALS.index(top)
        pitch = CUT + CUT_SPACE
        half_x = ((cols - 1) * pitch + CUT) / 2 + 0.065
        half_y = ((rows - 1) * pitch + CUT) / 2 + 0.065
        if 4 * half_x * half_y < 0.15:
            if wide:
                half_x = snap(0.15 / (4 * half_y) + GRID)
            else:
                half_y = snap(0.15 / (4 * half_x) + GRID)
        for index in range(first, last + 1):
            self.box(METALS[index], x - half_x, y - half_y, x + half_x, y + half_y)
        for index in range(first, last):
            cut = CUTS[(METALS[index], METALS[index + 1])]
            self.cuts(cut, x - half_x + 0.065, y - half_y + 0.065, x + half_x - 0.065, y + half_y - 0.065)


def shapes_of(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    boxes = set()
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.polygon.transformed(iterator.trans()).bbox()
            boxes.add((box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3))
        iterator.next()
    return sorted(boxes)


def contact_column(canvas, x1, y1, x2, y2):
    # Contacts on Activ or GatPoly with 0.07 um enclosure at least
    canvas.cuts('cont', x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, size=0.16, space=0.2)


def tap(canvas, kind, x1, y1, x2, y2):
    # Substrate (p) or well (n) tie: Activ, contacts and Metal1
    canvas.box('activ', x1, y1, x2, y2)
    if kind == 'p':
        canvas.box('psd', x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contact_column(canvas, x1, y1, x2, y2)
    canvas.box('m1', x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def ring(canvas, kind, x1, y1, x2, y2, width=0.5):
    tap(canvas, kind, x1, y1, x1 + width, y2)
    tap(canvas, kind, x2 - width, y1, x2, y2)
    tap(canvas, kind, x1 + width, y1, x2 - width, y1 + width)
    tap(canvas, kind, x1 + width, y2 - width, x2 - width, y2)
    inset = 0.02
    for box in ((x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2), (x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2)):
        canvas.box('m1', box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)


class Part:
    """A placed block: its cell, its extent and its pins.

    Pins face down (towards y = pin_y) and are (net, x, layer) with layer m2 or m4."""

    def __init__(self, cell, x1, y1, x2, y2, pins):
        self.cell = cell
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2
        self.pins = pins

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


PIN_Y = -1.3
LEAD = 0.75


def mos(layout, name, kind, w, l, ng, nets, tap_kind=None, series=1, gate_pin=True):
    """MOS device whose pins face down at y = PIN_Y.

    nets = (d, g, s). Gate bar on top, source bar below, drain bar on Metal2 across.
    tap_kind 'n' or 'p' adds a tie beside the device joined to the source bar.
    series > 1 draws that many devices of one finger each in series on one diffusion, with one
    gate, the source at the left end and the drain at the right; the inner strips stay unwired.
    Kind nmosHV is the thick-oxide NMOS, with ThickGateOx over the device and its gate bar.
    gate_pin False leaves the gate on its Metal1 bar (part.gate_bar), to be joined beside the device."""
    if series > 1 and ng != 1:
        raise RuntimeError('%s: a stack of %d devices with %d fingers each cannot be drawn' % (name, series, ng))
    # The PCell draws no contacts on a finger under 0.3 um off the 10 nm grid, and KLayout goes on
    finger = w / ng
    if finger < 0.15 or (finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6):
        raise RuntimeError('%s: finger width %.4g um cannot be drawn' % (name, finger))
    fingers = ng * series
    pcell = layout.create_cell(kind, 'SG13_dev', {'w': fmt_um(w * series), 'l': fmt_um(l), 'ng': str(fingers)})
    if pcell is None:
        raise RuntimeError('no %s PCell in SG13_dev; is KLAYOUT_PATH set to the kit?' % kind)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.place(pcell, 0, 0)

    active = max(shapes_of(layout, pcell, 'activ'), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    width, height = active[2], active[3]
    strips = sorted({round((b[0] + b[2]) / 2, 3) for b in shapes_of(layout, pcell, 'm1')})
    gates = shapes_of(layout, pcell, 'gatpoly')
    if len(strips) != fingers + 1:
        raise RuntimeError('%s: expected %d diffusion strips, found %d' % (name, fingers + 1, len(strips)))
    drain_net, gate_net, source_net = nets

    # gate bar and contacts
    poly_left = min(b[0] for b in gates)
    poly_right = max(b[2] for b in gates)
    # narrow fingers keep the bar as high as for 0.5 um, clear of the drain via pads
    bar = max(height, 0.5)
    canvas.box('gatpoly', poly_left, height + 0.1, poly_right, bar + 0.62)
    canvas.cuts('cont', poly_left + 0.1, bar + 0.32, poly_right - 0.1, bar + 0.48, size=0.16, space=0.2)
    gate_x = -LEAD
    gate_bar = (gate_x - 0.16, bar + 0.22, poly_right, bar + 0.58)
    canvas.box('m1', *gate_bar)
    if gate_pin:
        canvas.via('m1', 'm2', gate_x, bar + 0.4)
        canvas.vline('m2', gate_x, bar + 0.4, PIN_Y)

    # source bar
    sources = strips[0::2] if series == 1 else strips[:1]
    for x in sources:
        canvas.box('m1', x - 0.08, -0.72, x + 0.08, 0.05)
    source_right = sources[-1] + 0.08
    if tap_kind:
        tap_x = width + 1.3
        source_right = tap_x + 0.25
    canvas.box('m1', sources[0] - 0.08, -0.72, source_right, -0.42)
    source_x = min(sources, key=lambda x: abs(x - width / 2))
    canvas.via('m1', 'm2', source_x, -0.57)
    canvas.vline('m2', source_x, -0.57, PIN_Y)

    # Inner strips of a stack carry only the PCell's Metal1, which a narrow device leaves under
    # the minimum area, so they grow down towards the source bar.
    if series > 1:
        for box in shapes_of(layout, pcell, 'm1'):
            if sources[0] + 0.1 < (box[0] + box[2]) / 2 < strips[-1] - 0.1:
                short = kit_rule('M1_d') / (box[2] - box[0]) - (box[3] - box[1])
                if short > 0:
                    bottom = box[1] - snap(short + GRID)
                    if bottom < -0.42 + kit_rule('M1_b'):
                        raise RuntimeError('%s: a %g um finger is too narrow for a stack' % (name, w))
                    canvas.box('m1', box[0], bottom, box[2], box[1])

    # drain bar on Metal2
    drains = strips[1::2] if series == 1 else strips[-1:]
    drain_x = width + LEAD
    middle = height / 2
    for x in drains:
        canvas.via('m1', 'm2', x, middle, wide=True)
    canvas.hline('m2', drains[0], drain_x, middle)
    canvas.vline('m2', drain_x, middle, PIN_Y)

    right = drain_x + 0.3
    top = bar + 0.7
    if tap_kind:
        tap(canvas, tap_kind, tap_x, -0.72, tap_x + 0.5, max(height, 0.3))
        right = tap_x + 0.8
        if tap_kind == 'n':
            canvas.box('nwell', -0.31, -1.02, tap_x + 0.8, height + 0.31)
    if kind == 'pmos':
        enclosure = kit_rule('NW_c')
        canvas.box('nwell', -enclosure, -enclosure, width + enclosure, height + enclosure)
    if kind == 'nmosHV':
        # The oxide covers the gate bar as well, so no gate poly crosses its edge
        oxide = kit_rule('TGO_a')
        canvas.box('tgo', -oxide, -kit_rule('Gat_c') - kit_rule('TGO_c'), width + oxide, top)

    pins = [(drain_net, drain_x, 'm2'), (source_net, source_x, 'm2')]
    if gate_pin:
        pins.insert(1, (gate_net, gate_x, 'm2'))
    part = Part(cell, gate_x - 0.3, PIN_Y, right, top, pins)
    part.gate_bar = gate_bar
    return part


def resistor(layout, kind, w, l, bends):
    """Poly resistor PCell (rppd, rhigh, rsil) and its two Metal1 heads, bottom one first."""
    pcell = layout.create_cell(kind, 'SG13_dev', {'w': fmt_um(w), 'l': fmt_um(l), 'b': str(bends)})
    if pcell is None:
        raise RuntimeError('no %s PCell in SG13_dev; is KLAYOUT_PATH set to the kit?' % kind)
    heads = sorted(shapes_of(layout, pcell, 'm1'), key=lambda b: b[1])
    if len(heads) != 2:
        raise RuntimeError('%s: expected two Metal1 heads, found %d' % (kind, len(heads)))
    return pcell, heads
