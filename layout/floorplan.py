# Design-file reader and routing channel shared by the layout generators
import re

import pya

from caps import LINE
from devices import Canvas, PIN_Y, WIRE, Part, tap

TRACK_PITCH = 0.7


def read_design(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith('#'):
                continue
            match = re.match(r'^set\s+(\S+)\s+(\S+)$', line)
            if not match:
                raise RuntimeError("%s:%d: expected 'set NAME VALUE', got '%s'" % (path, number, line))
            values[match.group(1)] = match.group(2)
    return values


class Design:
    def __init__(self, path, block):
        self.path = path
        self.block = block
        self.values = read_design(path)

    def number(self, key):
        name = '%s.%s' % (self.block, key)
        if name not in self.values:
            raise RuntimeError('%s: no value for %s' % (self.path, name))
        try:
            return float(self.values[name])
        except ValueError:
            raise RuntimeError('%s: %s is not a number (%s)' % (self.path, name, self.values[name]))

    def count(self, key):
        value = self.number(key)
        if value != int(value) or value < 1:
            raise RuntimeError('%s: %s.%s must be a positive whole number' % (self.path, self.block, key))
        return int(value)

    def device(self, key):
        return self.number(key + '.w_um'), self.number(key + '.l_um'), self.count(key + '.ng')


# channel routing

class Channel:
    """Horizontal Metal3 tracks, one a net, fed by vertical Metal2 or Metal4 lines."""

    def __init__(self, nets):
        self.nets = list(nets)
        self.height = (len(self.nets) + 1) * TRACK_PITCH

    def track_y(self, top, net):
        return top - TRACK_PITCH * (self.nets.index(net) + 1)

    def draw(self, canvas, top, lines, extend=None):
        """lines: (net, x, y_end, layer); extend: {net: [x, ...]} for tracks running further."""
        spans = {}
        for net, x, y_end, layer in lines:
            y = self.track_y(top, net)
            if layer == 'm2':
                canvas.vline('m2', x, y_end, y)
                canvas.via('m2', 'm3', x, y)
            else:
                canvas.box('m4', x - LINE / 2, min(y, y_end) - 0.2, x + LINE / 2, max(y, y_end) + 0.2)
                canvas.cuts('v3', x - LINE / 2 + 0.05, y - 0.16, x + LINE / 2 - 0.05, y + 0.16)
                canvas.box('m3', x - LINE / 2, y - WIRE / 2, x + LINE / 2, y + WIRE / 2)
            spans.setdefault(net, []).append(x)
        for net, xs in (extend or {}).items():
            spans.setdefault(net, []).extend(xs)
        for net, xs in spans.items():
            canvas.hline('m3', min(xs), max(xs), self.track_y(top, net))


def well_ties(canvas, devices, pins, x1, x2, tie_net):
    """The n-well around a placed row of PMOS devices, tied to tie_net by ntaps along the top and right end."""
    height = max(p.y2 for p in devices)
    tap_x = x2 + 0.6
    strip_y = height + 0.3
    tap(canvas, 'n', tap_x, -0.72, tap_x + 0.5, strip_y)
    tap(canvas, 'n', x1 + 0.9, strip_y, tap_x + 0.5, strip_y + 0.5)
    canvas.box('m1', tap_x + 0.02, strip_y - 0.3, tap_x + 0.48, strip_y + 0.3)
    canvas.via('m1', 'm2', tap_x + 0.25, -0.5)
    canvas.vline('m2', tap_x + 0.25, -0.5, PIN_Y)
    canvas.box('nwell', x1 + 0.5, -1.02, tap_x + 0.8, strip_y + 0.8)
    pins.append((tie_net, tap_x + 0.25, 'm2'))
    return Part(canvas.cell, x1, PIN_Y, tap_x + 1.1, strip_y + 0.8, pins)


def new_top(name):
    """A new layout in the kit's technology with one top cell and its canvas."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)
