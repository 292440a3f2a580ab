# Design-file reader and routing channel shared by the layout generators
import re

import pya

from caps import LINE
from devices import Canvas, PIN_Y, WIRE, Part, tap

TRACK_PITCH = 0.7
PIN_SPACE = 0.75
# M4 lines are LINE wide, so lines of two nets keep this far apart
ESCAPE_PITCH = 1.3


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
    def __init__(self, path, block, values=None):
        self.path = path
        self.block = block
        self.values = read_design(path) if values is None else values

    def scoped(self, block):
        """The same design file read under another prefix, such as pr for the keys shared by the stages."""
        return Design(self.path, block, self.values)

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


# placement

def conflicts(pins_a, pins_b, space=PIN_SPACE):
    """Pins are (net, x) or (net, x, y_low, y_high); lines clash only where they overlap in y."""
    for pin_a in pins_a:
        for pin_b in pins_b:
            net_a, x_a, net_b, x_b = pin_a[0], pin_a[1], pin_b[0], pin_b[1]
            if len(pin_a) > 2 and len(pin_b) > 2 and (pin_a[3] < pin_b[2] or pin_b[3] < pin_a[2]):
                continue
            # one net may share a line, but never overlap it partly
            if abs(x_a - x_b) < space and (net_a != net_b or abs(x_a - x_b) > 0.001):
                return True
    return False


def place_row(canvas, parts, y_pins, x_start, gap, mirror=False, avoid=(), reach=None, rigid=False):
    """Places parts left to right with their pins at y_pins; mirrored parts face up.

    A part moves right until its Metal2 pins clear those in avoid and those already placed, or,
    if rigid, the row moves as a whole. reach(net) gives the y extent of a pin's line, so lines
    of the two rows that stop at different tracks may share an x. Returns the pins as
    (net, x, layer), the Metal2 lines placed and the row's x extent."""
    def lines(offset, part):
        found = []
        for net, px, layer in part.pins:
            if layer == 'm2':
                found.append((net, offset + px) + (tuple(reach(net)) if reach else ()))
        return found

    if rigid:
        shift = 0.0
        while True:
            x = x_start + shift
            mine = []
            for part in parts:
                mine += lines(x - part.x1, part)
                x += part.width + gap
            if not conflicts(mine, avoid):
                break
            shift += 0.05
        x_start += shift
        avoid = ()
    pins = []
    placed = []
    x = x_start
    for part in parts:
        while True:
            offset = x - part.x1
            mine = lines(offset, part)
            if not conflicts(mine, avoid) and not conflicts(mine, placed):
                break
            if rigid:
                raise RuntimeError('pins of %s meet inside a rigid row' % part.cell.name)
            x += 0.1
        if mirror:
            canvas.place(part.cell, offset, y_pins + part.y1, mirror=True)
        else:
            canvas.place(part.cell, offset, y_pins - part.y1)
        part.placed = (offset, mirror)
        pins.extend((net, offset + px, layer) for net, px, layer in part.pins)
        placed.extend(mine)
        x = offset + part.x2 + gap
    return pins, placed, (x_start, x - gap)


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


def well_block(layout, name, devices, tie_net):
    """PMOS devices in a row inside one n-well, tied to tie_net by ntaps along the top and right end."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pins, placed, (x1, x2) = place_row(canvas, devices, PIN_Y, 0.0, 0.8)
    return well_ties(canvas, devices, pins, x1, x2, tie_net)


def escape_xs(wanted):
    """An x for each (net, x) in wanted, moved right as little as needed to keep ESCAPE_PITCH from the others."""
    chosen = []
    for net, x in sorted(wanted, key=lambda item: item[1]):
        while any(abs(x - other) < ESCAPE_PITCH for _, other in chosen):
            x += 0.1
        chosen.append((net, x))
    return chosen


def folded_block(layout, name, upper, lower, local, substrate_tie=False, gap=1.5):
    """Two rows around a channel of their own: upper faces down, lower faces up.

    Nets in local stay in the block. Every other net leaves on a Metal4 line from its own track
    down over the lower row to the block's pins, so the block is a Part with Metal4 pins only.
    substrate_tie lays a tie under the lower row, joined to the vss line."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    nets = []
    for part in upper + lower:
        for net, x, layer in part.pins:
            if net not in nets:
                nets.append(net)
    outside = [net for net in nets if net not in local]
    if not outside or (substrate_tie and 'vss' not in outside):
        raise RuntimeError('%s: the block needs nets leaving it, vss among them for a substrate tie' % name)
    channel = Channel(list(local) + outside)

    # tie, lower row, channel, upper row
    strip_y = 0.0
    lower_pins_y = (strip_y + 1.4 if substrate_tie else strip_y) + max(p.height for p in lower)
    top = lower_pins_y + channel.height
    upper_pins, upper_lines, upper_span = place_row(canvas, upper, top, 0.0, gap)
    lower_pins, _, lower_span = place_row(canvas, lower, lower_pins_y, 0.0, gap, mirror=True, avoid=upper_lines)
    lines = [(net, x, top, layer) for net, x, layer in upper_pins]
    lines += [(net, x, lower_pins_y, layer) for net, x, layer in lower_pins]

    # each outer net leaves once, near its first pin
    first = {}
    for net, x, layer in upper_pins + lower_pins:
        if net in outside and net not in first:
            first[net] = x
    exits = escape_xs(first.items())
    lines += [(net, x, strip_y - 0.2, 'm4') for net, x in exits]
    channel.draw(canvas, top, lines)

    x1 = min(upper_span[0], lower_span[0]) - 1.0
    x2 = max(upper_span[1], lower_span[1], exits[-1][1] + LINE / 2 + 0.3)
    if substrate_tie:
        tap(canvas, 'p', x1 + 0.5, strip_y, x2 - 0.5, strip_y + 0.6)
        canvas.via('m1', 'm4', dict(exits)['vss'], strip_y + 0.3, wide=True)
    pins = [(net, x, 'm4') for net, x in exits]
    return Part(cell, x1, strip_y - 0.2, x2, top + max(p.height for p in upper), pins)


def new_top(name):
    """A new layout in the kit's technology with one top cell and its canvas."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)
