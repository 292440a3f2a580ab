# Stage 1 of the recording channel, drawn from a design file with the kit's SG13_dev PCells
# (klayout -zz -r layout/stage.py -rd design=FILE -rd out=GDS, KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__ if '__file__' in globals() else 'layout/stage.py')))

import pya  # noqa: E402

from devices import Canvas, Part, WIRE, dbu, mos, ring, tap  # noqa: E402
from caps import CapArray, BUS_WIDTH, LINE  # noqa: E402
from floorplan import ESCAPE_PITCH, Channel, Design, conflicts, folded_block, new_top, place_row, well_block  # noqa: E402

PORTS = ['inp', 'inn', 'outp', 'outn', 'fbp', 'fbn', 'vcm', 'vbp', 'vbn', 'vcmfb', 'vload', 'vpr', 'rst', 'vdd', 'vss']


# blocks

def pair_block(layout, design):
    """Input pair, ABBA over BAAB with end dummies, in an ntap ring on tail and a ptap ring on vss."""
    w, l, ng = design.device('pair')
    if ng % 4:
        raise RuntimeError('%s.pair.ng (%d) is not a multiple of 4' % (design.block, ng))
    seg_w, seg_ng = w / 4, ng // 4
    finger = seg_w / seg_ng
    a = mos(layout, 'pair_a', 'pmos', seg_w, l, seg_ng, ('outn', 'gp', 'tail'))
    b = mos(layout, 'pair_b', 'pmos', seg_w, l, seg_ng, ('outp', 'gn', 'tail'))
    dummy = mos(layout, 'pair_dummy', 'pmos', finger, l, 1, ('tail', 'tail', 'tail'))

    cell = layout.create_cell('pair')
    canvas = Canvas(layout, cell)
    nets = ['gp', 'gn', 'tail', 'outn', 'outp']
    channel = Channel(nets)
    gap = 0.6

    # bottom row faces up at y = 0, top row faces down at the channel's top; the bottom row
    # moves as a whole to clear the top row's pins, which keeps A and B on one centroid
    top_y = channel.height
    top_pins, top_lines, (x1, x2) = place_row(canvas, [dummy, a, b, b, a, dummy], top_y, 0.0, gap, rigid=True)
    bottom_pins, bottom_lines, (bx1, bx2) = place_row(canvas, [dummy, b, a, a, b, dummy], 0.0, 0.0, gap,
                                                      mirror=True, avoid=top_lines, rigid=True)
    left, right = min(x1, bx1), max(x2, bx2)
    top_height = max(p.y2 - p.y1 for p in (a, b, dummy))
    upper = top_y + top_height
    lower = -top_height

    lines = [(net, x, top_y, 'm2') for net, x, layer in top_pins]
    lines += [(net, x, 0.0, 'm2') for net, x, layer in bottom_pins]

    # rings: ntap (tail) inside the well, ptap (vss) outside
    margin = 0.9
    n1 = (left - margin - 0.5, lower - margin - 0.5, right + margin + 0.5, upper + margin + 0.5)
    ring(canvas, 'n', *n1)
    canvas.box('nwell', n1[0] - 0.4, n1[1] - 0.4, n1[2] + 0.4, n1[3] + 0.4)
    p1 = (n1[0] - 1.2, n1[1] - 1.2, n1[2] + 1.2, n1[3] + 1.2)
    ring(canvas, 'p', *p1)
    ring_x = n1[0] + 0.25
    canvas.via('m1', 'm3', ring_x, channel.track_y(top_y, 'tail'))

    # every track spans the rows, so the Metal4 exports can land anywhere along them
    extend = {net: [left, right] for net in nets}
    extend['tail'].append(ring_x)
    channel.draw(canvas, top_y, lines, extend=extend)

    bottom = p1[1]
    pins = []
    vss_x = p1[0] + 2.0
    canvas.via('m1', 'm2', vss_x, p1[1] + 0.25)
    canvas.vline('m2', vss_x, p1[1] + 0.25, bottom)
    pins.append(('vss', vss_x, 'm2'))

    part = Part(cell, p1[0], bottom, p1[2], p1[3], pins)
    part.tracks = {net: channel.track_y(top_y, net) for net in nets}
    part.span = (left + 1.0, right - 1.0)
    return part


def pair_exports(pair, links):
    """Metal4 exports of the pair down to the channel, symmetric about its middle and clear of the links."""
    offset = pair.placed[0]
    middle = offset + (pair.span[0] + pair.span[1]) / 2

    def clear(net, x, taken):
        return all(abs(x - other_x) > 1.8 or (other == net and abs(x - other_x) < 0.001)
                   for other, other_x in links + taken)

    exports = {}
    limit = (pair.span[1] - pair.span[0]) / 2
    for nets, start in ((('tail', None), 0.0), (('outn', 'outp'), 1.8), (('gp', 'gn'), 3.6)):
        distance = start
        while True:
            taken = list(exports.items())
            left, right = middle - distance, middle + distance
            if nets[1] is None and clear(nets[0], right, taken):
                exports[nets[0]] = right
                break
            if nets[1] and clear(nets[0], left, taken) and clear(nets[1], right, taken) \
                    and abs(left - right) > 1.8:
                exports[nets[0]], exports[nets[1]] = left, right
                break
            distance += 0.1
            if distance > limit:
                raise RuntimeError('no room for the pair exports of %s' % ', '.join(n for n in nets if n))
    return exports


def pseudo_resistor(layout, design, side, gate, feedback):
    """The pseudo-resistor elements of one side, from gate to feedback, each a folded block.

    The element's two PMOS stacks share an n-well on its middle node, beside the thick-oxide sink,
    and the follower stack faces them from below, over a substrate tie."""
    loop = design.scoped('pr')
    series, stack = design.count('pr.series'), design.count('pr.stack')
    w, l, ng = design.device('pr')
    follower_w, follower_l, follower_ng = loop.device('follower')
    sink_w, sink_l, sink_ng = loop.device('sink')
    follower_stack, sink_stack = loop.count('follower.stack'), loop.count('sink.stack')
    parts = []
    start = gate
    for index in range(1, series + 1):
        label = '%s%d' % (side, index)
        end = feedback if index == series else 'pr' + label
        middle, bias = 'pr%s_m' % label, 'pr%s_g' % label
        pair = well_block(layout, 'xpab_' + label, [
            mos(layout, 'xpa_' + label, 'pmos', w, l, ng, (start, bias, middle), series=stack),
            mos(layout, 'xpb_' + label, 'pmos', w, l, ng, (end, bias, middle), series=stack)], middle)
        sink = mos(layout, 'xps_' + label, 'nmosHV', sink_w, sink_l, sink_ng, (bias, 'vpr', 'vss'),
                   tap_kind='p', series=sink_stack)
        follower = mos(layout, 'xpf_' + label, 'nmos', follower_w, follower_l, follower_ng, ('vdd', middle, bias),
                       series=follower_stack)
        parts.append(folded_block(layout, 'element_' + label, [pair, sink], [follower], [middle, bias],
                                  substrate_tie=True))
        start = end
    return parts


def reset_switches(layout, design, gap):
    """Both reset switches, mirror images about the middle of the block with their drains inside.

    Only the p switch has a gate pin. A Metal1 link beyond both gate bars carries rst on to the
    n switch, so the rst track of the channel ends before the first source or drain line."""
    reset = design.scoped('reset')
    w, l, ng = reset.number('w_um'), reset.number('l_um'), reset.count('ng')
    # The sources are fbn and fbp, not vss, so the switches get no tie of their own and their
    # bodies rest on the ties of the row and the substrate strip.
    p_switch = mos(layout, 'xmrp', 'nmos', w, l, ng, ('gp', 'rst', 'fbn'))
    n_switch = mos(layout, 'xmrn', 'nmos', w, l, ng, ('gn', 'rst', 'fbp'), gate_pin=False)

    cell = layout.create_cell('reset')
    canvas = Canvas(layout, cell)
    canvas.place(p_switch.cell, -p_switch.x1, 0.0)
    flip_x = p_switch.width + gap + n_switch.x2
    cell.insert(pya.CellInstArray(n_switch.cell.cell_index(), pya.Trans(pya.Trans.M90, dbu(flip_x), 0)))

    # The link joins the gate bars at their outer ends and runs 1 um beyond them, to keep rst
    # away from the drains on gp and gn.
    x1, y1, _, y2 = p_switch.gate_bar
    left, right = x1 - p_switch.x1, flip_x - n_switch.gate_bar[0]
    strap = y2 - y1
    link_y = y2 + 1.0
    canvas.box('m1', left, y1, left + strap, link_y + strap)
    canvas.box('m1', right - strap, y1, right, link_y + strap)
    canvas.box('m1', left, link_y, right, link_y + strap)

    pins = [(net, x - p_switch.x1, layer) for net, x, layer in p_switch.pins]
    pins += [(net, flip_x - x, layer) for net, x, layer in n_switch.pins]
    return Part(cell, 0.0, p_switch.y1, flip_x - n_switch.x1, link_y + strap + 0.3, pins)


def substrate_strip(layout, name, width):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    tap(canvas, 'p', 0, 0, width, 0.6)
    return cell


# stage

def build(design_path, out_path, stage='stage1'):
    design = Design(design_path, stage)
    layout, top, canvas = new_top(stage)

    elements = {side: pseudo_resistor(layout, design, side, gate, feedback)
                for side, gate, feedback in (('p', 'gp', 'fbn'), ('n', 'gn', 'fbp'))}
    series = design.count('pr.series')

    pair = pair_block(layout, design)

    w, l, ng = design.device('cmfb_pair')
    cmfb = {name: mos(layout, name, 'pmos', w, l, ng, nets) for name, nets in (
        ('xmc1', ('vss', 'outp', 'ct1')), ('xmc2', ('vcmfb', 'vcm', 'ct1')),
        ('xmc3', ('vss', 'outn', 'ct2')), ('xmc4', ('vcmfb', 'vcm', 'ct2')))}
    w, l, ng = design.device('cmfb_tail')
    xmct1 = mos(layout, 'xmct1', 'pmos', w, l, ng, ('ct1', 'vbp', 'vdd'))
    xmct2 = mos(layout, 'xmct2', 'pmos', w, l, ng, ('ct2', 'vbp', 'vdd'))
    w, l, ng = design.device('tail')
    xmt = mos(layout, 'xmt', 'pmos', w, l, ng, ('tail', 'vbp', 'vdd'))
    supply = well_block(layout, 'vdd_well',
                        [cmfb['xmc1'], cmfb['xmc2'], xmct1, xmt, xmct2, cmfb['xmc4'], cmfb['xmc3']], 'vdd')

    w, l, ng = design.device('load')
    xm3 = mos(layout, 'xm3', 'nmos', w, l, ng, ('x1', 'vload', 'vss'), tap_kind='p')
    xm4 = mos(layout, 'xm4', 'nmos', w, l, ng, ('x2', 'vload', 'vss'), tap_kind='p')
    w, l, ng = design.device('casc')
    xm5 = mos(layout, 'xm5', 'nmos', w, l, ng, ('outn', 'vbn', 'x1'))
    xm6 = mos(layout, 'xm6', 'nmos', w, l, ng, ('outp', 'vbn', 'x2'))
    w, l, ng = design.device('cmfb_diode')
    xmd = mos(layout, 'xmd', 'nmos', w, l, ng, ('vcmfb', 'vcmfb', 'vss'), tap_kind='p')

    well_gap = 2.5
    switches = reset_switches(layout, design, well_gap)

    # pair and pseudo-resistors facing down, the rest facing up, channel between, with each chain
    # running outwards from the pair, gate end first, and the reset switches under the pair's middle
    row_p = elements['p'][::-1] + [pair] + elements['n']
    row_n = [xm3, xm5, xmd, xm6, xm4, switches, supply]
    n_left = row_n[:row_n.index(switches)]
    row_p_width = sum(p.width for p in row_p) + well_gap * (len(row_p) - 1)
    row_p_height = max(p.height for p in row_p)
    row_n_height = max(p.height for p in row_n)

    # the gate tracks keep away from the outputs and the feedback nets, with the tail and a
    # cascode source beside each, and rst runs at the bottom, far from the gates
    nets = ['vdd', 'vbp', 'ct1', 'ct2'] + ['prp%d' % i for i in range(1, series)]
    nets += ['fbn', 'outn', 'x1', 'gp', 'tail', 'gn', 'x2', 'outp', 'fbp'] + ['prn%d' % i for i in range(1, series)]
    nets += ['vcm', 'vcmfb', 'vload', 'vbn', 'vpr', 'vss', 'rst']
    channel = Channel(nets)

    # vertical plan, from the substrate strip up
    strip_y = 0.0
    n_pins_y = strip_y + 0.6 + 1.0 + row_n_height
    channel_top = n_pins_y + channel.height
    p_pins_y = channel_top
    rows_top = p_pins_y + row_p_height

    # the NMOS row starts where the switches straddle the middle
    n_start = -switches.width / 2 - sum(p.width + well_gap for p in n_left)

    def place_rows(target, centre):
        p_pins, avoid, p_span = place_row(target, row_p, p_pins_y, centre - row_p_width / 2, well_gap)
        n_pins, _, n_span = place_row(target, row_n, n_pins_y, centre + n_start, well_gap,
                                      mirror=True, avoid=avoid)
        return p_pins, p_span, n_pins, n_span, avoid

    # rows measured first, since moving parts clear of pins widens them
    trial = layout.create_cell('trial')
    spans = place_rows(Canvas(layout, trial), 0.0)
    layout.delete_cell(trial.cell_index())
    rows_left = min(spans[1][0], spans[3][0]) - 4.0
    rows_right = max(spans[1][1], spans[3][1])

    n_in, n_f = design.count('cap.n_in'), design.count('cap.n_f')
    array = CapArray(layout, 'caps', design.number('cap.w_um'), design.number('cap.l_um'), n_in, n_f,
                     below=rows_top + 4.0, min_width=rows_right - rows_left + 10.0)
    if array.counts != {'cin_p': n_in, 'cin_n': n_in, 'cf_p': n_f, 'cf_n': n_f, 'spare': array.counts['spare']}:
        raise RuntimeError('capacitor array holds %s, design asks n_in %d and n_f %d' % (array.counts, n_in, n_f))
    array_y = rows_top + 1.0 - array.bottom

    # rows centred under the array, the vss link of the ring kept clear on the left
    array_x = 0.0
    centre = array_x + array.width / 2
    centre += max(0.0, array_x + array.vss_x + 3.0 - (centre + rows_left))
    p_pins, p_span, n_pins, n_span, avoid = place_rows(canvas, centre)

    # substrate strip under the NMOS row, tied up to the channel on the left
    strip_x1 = min(n_span[0], p_span[0]) - 2.0
    strip_x2 = max(n_span[1], p_span[1])
    strip = substrate_strip(layout, 'substrate_strip', strip_x2 - strip_x1)
    canvas.place(strip, strip_x1, strip_y)
    tie_x = n_span[0] - 1.2
    while conflicts([('vss', tie_x)], avoid):
        tie_x -= 0.1
    canvas.via('m1', 'm2', tie_x, strip_y + 0.3)
    lines = [(net, x, p_pins_y, layer) for net, x, layer in p_pins]
    lines += [(net, x, n_pins_y, layer) for net, x, layer in n_pins]
    lines.append(('vss', tie_x, strip_y + 0.3, 'm2'))

    # capacitor array, and links from its buses that continue an array line of their own net
    # down to the channel, one each side of the pair's middle
    canvas.place(array.cell, array_x, array_y)
    middle = pair.placed[0] + (pair.span[0] + pair.span[1]) / 2
    links = []
    for net in ('gp', 'gn', 'fbn', 'fbp'):
        candidates = [array_x + (x1 + x2) / 2 for x1, x2, line_net in array.lines if line_net == net]
        chosen = [max([c for c in candidates if c < middle], default=None),
                  min([c for c in candidates if c >= middle], default=None)]
        for x in chosen:
            if x is None:
                continue
            links.append((net, x))
            lines.append((net, x, array_y + array.buses[net], 'm4'))
            if net in pair.tracks and pair.placed[0] + pair.span[0] < x < pair.placed[0] + pair.span[1]:
                y = p_pins_y - pair.y1 + pair.tracks[net]
                canvas.cuts('v3', x - LINE / 2 + 0.05, y - 0.16, x + LINE / 2 - 0.05, y + 0.16)
                canvas.box('m3', x - LINE / 2, y - WIRE / 2, x + LINE / 2, y + WIRE / 2)

    # links cross the row of the elements, whose Metal4 lines they must clear
    for net, x, layer in p_pins:
        for link_net, link_x in links:
            if layer == 'm4' and link_net != net and abs(x - link_x) < ESCAPE_PITCH:
                raise RuntimeError('the %s link of the capacitor array meets the %s line of a pseudo-resistor '
                                   'element at x = %.2f um' % (link_net, net, x))

    exports = pair_exports(pair, links)
    for net, x in exports.items():
        y = p_pins_y - pair.y1 + pair.tracks[net]
        canvas.box('m4', x - LINE / 2, p_pins_y, x + LINE / 2, y + 0.2)
        canvas.cuts('v3', x - LINE / 2 + 0.05, y - 0.16, x + LINE / 2 - 0.05, y + 0.16)
        canvas.box('m3', x - LINE / 2, y - WIRE / 2, x + LINE / 2, y + WIRE / 2)
        lines.append((net, x, p_pins_y, 'm4'))
    vss_x = array_x + array.vss_x
    lines.append(('vss', vss_x, array_y + array.vss_top, 'm4'))

    # ports at the left edge, the input buses brought out from under the dummies
    left = array_x - 2.0
    channel_ports = [net for net in PORTS if net not in ('inp', 'inn')]
    channel.draw(canvas, channel_top, lines, extend={net: [left] for net in channel_ports})
    for net in channel_ports:
        canvas.label('m3', net, left + 0.2, channel.track_y(channel_top, net))
    for net in ('inp', 'inn'):
        canvas.hline('m3', left, array_x, array_y + array.buses[net], width=BUS_WIDTH)
        canvas.label('m3', net, left + 0.2, array_y + array.buses[net])

    folder = os.path.dirname(out_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(out_path)
    box = top.dbbox()
    return layout, box, array


def main():
    design_path = globals().get('design')
    out_path = globals().get('out')
    if not design_path or not out_path:
        raise RuntimeError('usage: klayout -zz -r layout/stage.py -rd design=FILE -rd out=GDS')
    layout, box, array = build(design_path, out_path)
    print('stage1: %.2f x %.2f um, %.0f um2, caps %d columns x %d rows, units %s'
          % (box.width(), box.height(), box.width() * box.height(), array.columns, array.rows, array.counts))


main()
