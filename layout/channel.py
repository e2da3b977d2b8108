"""The channel assembled from its drawn blocks. The CTIA core stands in the middle, its
bias cell, standby cell and driver rail in a row below it, their pins facing up into a
channel of Metal2 tracks with Metal3 drops; the level shifters of the core's gates in a
row at its upper left, the buffer at its right with the sample and hold under it and the
S/H's shifter under that. VSS and VDD are two rings round the whole (Metal4 sides,
Metal5 top and bottom); VDRV and VDDD are straps. The pins stand on the left edge, from
the bottom in the order of the ports; IN runs straight to SUM on Metal2 between VSS lines,
over a Metal1 and under a Metal3 VSS plane, so the lines that cross it on Metal4 see only
VSS. Writes build/gds/channel.gds; with --png also doc/channel_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import db, rect  # noqa: E402
from ota import stack  # noqa: E402
import bias  # noqa: E402
import buffer  # noqa: E402
import ctia  # noqa: E402
import lvinv  # noqa: E402
import lvlshift  # noqa: E402
import sh  # noqa: E402
import standby  # noqa: E402
import vdrv  # noqa: E402

WIRE = 0.4                  # signal wires
STRAP = 1.0                 # supply spokes

# outline and rings: VSS outside, VDD inside, each RING wide
WIDTH, HEIGHT = 466.0, 388.0
RING, RING_GAP = 3.0, 2.0
VSS_RING = RING / 2
VDD_RING = RING + RING_GAP + RING / 2

# placements: origin (x, y), rotation in degrees, mirror at the x axis before rotating
CORE = (120.0, 160.0)
BIAS = (45.0, 82.6)
STANDBY = (215.0, 131.0)            # turned 180, pins up
RAIL = (448.0, 113.0)               # vdrv turned 180, pins up
BUFFER = (362.7, 235.5)
SH = (387.7, 195.8)                 # transposed, HOLD out at the top
SHIFT_Y = 265.0
SHIFTERS = {'XLR': (40.0, 180), 'XL1': (74.0, 0), 'XL10': (100.0, 0)}   # x, rotation
XLS = (395.65, 178.4)               # mirrored, outputs up
XIR = (30.0, 252.0)
XIS = (409.0, 184.7)                # turned about the y axis, Y on the left

# left-edge pins, from the bottom (y)
PINS = [('VDD', 206.0), ('VSS', 212.0), ('VDDD', 218.0), ('IN', 225.5), ('VREF', 232.0),
        ('IBIAS', 236.0), ('OUT', 240.0), ('RST', 290.0), ('SH', 293.0), ('SEL1', 296.0),
        ('SEL10', 299.0)]
PIN_Y = dict(PINS)

# left bus (Metal4 verticals across IN's shield) and the channel's tracks (Metal2)
BUS = {'VDDD': 11.0, 'VREF': 12.5, 'IBIAS': 14.0, 'OUT': 15.5, 'VDRV': 17.0}
TRACK = {'VBN': 135.0, 'VBNC': 136.5, 'VBPC': 138.0, 'VBP': 139.5, 'IBIAS': 141.0,
         'VREF': 142.5, 'OUT': 144.0, 'CTIA_OUT': 145.5, 'VDRV': 147.0, 'VDDD': 148.5}
BIAS_DROP = {'VBN': 41.0, 'VBNC': 40.0, 'IBIAS': 39.0, 'VBP': 38.0, 'VBPC': 37.0}
GAP_X = 284.0               # CTIA_OUT down the gap right of the core
VBP_X = 288.0               # VBP up the same gap to the buffer's top
CORE_VDD_X = 291.0          # the core's VDD up to the top ring
SH_X = 20.0                 # SH up the left side to the top channel
RST_X, SEL1_X, SEL10_X = 26.0, 83.0, 112.0
TOP_SH, TOP_VBP = 375.0, 377.0
SHIFTER_IN_Y = 256.0        # shifter inputs arrive under the row
SH_RIGHT_X = 452.0          # SH down the right side to its shifter
GATE_SHIELD_X = 100.0       # the VSS line under rst down to IN's shield
# the S/H's shifter and inverter: VDRV and VSS left of the shifter, VDDD right of it
XLS_VDRV_X, XLS_VSS_X = 379.0, 379.5
XIS_VDDD_X, XIS_VDDD_Y = 405.0, 189.0


# DRAWING

def hline(cell, metal, x1, x2, y, width=WIRE):
    rect(cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=WIRE):
    rect(cell, metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def from_edge(cell, metal, x, y, width=WIRE):
    """A horizontal wire from the channel's left edge to x."""
    rect(cell, metal, 0, y - width / 2, x + width / 2, y + width / 2)


def path(cell, metal, points, width=WIRE):
    """Straight segments through the points, each horizontal or vertical."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 == y2:
            hline(cell, metal, x1, x2, y1, width)
        elif x1 == x2:
            vline(cell, metal, x1, y1, y2, width)
        else:
            raise ValueError(f'slanted segment {(x1, y1)} to {(x2, y2)}')


def via(cell, bottom, top, x, y, columns=1, rows=1):
    if bottom != top:
        stack(cell, bottom, top, x, y, columns, rows)


class Leaf:
    """A drawn block placed in the channel, with its pins in the channel's coordinates."""

    def __init__(self, top, leaf, pins, x, y, rotation=0, mirror=False):
        self.trans = db.DTrans(rotation // 90, mirror, x, y)
        kit.place(top, leaf, x, y, rotation, mirror)
        self.pins = {}
        for name, (metal, box) in pins.items():
            moved = self.trans * db.DBox(*box)
            self.pins[name] = (metal, (moved.left, moved.bottom, moved.right, moved.top))

    def box(self, name):
        return self.pins[name][1]

    def x(self, name):
        box = self.box(name)
        return round((box[0] + box[2]) / 2, 3)

    def y(self, name):
        box = self.box(name)
        return round((box[1] + box[3]) / 2, 3)

    def point(self, name):
        return self.x(name), self.y(name)

    def metal(self, name):
        return self.pins[name][0]


def draw(layout):
    top = layout.create_cell('channel')
    ports = {}

    # BLOCKS
    core = Leaf(top, *ctia.draw(layout), *CORE)
    bias_cell = Leaf(top, *bias.draw(layout), *BIAS)
    stby = Leaf(top, *standby.draw(layout), *STANDBY, rotation=180)
    rail = Leaf(top, *vdrv.draw(layout), *RAIL, rotation=180)
    buf = Leaf(top, *buffer.draw(layout), *BUFFER)
    hold = Leaf(top, *sh.draw(layout), *SH, rotation=90, mirror=True)
    shifter_cell, shifter_pins = lvlshift.draw(layout)
    inverter_cell, inverter_pins = lvinv.draw(layout)
    shifters = {}
    for name, (x, rotation) in SHIFTERS.items():
        # XLR turned about the y axis, so that its true and complement meet rst and rst_b
        # without crossing; XL1 and XL10 as drawn
        shifters[name] = Leaf(top, shifter_cell, shifter_pins, x, SHIFT_Y, rotation, rotation == 180)
    xls = Leaf(top, shifter_cell, shifter_pins, *XLS, mirror=True)
    xir = Leaf(top, inverter_cell, inverter_pins, *XIR)
    xis = Leaf(top, inverter_cell, inverter_pins, *XIS, rotation=180, mirror=True)

    # RINGS
    # VSS outside, VDD inside; Metal4 sides, Metal5 top and bottom, a via array at each corner
    for inset in (0.0, RING + RING_GAP):
        x1, y1, x2, y2 = inset, inset, WIDTH - inset, HEIGHT - inset
        rect(top, 'Metal4', x1, y1, x1 + RING, y2)
        rect(top, 'Metal4', x2 - RING, y1, x2, y2)
        rect(top, 'Metal5', x1, y1, x2, y1 + RING)
        rect(top, 'Metal5', x1, y2 - RING, x2, y2)
        for cx in (x1 + RING / 2, x2 - RING / 2):
            for cy in (y1 + RING / 2, y2 - RING / 2):
                via(top, 'Metal4', 'Metal5', cx, cy, 4, 4)
    vss_right = WIDTH - VSS_RING
    vdd_right = WIDTH - VDD_RING
    vdd_top = HEIGHT - VDD_RING

    def to_ring(net, x, y, metal, horizontal=True):
        """A spoke from (x, y) on metal out to its ring: right on Metal5, or down on Metal4."""
        if horizontal:
            via(top, metal, 'Metal5', x, y)
            ring_x = vss_right if net == 'VSS' else vdd_right
            hline(top, 'Metal5', x, ring_x, y, STRAP)
            via(top, 'Metal4', 'Metal5', ring_x, y, 2, 1)
        else:
            via(top, metal, 'Metal4', x, y)
            ring_y = VSS_RING if net == 'VSS' else VDD_RING
            vline(top, 'Metal4', x, y, ring_y, STRAP)
            via(top, 'Metal4', 'Metal5', x, ring_y, 1, 2)

    # PINS
    # on the left edge; VDD on Metal5 over the VSS ring to the VDD ring, VSS on its ring
    for name, y in PINS:
        if name == 'VDD':
            from_edge(top, 'Metal5', VDD_RING, y, 1.0)
            via(top, 'Metal4', 'Metal5', VDD_RING, y, 2, 1)
            ports[name] = ('Metal5', (0, y - 0.5, 2.0, y + 0.5))
        elif name == 'VSS':
            ports[name] = ('Metal4', (0, y - 0.5, 2.0, y + 0.5))
        else:
            width = 0.5 if name == 'IN' else WIRE
            ports[name] = ('Metal2', (0, y - width / 2, 2.0, y + width / 2))

    # IN
    # Metal2 straight to SUM between VSS lines, over a Metal1 plane and under a Metal3 one,
    # which meets the VSS ring; it takes VSS to the core
    in_y = PIN_Y['IN']
    sum_x = core.box('SUM')[2]
    from_edge(top, 'Metal2', sum_x, in_y, 0.5)
    rect(top, 'Metal1', 2.0, in_y - 1.5, sum_x, in_y + 1.5)
    for dy in (-1.0, 1.0):
        rect(top, 'Metal2', 0, in_y + dy - 0.25, sum_x, in_y + dy + 0.25)
        x = 4.0
        while x < sum_x - 2.0:
            via(top, 'Metal1', 'Metal2', x, in_y + dy, 2, 1)
            via(top, 'Metal2', 'Metal3', x + 2.0, in_y + dy, 2, 1)
            x += 10.0
    rect(top, 'Metal3', 0, in_y - 1.6, sum_x - 3.0, in_y + 1.6)
    via(top, 'Metal3', 'Metal4', VSS_RING, in_y, 2, 4)

    # LEFT BUS
    # VREF, IBIAS and OUT down from their pins, VDDD from its pin both ways, VDRV up from
    # the channel, all on Metal4 across IN's shield
    bus_top = {'VDDD': SHIFT_Y - 6.3, 'VDRV': SHIFT_Y + 10.7}
    for net, x in BUS.items():
        y_top = bus_top.get(net, PIN_Y.get(net))
        vline(top, 'Metal4', x, TRACK[net], y_top, 0.6)
        via(top, 'Metal2', 'Metal4', x, TRACK[net])
        if net in PIN_Y:
            from_edge(top, 'Metal2', x, PIN_Y[net])
            via(top, 'Metal2', 'Metal4', x, PIN_Y[net])

    # CHANNEL TRACKS
    taps = {
        'VBN': [BIAS_DROP['VBN'], core.x('VBN'), stby.x('VBN'), buf.x('VBN'), rail.x('VBN')],
        'VBNC': [BIAS_DROP['VBNC'], core.x('VBNC')],
        'VBPC': [BIAS_DROP['VBPC'], core.x('VBPC')],
        'VBP': [BIAS_DROP['VBP'], core.x('VBP'), VBP_X],
        'IBIAS': [BUS['IBIAS'], BIAS_DROP['IBIAS'], stby.x('IBIAS')],
        'VREF': [BUS['VREF'], core.x('VREF'), stby.x('VREF'), rail.x('VREF')],
        'OUT': [BUS['OUT'], buf.x('OUT')],
        'CTIA_OUT': [stby.x('CTIA_OUT'), GAP_X],
        'VDRV': [BUS['VDRV'], XLS_VDRV_X, rail.x('SENSE'), rail.x('VDRV')],
        'VDDD': [BUS['VDDD'], XIS_VDDD_X],
    }
    for net, xs in taps.items():
        hline(top, 'Metal2', min(xs), max(xs), TRACK[net])

    # the bias cell's pins left on Metal2, up on Metal3
    for net, x in BIAS_DROP.items():
        pin_x, pin_y = bias_cell.point(net)
        hline(top, 'Metal2', x, pin_x, pin_y, 0.3)
        via(top, 'Metal2', 'Metal3', x, pin_y)
        vline(top, 'Metal3', x, pin_y, TRACK[net])
        via(top, 'Metal2', 'Metal3', x, TRACK[net])

    # the core's pins down, the standby cell's and the driver rail's up
    for leaf, nets in ((core, ('VBN', 'VBNC', 'VBP', 'VBPC', 'VREF')),
                       (stby, ('VBN', 'IBIAS', 'CTIA_OUT', 'VREF')),
                       (rail, ('VBN', 'VREF', 'SENSE'))):
        for net in nets:
            x, y = leaf.point(net)
            track = TRACK['VDRV' if net == 'SENSE' else net]
            vline(top, 'Metal3', x, y, track)
            via(top, 'Metal2', 'Metal3', x, track)
    x, y = rail.point('VDRV')
    vline(top, 'Metal4', x, y, TRACK['VDRV'])
    via(top, 'Metal2', 'Metal4', x, TRACK['VDRV'])

    # CTIA_OUT
    # OTA_O and CTIA_OUT joined right of the core, down the gap to the track and across to
    # the S/H's input under it
    for name in ('OTA_O', 'CTIA_OUT'):
        x, y = core.point(name)
        hline(top, 'Metal2', x, GAP_X, y)
        via(top, 'Metal2', 'Metal3', GAP_X, y)
    vline(top, 'Metal3', GAP_X, TRACK['CTIA_OUT'], core.y('CTIA_OUT'))
    via(top, 'Metal2', 'Metal3', GAP_X, TRACK['CTIA_OUT'])
    sh_in_x, sh_in_y = hold.x('IN'), hold.box('IN')[1]
    feed_y = sh_in_y - 0.6
    hline(top, 'Metal2', GAP_X, sh_in_x, feed_y)
    via(top, 'Metal2', 'Metal3', GAP_X, feed_y)
    via(top, 'Metal2', 'Metal3', sh_in_x, feed_y)
    vline(top, 'Metal3', sh_in_x, feed_y, sh_in_y + 0.5, 0.3)

    # HOLD
    # from the S/H's pin on Metal3 past its capacitor's lower edge, straight up to INP
    hold_x, hold_y = hold.point('HOLD')
    inp_x, inp_y = buf.x('INP'), buf.box('INP')[1]
    via(top, 'Metal2', 'Metal3', inp_x, hold_y)
    vline(top, 'Metal3', inp_x, hold_y, inp_y + 0.5, 0.3)

    # the buffer's INN to OUT, and OUT and VBN down to the channel
    inn_x, inn_y = buf.x('INN'), buf.box('INN')[1]
    link_y = inn_y - 1.7
    vline(top, 'Metal3', inn_x, link_y, inn_y + 0.5, 0.3)
    via(top, 'Metal2', 'Metal3', inn_x, link_y)
    hline(top, 'Metal2', buf.x('OUT'), inn_x, link_y)
    for net in ('OUT', 'VBN'):
        x, y = buf.x(net), buf.box(net)[1]
        vline(top, 'Metal3', x, TRACK[net], y + 0.5)
        via(top, 'Metal2', 'Metal3', x, TRACK[net])
    via(top, 'Metal2', 'Metal3', buf.x('OUT'), link_y)

    # VBP up the gap and over the buffer to its top pin
    vbp_x, vbp_y = buf.x('VBP'), buf.box('VBP')[3]
    path(top, 'Metal3', [(VBP_X, TRACK['VBP']), (VBP_X, TOP_VBP)])
    via(top, 'Metal2', 'Metal3', VBP_X, TRACK['VBP'])
    via(top, 'Metal2', 'Metal3', VBP_X, TOP_VBP)
    hline(top, 'Metal2', VBP_X, vbp_x, TOP_VBP)
    via(top, 'Metal2', 'Metal3', vbp_x, TOP_VBP)
    vline(top, 'Metal3', vbp_x, vbp_y - 0.5, TOP_VBP)

    # GATE LINES
    # each shifter's pair down on Metal3 to Metal5 lines at the core's gate pins; the
    # pair further left takes the lower lines, so no line crosses another; VSS lines
    # between the pairs continue the core's
    outputs = {'XLR': ('g_rst_b', 'g_rst'), 'XL1': ('g_s1', 'g_s1_b'), 'XL10': ('g_s10', 'g_s10_b')}
    core_gate = {'g_rst': 'rst', 'g_rst_b': 'rst_b', 'g_s1': 's1', 'g_s1_b': 's1_b',
                 'g_s10': 's10', 'g_s10_b': 's10_b'}
    gate_left = core.box('rst')[0] + 0.5
    drops = {}
    for name, (out, out_b) in outputs.items():
        leaf = shifters[name]
        for pin, net in (('OUT', out), ('OUT_B', out_b)):
            x, y = leaf.x(pin), leaf.box(pin)[1]
            line_y = core.y(core_gate[net])
            vline(top, 'Metal3', x, line_y, y + 0.5, 0.3)
            via(top, 'Metal3', 'Metal5', x, line_y)
            hline(top, 'Metal5', x, gate_left, line_y, 0.5)
            drops[net] = x
    for lower, (below, above) in (('XLR', ('rst_b', 's1')), ('XL1', ('s1_b', 's10'))):
        y = (core.y(below) + core.y(above)) / 2
        hline(top, 'Metal5', max(drops[net] for net in outputs[lower]) + 1.0, gate_left, y, 0.5)
    # and one under rst and one over s10_b, so that each line has VSS on one side and its
    # partner on the other: the first down to IN's shield, the second across to the one
    # under s10
    pitch = core.y('s1') - core.y('rst_b')
    y = core.y('rst') - pitch / 2
    hline(top, 'Metal5', max(drops[net] for net in outputs['XLR']) + 1.0, gate_left - 1.0, y, 0.5)
    x = GATE_SHIELD_X
    vline(top, 'Metal4', x, in_y + 1.0, y, 0.6)
    via(top, 'Metal3', 'Metal4', x, in_y + 1.0)
    via(top, 'Metal4', 'Metal5', x, y)
    y = core.y('s10_b') + pitch / 2
    hline(top, 'Metal5', max(drops[net] for net in outputs['XL10']) + 1.0, gate_left - 1.0, y, 0.5)
    x = gate_left - 2.0
    under = (core.y('s1_b') + core.y('s10')) / 2
    vline(top, 'Metal4', x, under, y, 0.6)
    via(top, 'Metal4', 'Metal5', x, under)
    via(top, 'Metal4', 'Metal5', x, y)

    # S/H gates: the shifter's pair up to EN_B and EN, jogged alike toward each other
    jog_y, step_y = xls.box('OUT')[3] + 5.0, hold.box('EN')[1] - 1.3
    for pin, target in (('OUT', 'EN_B'), ('OUT_B', 'EN')):
        x, y = xls.x(pin), xls.box(pin)[3]
        tx = hold.x(target)
        path(top, 'Metal3', [(x, y - 0.5), (x, jog_y), (tx, jog_y), (tx, step_y)], 0.3)
        via(top, 'Metal2', 'Metal3', tx, step_y)
        vline(top, 'Metal2', tx, step_y, hold.box(target)[1] + 0.5, 0.3)

    # SHIFTER INPUTS
    # the phase pins right over the row and down the gaps; RST through its inverter
    for pin, x in (('RST', RST_X), ('SEL1', SEL1_X), ('SEL10', SEL10_X)):
        y = PIN_Y[pin]
        from_edge(top, 'Metal2', x, y)
        via(top, 'Metal2', 'Metal3', x, y)
        if pin == 'RST':
            ax, ay = xir.point('A')
            vline(top, 'Metal3', x, ay, y)
            via(top, 'Metal2', 'Metal3', x, ay)
            hline(top, 'Metal2', x, ax, ay, 0.3)
            yx, yy = xir.point('Y')
            target = shifters['XLR']
            path(top, 'Metal2', [(yx, yy), (target.x('IN'), yy), (target.x('IN'), target.box('IN')[1] + 0.5)], 0.3)
            continue
        target = shifters['XL1' if pin == 'SEL1' else 'XL10']
        tx = target.x('IN')
        path(top, 'Metal3', [(x, y), (x, SHIFTER_IN_Y), (tx, SHIFTER_IN_Y)])
        via(top, 'Metal2', 'Metal3', tx, SHIFTER_IN_Y)
        vline(top, 'Metal2', tx, SHIFTER_IN_Y, target.box('IN')[1] + 0.5, 0.3)

    # SH over the top and down the right side to its inverter; the inverter to the shifter
    y = PIN_Y['SH']
    from_edge(top, 'Metal2', SH_X, y)
    via(top, 'Metal2', 'Metal3', SH_X, y)
    vline(top, 'Metal3', SH_X, y, TOP_SH)
    via(top, 'Metal2', 'Metal3', SH_X, TOP_SH)
    hline(top, 'Metal2', SH_X, SH_RIGHT_X, TOP_SH)
    via(top, 'Metal2', 'Metal3', SH_RIGHT_X, TOP_SH)
    ax, ay = xis.point('A')
    vline(top, 'Metal3', SH_RIGHT_X, ay, TOP_SH)
    via(top, 'Metal2', 'Metal3', SH_RIGHT_X, ay)
    hline(top, 'Metal2', ax, SH_RIGHT_X, ay, 0.3)
    yx, yy = xis.point('Y')
    in_x, in_top = xls.x('IN'), xls.box('IN')[3]
    path(top, 'Metal2', [(yx, yy), (yx, in_top + 0.8), (in_x, in_top + 0.8), (in_x, in_top - 0.5)], 0.3)

    # SHIFTER SUPPLIES
    # VSS and VDRV rails joined across the row on Metal1 and fed from the left; VDDD on a
    # Metal1 strap under the row, from the bus and down to the RST inverter
    left_shifters = [shifters[name] for name in ('XLR', 'XL1', 'XL10')]
    # the rails' left end in XLR (turned), where the feeds come down onto them
    rail_end = SHIFTERS['XLR'][0] - lvlshift.RIGHT + 0.5
    for net in ('VSS', 'VDRV'):
        y = left_shifters[1].y(net)
        rails = [leaf.box(net) for leaf in left_shifters]
        rect(top, 'Metal1', min(b[0] for b in rails), y - 0.5, max(b[2] for b in rails), y + 0.5)
        start = VSS_RING if net == 'VSS' else BUS['VDRV']
        hline(top, 'Metal2', start, rail_end + 0.7, y, 0.6)
        via(top, 'Metal1', 'Metal2', rail_end + 0.7, y, 1, 2)
        via(top, 'Metal2', 'Metal4', start, y, 1, 2 if net == 'VSS' else 1)
    vddd_y = left_shifters[1].y('VDDD')
    rails = [leaf.box('VDDD') for leaf in left_shifters]
    feed_x = RST_X - 3.0
    rect(top, 'Metal1', feed_x - 0.5, vddd_y - 0.5, max(b[2] for b in rails), vddd_y + 0.5)
    hline(top, 'Metal2', BUS['VDDD'], feed_x, vddd_y, 0.6)
    via(top, 'Metal2', 'Metal4', BUS['VDDD'], vddd_y)
    via(top, 'Metal1', 'Metal2', feed_x, vddd_y, 1, 2)
    inverter_vddd = xir.box('VDDD')
    rect(top, 'Metal1', inverter_vddd[0], inverter_vddd[3] - 0.5, inverter_vddd[0] + 1.0, vddd_y)
    # the RST inverter's VSS from the ring on Metal2
    vss_x, vss_y = xir.box('VSS')[0] + 0.5, xir.y('VSS')
    hline(top, 'Metal2', VSS_RING, vss_x, vss_y, 0.6)
    via(top, 'Metal2', 'Metal4', VSS_RING, vss_y, 1, 2)
    via(top, 'Metal1', 'Metal2', vss_x, vss_y, 1, 2)

    # the S/H's shifter: VDRV up from the track to its rail, VSS from its rail and the S/H's
    # pin to a Metal5 spoke, VDDD up beside it to its rail and the inverter's
    x, y = XLS_VDRV_X, xls.y('VDRV')
    vline(top, 'Metal3', x, TRACK['VDRV'], y)
    via(top, 'Metal2', 'Metal3', x, TRACK['VDRV'])
    via(top, 'Metal1', 'Metal3', x, y)
    hline(top, 'Metal1', x, xls.x('VDRV'), y, 0.6)
    spoke_y = hold.box('VSS')[1] - 2.0
    rail_x = xls.x('VSS')
    sh_vss_x = hold.x('VSS')
    path(top, 'Metal1', [(rail_x, xls.y('VSS')), (rail_x, spoke_y)], 0.6)
    path(top, 'Metal1', [(sh_vss_x, hold.box('VSS')[1] + 0.5), (sh_vss_x, spoke_y), (XLS_VSS_X, spoke_y)], 0.3)
    hline(top, 'Metal1', XLS_VSS_X, rail_x, spoke_y, 0.6)
    to_ring('VSS', XLS_VSS_X, spoke_y, 'Metal1')
    x = XIS_VDDD_X
    vline(top, 'Metal3', x, TRACK['VDDD'], XIS_VDDD_Y)
    via(top, 'Metal2', 'Metal3', x, TRACK['VDDD'])
    via(top, 'Metal2', 'Metal3', x, XIS_VDDD_Y)
    vddd_box = xls.box('VDDD')
    rail_x = (vddd_box[0] + vddd_box[2]) / 2
    inverter_x = xis.x('VDDD')
    hline(top, 'Metal2', rail_x, inverter_x, XIS_VDDD_Y)
    via(top, 'Metal1', 'Metal2', rail_x, XIS_VDDD_Y)
    vline(top, 'Metal1', rail_x, vddd_box[1] + 0.5, XIS_VDDD_Y, 0.4)
    via(top, 'Metal1', 'Metal2', inverter_x, XIS_VDDD_Y)
    inverter_vss = xis.box('VSS')
    to_ring('VSS', inverter_vss[2] + 1.5, xis.y('VSS'), 'Metal1')
    hline(top, 'Metal1', inverter_vss[2] - 0.5, inverter_vss[2] + 1.5, xis.y('VSS'), 0.6)

    # SUPPLY SPOKES
    # core: VDD right on Metal1 and up to the top ring
    x, y = core.point('VDD')
    hline(top, 'Metal1', x, CORE_VDD_X, y, 0.4)
    via(top, 'Metal1', 'Metal4', CORE_VDD_X, y)
    vline(top, 'Metal4', CORE_VDD_X, y, vdd_top, STRAP)
    via(top, 'Metal4', 'Metal5', CORE_VDD_X, vdd_top, 1, 2)
    # bias: VSS down to the bottom ring; VDD left along its top edge and down
    x, y = bias_cell.point('VSS')
    to_ring('VSS', x, y, 'Metal1', horizontal=False)
    x, y = bias_cell.point('VDD')
    left_x = BIAS_DROP['VBPC'] - 2.0
    hline(top, 'Metal1', left_x, x, y, 0.6)
    to_ring('VDD', left_x, y, 'Metal1', horizontal=False)
    # standby: both rails right and down to the bottom ring
    box = stby.box('VSS')
    hline(top, 'Metal1', box[0], STANDBY[0] + 2.0, stby.y('VSS'), 0.6)
    to_ring('VSS', STANDBY[0] + 2.0, stby.y('VSS'), 'Metal1', horizontal=False)
    box = stby.box('VDD')
    hline(top, 'Metal1', box[0], STANDBY[0] + 4.5, stby.y('VDD'), 0.6)
    to_ring('VDD', STANDBY[0] + 4.5, stby.y('VDD'), 'Metal1', horizontal=False)
    # driver rail: VSS and VDD up and right to the right rings on Metal5
    x, y = rail.x('VSS'), rail.box('VSS')[3]
    vline(top, 'Metal3', x, y - 0.5, y + 0.9)
    to_ring('VSS', x, y + 0.9, 'Metal3')
    x, y = rail.x('VDD'), rail.box('VDD')[3]
    path(top, 'Metal3', [(x, y - 0.5), (x, y + 2.6), (x - 1.4, y + 2.6)])
    to_ring('VDD', x - 1.4, y + 2.6, 'Metal3')
    # buffer: VSS down under it and right on Metal5; VDD up to the top ring
    x, y = buf.x('VSS'), buf.box('VSS')[1]
    vline(top, 'Metal3', x, y - 3.0, y + 0.5)
    to_ring('VSS', x, y - 3.0, 'Metal3')
    x, y = buf.x('VDD'), buf.box('VDD')[3]
    vline(top, 'Metal3', x, y - 0.5, vdd_top, 0.5)
    via(top, 'Metal3', 'Metal5', x, vdd_top, 1, 2)
    # S/H: VDD from its rail right under its capacitor on Metal1, then on Metal5
    rail_box = hold.box('VDD')
    rail_x = (rail_box[0] + rail_box[2]) / 2
    y = SH[1] + 15.0
    right = SH[0] + 44.1 + 1.6
    hline(top, 'Metal1', rail_x, right, y, 0.6)
    to_ring('VDD', right, y, 'Metal1')
    return top, ports


# LEF

def lef(layout, cell, ports, path_out):
    """The abstract: each pin's box on its metal, and every metal of the cell under OBS."""
    dbu = layout.dbu
    box = cell.bbox()
    width, height = box.width() * dbu, box.height() * dbu
    x0, y0 = box.left * dbu, box.bottom * dbu
    supplies = {'VDD': 'POWER', 'VDDD': 'POWER', 'VSS': 'GROUND'}
    directions = {'OUT': 'OUTPUT'}
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             'MACRO channel', '  CLASS BLOCK ;', '  ORIGIN 0 0 ;',
             f'  FOREIGN channel {0 - x0:.3f} {0 - y0:.3f} ;', f'  SIZE {width:.3f} BY {height:.3f} ;',
             '  SYMMETRY X Y ;']

    def shifted(b):
        return f'{b[0] - x0:.3f} {b[1] - y0:.3f} {b[2] - x0:.3f} {b[3] - y0:.3f}'

    for name, (metal, b) in ports.items():
        lines += [f'  PIN {name}', f'    DIRECTION {directions.get(name, "INOUT" if name in supplies else "INPUT")} ;',
                  f'    USE {"SIGNAL" if name not in supplies else supplies[name]} ;',
                  '    PORT', f'      LAYER {metal} ;', f'        RECT {shifted(b)} ;',
                  '    END', f'  END {name}']
    lines.append('  OBS')
    for metal, number in kit.METALS.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        for name, (pin_metal, b) in ports.items():
            if pin_metal == metal:
                region -= db.Region(db.DBox(*b).to_itype(dbu))
        if region.is_empty():
            continue
        lines.append(f'    LAYER {metal} ;')
        for part in region.merged().decompose_trapezoids_to_region(0).each():
            b = part.bbox()
            lines.append(f'      RECT {shifted((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))} ;')
    lines += ['  END', 'END channel', '', 'END LIBRARY', '']
    os.makedirs(os.path.dirname(path_out), exist_ok=True)
    with open(path_out, 'w') as out:
        out.write('\n'.join(lines))


def main():
    kit.main('channel', draw, lambda layout, cell, ports: lef(layout, cell, ports, 'build/lef/channel.lef'))


if __name__ == '__main__':
    main()
