# Bias block of the recording channel, drawn from a design file with the kit's SG13_dev PCells
# (klayout -zz -r layout/bias.py -rd design=FILE -rd out=GDS, KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__ if '__file__' in globals() else 'layout/bias.py')))

from caps import mim  # noqa: E402
from devices import mos, resistor, ring, tap  # noqa: E402
from floorplan import ESCAPE_PITCH, Channel, Design, new_top, place_row, well_block  # noqa: E402

PORTS = ['vbp', 'vbn', 'vcm', 'vpr', 'vprfb', 'vdd', 'vss']
# ports on the channel of the loop, the rest on the first channel
LOOP_PORTS = ['vpr', 'vprfb']


# blocks

def centroid_order(counts):
    """Units of several devices in a row, mirror-symmetric about the middle.

    counts: [(device, units)] from the outside in. An odd unit goes to the middle."""
    half = []
    middle = []
    for device, units in counts:
        half += [device] * (units // 2)
        if units % 2:
            middle.append(device)
    return half + middle + half[::-1]


def mirror_block(layout, design):
    """PMOS mirror in one n-well on vdd, finger by finger in common centroid, a dummy at each end."""
    devices = [('xmpc', 'pmirror', 'vcm'), ('xmpr', 'pmirror', 'ngc'), ('xmpd', 'pmirror', 'vbp'),
               ('xmpn', 'vbn_source', 'vbn')]
    units = {}
    counts = []
    for name, key, drain in devices:
        w, l, ng = design.device(key)
        units[name] = mos(layout, name + '_unit', 'pmos', w / ng, l, 1, (drain, 'vbp', 'vdd'))
        counts.append((name, ng))
    w, l, ng = design.device('pmirror')
    dummy = mos(layout, 'xmp_dummy', 'pmos', w / ng, l, 1, ('vdd', 'vdd', 'vdd'))
    order = [dummy] + [units[name] for name in centroid_order(counts)] + [dummy]
    return well_block(layout, 'mirror_well', order, 'vdd')


def pair_parts(layout, design):
    """K = 8 pair: the wide device in two halves either side of the diode, a dummy at each end."""
    w, l, ng = design.device('ref_diode')
    diode = mos(layout, 'xmn1', 'nmos', w, l, ng, ('ng', 'ng', 'vss'))
    w2, l2, ng2 = design.device('ref_wide')
    if ng2 % 2:
        raise RuntimeError('%s: bias.ref_wide.ng (%d) must be even to split about the diode' % (design.path, ng2))
    if abs(w2 / ng2 - w / ng) > 1e-6 or l2 != l:
        raise RuntimeError('%s: bias.ref_wide and bias.ref_diode fingers differ' % design.path)
    half = mos(layout, 'xmn2_half', 'nmos', w2 / 2, l2, ng2 // 2, ('d2', 'ng', 's2'))
    dummy = mos(layout, 'xmn_dummy', 'nmos', w / ng, l, 1, ('vss', 'vss', 'vss'))
    return [dummy, half, diode, half, dummy]


def resistor_array(layout, design, canvas, x0, y0):
    """Reference and common-mode strings interleaved in one row of rppd units, two dummies at each end.

    Unit origins sit at y0 and every unit has the same orientation. Links between units of a string
    run on Metal2 tracks above and below the row. Returns the Metal4 exits (net, x, y) of the
    string ends other than vss, the y of the bottom and top ties, and the row's x extent."""
    w, l = design.number('res.w_um'), design.number('res.l_um')
    bends = design.count('res.bends')
    n_ref, n_vcm = design.count('res.n_ref'), design.count('res.n_vcm')
    unit, (bottom_head, top_head) = resistor(layout, 'rppd', w, l, bends)
    if bends % 2:
        raise RuntimeError('%s: bias.res.bends must be even, so every unit has a head at each end' % design.path)

    # reference units spread evenly, symmetric about the middle
    strung = n_ref + n_vcm
    ref_slots = {int(round((k + 0.5) * strung / n_ref - 0.5)) for k in range(n_ref)}
    if len(ref_slots) != n_ref:
        raise RuntimeError('reference units collide in the resistor row')
    roles = ['ref' if k in ref_slots else 'vcm' for k in range(strung)]

    # Each end holds two dummy units in series from vss to vss. Magic extracts a lone unit with
    # both heads on vss at twice its length and a width that changes from run to run.
    roles = ['dummy_left'] * 2 + roles + ['dummy_right'] * 2
    total = len(roles)

    body = unit.dbbox()
    stripes = top_head[2] - bottom_head[0]
    pitch = round((stripes + 0.18) / 0.005) * 0.005
    heads = {'bottom': ((bottom_head[0] + bottom_head[2]) / 2, y0 + (bottom_head[1] + bottom_head[3]) / 2),
             'top': ((top_head[0] + top_head[2]) / 2, y0 + (top_head[1] + top_head[3]) / 2)}
    xs = []
    for slot in range(total):
        x = x0 + slot * pitch
        canvas.place(unit, x, y0)
        xs.append(x)

    # link tracks: near track for the common-mode string, far track for the reference
    low_head = y0 + bottom_head[1]
    high_head = y0 + top_head[3]
    tracks = {('bottom', 'vcm'): low_head - 0.9, ('bottom', 'ref'): low_head - 1.7,
              ('top', 'vcm'): high_head + 0.9, ('top', 'ref'): high_head + 1.7}
    for side in ('bottom', 'top'):
        for role in ('dummy_left', 'dummy_right'):
            tracks[(side, role)] = tracks[(side, 'vcm')]
    exit_y = high_head + 2.5
    tie_bottom = low_head - 2.5
    tie_top = high_head + 3.4

    def head(slot, side):
        return xs[slot] + heads[side][0], heads[side][1]

    def stub(x, y, y_end):
        canvas.box('m1', x - 0.15, min(y, y_end), x + 0.15, max(y, y_end))

    # strings: the first unit enters at the top, links alternate bottom and top
    ends = {}
    strings = {'ref': ('s2', 'vss'), 'vcm': ('vcm', 'vss'), 'dummy_left': ('vss', 'vss'),
               'dummy_right': ('vss', 'vss')}
    for role, (start, finish) in strings.items():
        slots = [s for s, r in enumerate(roles) if r == role]
        side = 'top'
        x, y = head(slots[0], side)
        ends.setdefault(start, []).append((x, y))
        for a, b in zip(slots, slots[1:]):
            side = 'bottom' if side == 'top' else 'top'
            track = tracks[(side, role)]
            (xa, ya), (xb, yb) = head(a, side), head(b, side)
            for hx, hy in ((xa, ya), (xb, yb)):
                stub(hx, hy, track)
                canvas.via('m1', 'm2', hx, track)
            canvas.hline('m2', xa, xb, track)
        side = 'bottom' if side == 'top' else 'top'
        ends.setdefault(finish, []).append(head(slots[-1], side))

    # ends: vss straight to the ties, the rest up to a via stack for the Metal4 exits
    exits = []
    for net, points in ends.items():
        for x, y in points:
            if net == 'vss':
                stub(x, y, tie_top + 0.3 if y > y0 else tie_bottom - 0.3)
            else:
                stub(x, y, exit_y)
                canvas.via('m1', 'm4', x, exit_y)
                exits.append((net, x, exit_y))
    return exits, tie_bottom, tie_top, (x0 + body.left, xs[-1] + body.right)


def loop_rows(layout, design):
    """Devices of the pseudo-resistor bias loop in two rows: NMOS facing up, PMOS wells facing down.

    The thick-oxide mirror is finger by finger in common centroid, and each replica copy keeps
    its follower stack beside its sink."""
    loop = design.scoped('pr')
    lower = []
    mirror_stack = loop.count('mirror.stack')
    w, l, ng = loop.device('mirror')
    ratio = loop.count('mirror.ratio')
    if mirror_stack > 1:
        raise RuntimeError('%s: pr.mirror.stack %d, a stacked mirror diode of %d fingers cannot be drawn'
                           % (design.path, mirror_stack, ratio))
    diode = mos(layout, 'xmqd_unit', 'nmosHV', w, l, 1, ('iq', 'iq', 'vss'))
    output = mos(layout, 'xmqo', 'nmosHV', w, l, ng, ('dr', 'iq', 'vss'))
    units = {'xmqd': diode, 'xmqo': output}
    lower += [units[name] for name in centroid_order([('xmqd', ratio), ('xmqo', 1)])]

    w, l, ng = loop.device('amp')
    lower.append(mos(layout, 'xma', 'nmos', w, l, ng, ('vpr', 'dr', 'vss'), series=loop.count('amp.stack')))
    follower, sink = loop.device('follower'), loop.device('sink')
    for copy in range(1, loop.count('replica.copies') + 1):
        lower.append(mos(layout, 'xrf%d' % copy, 'nmos', *follower, ('vdd', 'vcm', 'gr'),
                         series=loop.count('follower.stack')))
        lower.append(mos(layout, 'xrs%d' % copy, 'nmosHV', *sink, ('gr', 'vprfb', 'vss'),
                         series=loop.count('sink.stack')))

    w, l, ng = loop.device('replica')
    replica = well_block(layout, 'replica_well', [mos(layout, 'xrep', 'pmos', w, l, ng, ('dr', 'gr', 'vcm'))], 'vcm')
    w, l, ng = loop.device('mirror_source')
    source = mos(layout, 'xmq', 'pmos', w, l, ng, ('iq', 'vbp', 'vdd'), series=loop.count('mirror_source.stack'))
    w, l, ng = loop.device('amp_load')
    load = mos(layout, 'xmal', 'pmos', w, l, ng, ('vpr', 'vbp', 'vdd'))
    upper = [replica, well_block(layout, 'loop_well', [source, load], 'vdd')]
    return lower, upper


# bias block

def build(design_path, out_path, block='bias'):
    design = Design(design_path, block)
    layout, top, canvas = new_top(block)

    # devices
    mirror = mirror_block(layout, design)
    pair = pair_parts(layout, design)
    misc = []
    for name, key, nets in (('xmc1', 'ref_stack', ('ngc', 'ngc', 'ng')),
                            ('xmc2', 'ref_cascode', ('vbp', 'ngc', 'd2')),
                            ('xms', 'start_inject', ('vbp', 'st', 'ngc')),
                            ('xmt', 'ncasc', ('vbn', 'vbn', 'xr')),
                            ('xmb', 'vbn_bottom', ('xr', 'vbn', 'vss')),
                            ('xmd', 'start_sense', ('st', 'vcm', 'vss'))):
        w, l, ng = design.device(key)
        misc.append(mos(layout, name, 'nmos', w, l, ng, nets))
    pulls = design.count('start_pull.count')
    w, l, ng = design.device('start_pull')
    chain = ['vbp'] + ['su%d' % k for k in range(1, pulls)] + ['st']
    start = well_block(layout, 'start_well',
                       [mos(layout, 'xmu%d' % k, 'pmos', w, l, ng, (chain[k], 'ngc', chain[k - 1]))
                        for k in range(1, pulls + 1)], 'vdd')

    # nets of the upper row only at the top, of the lower row only at the bottom
    nets = ['vcm', 'vbn', 'xr', 'vdd', 'vbp', 'ngc', 'st', 'ng', 'd2', 'vss'] + chain[1:-1] + ['s2']
    channel = Channel(nets)

    # vertical plan, from the bottom tie of the ring up
    margin = 1.5
    ring_width = 0.5
    array_y = 4.0
    x_in = ring_width + margin
    exits, tie_bottom, tie_top, (array_x1, array_x2) = resistor_array(layout, design, canvas, x_in + 0.2, array_y)
    strip_y = tie_top
    row_n_height = max(p.height for p in pair + [start])
    row_p_height = max(p.height for p in [mirror] + misc)
    n_pins_y = strip_y + 0.6 + 1.0 + row_n_height
    channel_top = n_pins_y + channel.height
    p_pins_y = channel_top
    rows_top = p_pins_y + row_p_height

    # rows: the pair and start-up well face up, the mirror well and the other NMOS face down
    def reach_up(net):
        return n_pins_y, channel.track_y(channel_top, net) + 0.45

    def reach_down(net):
        return channel.track_y(channel_top, net) - 0.45, p_pins_y

    n_pins, n_lines, n_span = place_row(canvas, pair, n_pins_y, x_in + 0.5, 0.8, mirror=True, reach=reach_up)
    more, more_lines, start_span = place_row(canvas, [start], n_pins_y, n_span[1] + 2.5, 0.8, mirror=True,
                                             avoid=n_lines, reach=reach_up)
    n_pins += more
    p_pins, p_lines, p_span = place_row(canvas, [mirror] + misc, p_pins_y, x_in + 0.5, 2.5,
                                        avoid=n_lines + more_lines, reach=reach_down)

    # loop story above the first: tie strip, NMOS row facing up, channel, PMOS wells facing down
    lower, upper = loop_rows(layout, design)
    loop_nets = ['vdd', 'vbp', 'vcm', 'iq', 'gr', 'dr', 'vpr', 'vprfb', 'vss']
    loop_channel = Channel(loop_nets)
    strip2_y = rows_top + 1.0
    u1_pins_y = strip2_y + 0.6 + 1.0 + max(p.height for p in lower)
    loop_top = u1_pins_y + loop_channel.height
    loop_rows_top = loop_top + max(p.height for p in upper)

    def reach_loop_up(net):
        return u1_pins_y, loop_channel.track_y(loop_top, net) + 0.45

    def reach_loop_down(net):
        return loop_channel.track_y(loop_top, net) - 0.45, loop_top

    u1_pins, u1_lines, u1_span = place_row(canvas, lower, u1_pins_y, x_in + 0.5, 0.8, mirror=True,
                                           reach=reach_loop_up)
    u2_pins, _, u2_span = place_row(canvas, upper, loop_top, x_in + 0.5, 2.5, avoid=u1_lines,
                                    reach=reach_loop_down)

    # links of the nets on both channels and the compensation MIM, right of the first story
    first_right = max(array_x2, start_span[1], p_span[1])
    shared = [net for net in loop_nets if net in nets and net != 'vss']
    links = [(net, first_right + 1.5 + k * ESCAPE_PITCH) for k, net in enumerate(shared)]
    loop = design.scoped('pr')
    cap_w, cap_l = loop.number('cc.w_um'), loop.number('cc.l_um')
    cap, landings = mim(layout, 'xcc', cap_w, cap_l)
    cap_x = links[-1][1] + 2.5
    cap_y = tie_bottom + 0.3
    canvas.place(cap, cap_x, cap_y)
    right = max(cap_x + cap_w + 0.6, u1_span[1], u2_span[1]) + margin + ring_width

    # ring on vss around the block, with tie strips under both NMOS rows
    ring(canvas, 'p', 0.0, tie_bottom - 0.3 - 0.25, right, loop_rows_top + margin + ring_width)
    for y in (strip_y, strip2_y):
        tap(canvas, 'p', ring_width, y, right - ring_width, y + 0.6)
        canvas.box('m1', 0.02, y + 0.02, right - 0.02, y + 0.58)
    ring_x = ring_width / 2

    # first channel, with the resistor strings brought up on Metal4
    lines = [(net, x, p_pins_y, layer) for net, x, layer in p_pins]
    lines += [(net, x, n_pins_y, layer) for net, x, layer in n_pins]
    lines += [(net, x, y, 'm4') for net, x, y in exits]
    lines += [(net, x, loop_channel.track_y(loop_top, net), 'm4') for net, x in links]
    canvas.via('m1', 'm3', ring_x, channel.track_y(channel_top, 'vss'))
    first_ports = [net for net in PORTS if net not in LOOP_PORTS]
    channel.draw(canvas, channel_top, lines, extend={net: [0.0] for net in first_ports})

    # loop channel
    lines = [(net, x, loop_top, layer) for net, x, layer in u2_pins]
    lines += [(net, x, u1_pins_y, layer) for net, x, layer in u1_pins]
    lines += [(net, x, channel.track_y(channel_top, net), 'm4') for net, x in links]
    for plate, net in (('top', 'dr'), ('bottom', 'vpr')):
        x, y = landings[plate]
        lines.append((net, cap_x + x, cap_y + y, 'm4'))
    canvas.via('m1', 'm3', ring_x, loop_channel.track_y(loop_top, 'vss'))
    loop_channel.draw(canvas, loop_top, lines, extend={net: [0.0] for net in LOOP_PORTS + ['vss']})

    for net in first_ports:
        canvas.label('m3', net, 0.2, channel.track_y(channel_top, net))
    for net in LOOP_PORTS:
        canvas.label('m3', net, 0.2, loop_channel.track_y(loop_top, net))

    folder = os.path.dirname(out_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(out_path)
    return layout, top.dbbox()


def main():
    design_path = globals().get('design')
    out_path = globals().get('out')
    if not design_path or not out_path:
        raise RuntimeError('usage: klayout -zz -r layout/bias.py -rd design=FILE -rd out=GDS')
    layout, box = build(design_path, out_path)
    print('bias: %.2f x %.2f um, %.0f um2' % (box.width(), box.height(), box.width() * box.height()))


main()
