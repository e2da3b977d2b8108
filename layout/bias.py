"""The bias cell in four rows, each with a dummy at both ends. From the bottom: the NMOS
units (XN3, XN1, XN0, XN1, XN4, then the narrow XN2), the NMOS cascodes (each source
strip straight above its unit's drain strip, the diode XN2C above XN0), the PMOS
cascodes, and the PMOS units (XP3, XP0, XP2, then the narrow XP4). Units and cascodes
are single fingers of the schematic's sizes, all turned alike but XN2C. Strips leave on
Metal3 stubs to Metal2 lines in the channels between rows; the nets that cross rows
climb on Metal4. XR1 stands at the left. Writes build/gds/bias.gds; with --png also
doc/bias_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import rect  # noqa: E402
from ota import Row, stack, tap, tie  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PITCH = 5.4             # unit slots
STUB = 0.3              # Metal3 and Metal4 wires
CLEAR = 0.7             # least distance between wires of two nets, centre to centre

# rows (lower edges) and channel lines, um
NU_Y, NC_Y, PC_Y, PU_Y = 0.0, 7.0, 19.6, 35.8
N1_Y, P0_Y, N2_Y = 3.8, 4.6, 5.4
IBIAS_Y, VBP_Y = 16.8, 17.6
P3_Y, P4_Y = 33.2, 34.0
EDGE = -2.0             # left edge, where the pins are
NBULAY = (32, 0)        # nBuLay, which kit.py does not name


class Wires:
    """Vertical Metal3 and Metal4 wires by net, checked for room between nets."""

    def __init__(self, cell):
        self.cell, self.drawn = cell, []

    def vertical(self, net, metal, x, y1, y2):
        y1, y2 = min(y1, y2), max(y1, y2)
        for other, layer, xo, low, high in self.drawn:
            if layer == metal and other != net and abs(x - xo) < CLEAR and low < y2 + 0.5 and y1 < high + 0.5:
                raise ValueError(f'{net} and {other} on {metal} at x = {x:g} and {xo:g} um')
        self.drawn.append((net, metal, x, y1, y2))
        rect(self.cell, metal, x - STUB / 2, y1, x + STUB / 2, y2)

    def stub(self, net, x, y_from, y_to, bottom='Metal1', top='Metal2'):
        """A Metal3 wire from a via stack on bottom at y_from to one on top at y_to."""
        self.vertical(net, 'Metal3', x, y_from, y_to)
        stack(self.cell, bottom, 'Metal3', x, y_from)
        stack(self.cell, top, 'Metal3', x, y_to)

    def riser(self, net, x, y_from, y_to, bottom='Metal1', top='Metal2'):
        """A Metal4 wire between via stacks, with its Metal3 pads checked too."""
        self.vertical(net, 'Metal4', x, y_from, y_to)
        for y, metal in ((y_from, bottom), (y_to, top)):
            self.vertical(net, 'Metal3', x, y - 0.3, y + 0.3)
            stack(self.cell, metal, 'Metal4', x, y)


def line(cell, metal, x1, x2, y, width=0.3):
    rect(cell, metal, min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)


def gate_bar(rows, side, reach=()):
    """Each row's gate contacted on one side, the contacts joined by a Metal1 bar; returns
    the bar's y. The poly of each gate stays its own."""
    row = rows[0]
    cell = row.cell
    if side == 'bottom':
        end, near, far = row.y - 0.18, row.y - 0.48, row.y - 0.98
    else:
        end, near, far = row.top + 0.18, row.top + 0.48, row.top + 0.98
    middle = (near + far) / 2
    centres = [r.gate(0) for r in rows]
    for r in rows:
        x, half = r.gate(0), r.length / 2
        rect(cell, 'GatPoly', x - half, min(end, far), x + half, max(end, far))
        kit.via(cell, 'GatPoly', 'Metal1', x, middle)
    ends = centres + list(reach)
    rect(cell, 'Metal1', min(ends) - 0.2, middle - 0.15, max(ends) + 0.2, middle + 0.15)
    return middle


def draw(layout):
    cell = layout.create_cell('bias')
    wires = Wires(cell)
    ports = {}
    x0 = 1.5

    def slot(index):
        return x0 + index * PITCH

    # NMOS UNITS
    # w 2u l 4u, source left; XN1's two units about XN0, the outputs beside them
    nu = {name: Row(cell, 'nmosHV', 4, 2, 1, slot(index), NU_Y)
          for index, name in enumerate(['D0', 'XN3', 'XN1a', 'XN0', 'XN1b', 'XN4', 'D6'])}
    xn2 = Row(cell, 'nmosHV', 4, 0.5, 1, slot(7), NU_Y)
    units = [nu[name] for name in ('XN3', 'XN1a', 'XN0', 'XN1b', 'XN4')]

    # NMOS CASCODES
    # w 8u l 2u, each source strip straight above its unit's drain strip; XN2C (drain
    # left) above XN0
    nc = {name: Row(cell, 'nmosHV', 2, 8, 1, slot(index) + 4.38, NC_Y)
          for index, name in enumerate(['D0', 'XN3C', 'XN1Ca', 'XN2C', 'XN1Cb', 'XN4C', 'D6'])}
    cascodes = [nc[name] for name in ('XN3C', 'XN1Ca', 'XN2C', 'XN1Cb', 'XN4C')]

    # PMOS UNITS
    # w 6u l 4u, source left; XP0 and XP2 side by side
    pu = {name: Row(cell, 'pmosHV', 4, 6, 1, slot(index + 1), PU_Y)
          for index, name in enumerate(['D0', 'XP3', 'XP0', 'XP2', 'D4'])}
    xp4 = Row(cell, 'pmosHV', 4, 1.8, 1, slot(6), PU_Y)

    # PMOS CASCODES
    # w 12u l 1u, source left
    pc_x = 20.0
    pc = {name: Row(cell, 'pmosHV', 1, 12, 1, pc_x + index * 2.4, PC_Y)
          for index, name in enumerate(['D0', 'XP3C', 'XP4C', 'D3'])}

    # DUMMIES
    # the unit rows' dummies tied to their rails; each cascode dummy joins the unit dummy
    # beside it on Metal1, the PMOS ones over a line above their row
    for dummy in (nu['D0'], nu['D6']):
        bar = tie(dummy, 'bottom')
        rect(cell, 'Metal1', dummy.strip(0) - 0.08, NU_Y - 1.3, dummy.strip(0) + 0.08, bar)
    for name in ('D0', 'D6'):
        bar = tie(nc[name], 'bottom')
        x = nu[name].strip(1)
        rect(cell, 'Metal1', x - 0.08, nu[name].top - 0.1, x + 0.08, bar)
    vdd_rail = PU_Y + 8.0
    for dummy in (pu['D0'], pu['D4']):
        bar = tie(dummy, 'top')
        rect(cell, 'Metal1', dummy.strip(0) - 0.08, bar, dummy.strip(0) + 0.08, vdd_rail)
    bars = [tie(pc[name], 'top') for name in ('D0', 'D3')]
    tie_x = pu['D4'].strip(0)
    rect(cell, 'Metal1', pc['D0'].strip(0) - 0.08, bars[0] - 0.15, tie_x + 0.08, bars[0] + 0.15)
    rect(cell, 'Metal1', tie_x - 0.08, bars[0], tie_x + 0.08, PU_Y + 0.1)

    # SOURCES ON THE RAILS
    for row in units + [xn2]:
        rect(cell, 'Metal1', row.strip(0) - 0.08, NU_Y - 1.3, row.strip(0) + 0.08, NU_Y + 0.1)
    for row in (pu['XP3'], pu['XP0'], pu['XP2'], xp4):
        rect(cell, 'Metal1', row.strip(0) - 0.08, row.top - 0.1, row.strip(0) + 0.08, vdd_rail)

    # GATES
    xn2_gate = xn2.gate(0)
    vbn_y = gate_bar(units, 'top')
    vbnc_y = gate_bar(cascodes, 'top', reach=[xn2_gate])
    xn2_bar = gate_bar([xn2], 'top')
    vbpc_y = gate_bar([pc['XP3C'], pc['XP4C']], 'bottom', reach=[nc['XN4C'].strip(1), xp4.gate(0)])
    p0_y = gate_bar([pu['XP0'], pu['XP2']], 'bottom')
    xp3_y = gate_bar([pu['XP3']], 'bottom')
    xp4_y = gate_bar([xp4], 'bottom')

    # NMOS UNIT TO CASCODE
    # N1, N3, N4 straight up; XN1's two branches joined on a Metal2 line
    for unit, cascode, net in ((nu['XN3'], nc['XN3C'], 'N3'), (nu['XN1a'], nc['XN1Ca'], 'N1'),
                               (nu['XN1b'], nc['XN1Cb'], 'N1'), (nu['XN4'], nc['XN4C'], 'N4')):
        x = unit.strip(1)
        wires.stub(net, x, NU_Y + 1.0, NC_Y + 1.0, top='Metal1')
        if net == 'N1':
            kit.via(cell, 'Metal2', 'Metal3', x, N1_Y)
    line(cell, 'Metal2', nu['XN1a'].strip(1), nu['XN1b'].strip(1), N1_Y)

    # N2: XN2C's source to the narrow XN2's drain
    wires.stub('N2', nc['XN2C'].strip(1), NC_Y + 1.0, N2_Y)
    wires.stub('N2', xn2.strip(1), NU_Y + 0.25, N2_Y)
    line(cell, 'Metal2', nc['XN2C'].strip(1), xn2.strip(1), N2_Y)

    # VBNC: XN2C's drain down onto its gate bar, XN2's gate up through the empty slot,
    # XP2's drain down on Metal4
    x = nc['XN2C'].strip(0)
    rect(cell, 'Metal1', x - 0.08, nc['XN2C'].top - 0.1, x + 0.08, vbnc_y)
    wires.stub('VBNC', xn2_gate, xn2_bar, vbnc_y, top='Metal1')
    wires.riser('VBNC', pu['XP2'].strip(1), PU_Y + 1.0, vbnc_y, top='Metal1')

    # P0: XN0's drain to a Metal2 line, on Metal4 up to XP0 and XP2's gate bar; XP0's drain
    # down onto it
    p0_x = 20.5
    wires.stub('P0', nu['XN0'].strip(1), NU_Y + 1.0, P0_Y)
    line(cell, 'Metal2', nu['XN0'].strip(1), p0_x, P0_Y)
    wires.riser('P0', p0_x, P0_Y, p0_y, bottom='Metal2', top='Metal1')
    x = pu['XP0'].strip(1)
    rect(cell, 'Metal1', x - 0.08, p0_y, x + 0.08, PU_Y + 0.1)

    # IBIAS: XN1's cascode drains and XR1's top
    resistor_x = 3.0
    resistor_y = 3.5
    kit.place(cell, kit.pcell(layout, 'rppd', w='0.5u', l='10u', b='0'), resistor_x, resistor_y)
    r_bottom, r_top = resistor_y - 0.28, resistor_y + 10.28
    r_x = resistor_x + 0.25
    ibias = [r_x]
    wires.stub('IBIAS', r_x, r_top, IBIAS_Y)
    for name in ('XN1Ca', 'XN1Cb'):
        x = nc[name].strip(1)
        wires.stub('IBIAS', x, NC_Y + 7.0, IBIAS_Y)
        ibias.append(x)
    line(cell, 'Metal2', EDGE, max(ibias), IBIAS_Y)
    ports['IBIAS'] = ('Metal2', (EDGE, IBIAS_Y - 0.15, EDGE + 1.0, IBIAS_Y + 0.15))

    # VBN: the unit gate bar to XR1's bottom, on Metal2
    bar_left = units[0].gate(0) - 0.1
    stack(cell, 'Metal1', 'Metal2', bar_left, vbn_y)
    stack(cell, 'Metal1', 'Metal2', r_x, r_bottom)
    line(cell, 'Metal2', EDGE, bar_left, vbn_y)
    rect(cell, 'Metal2', r_x - 0.15, vbn_y, r_x + 0.15, r_bottom)
    ports['VBN'] = ('Metal2', (EDGE, vbn_y - 0.15, EDGE + 1.0, vbn_y + 0.15))

    # VBP: XN3C's and XP3C's drains, XP3's gate on Metal4
    vbp = [nc['XN3C'].strip(1), pc['XP3C'].strip(1), pu['XP3'].gate(0)]
    wires.stub('VBP', vbp[0], NC_Y + 7.0, VBP_Y)
    wires.stub('VBP', vbp[1], PC_Y + 1.0, VBP_Y)
    wires.riser('VBP', vbp[2], xp3_y, VBP_Y)
    line(cell, 'Metal2', EDGE, max(vbp), VBP_Y)
    ports['VBP'] = ('Metal2', (EDGE, VBP_Y - 0.15, EDGE + 1.0, VBP_Y + 0.15))

    # VBPC: XN4C's drain up to the PMOS cascodes' gate bar, XP4C's drain down onto it,
    # XP4's gate on Metal4
    wires.stub('VBPC', nc['XN4C'].strip(1), NC_Y + 7.0, vbpc_y, top='Metal1')
    x = pc['XP4C'].strip(1)
    rect(cell, 'Metal1', x - 0.08, vbpc_y, x + 0.08, PC_Y + 0.1)
    wires.riser('VBPC', xp4.gate(0), xp4_y, vbpc_y, top='Metal1')
    left = pc['XP3C'].gate(0) - 0.1
    stack(cell, 'Metal1', 'Metal2', left, vbpc_y)
    line(cell, 'Metal2', EDGE, left, vbpc_y)
    ports['VBPC'] = ('Metal2', (EDGE, vbpc_y - 0.15, EDGE + 1.0, vbpc_y + 0.15))

    # VBNC out to the left
    left = cascodes[0].gate(0) - 0.1
    stack(cell, 'Metal1', 'Metal2', left, vbnc_y)
    line(cell, 'Metal2', EDGE, left, vbnc_y)
    ports['VBNC'] = ('Metal2', (EDGE, vbnc_y - 0.15, EDGE + 1.0, vbnc_y + 0.15))

    # P3, P4: the PMOS cascodes' sources to their units' drains
    for cascode, unit, net, y in ((pc['XP3C'], pu['XP3'], 'P3', P3_Y), (pc['XP4C'], xp4, 'P4', P4_Y)):
        wires.stub(net, cascode.strip(0), cascode.top - 1.0, y)
        wires.stub(net, unit.strip(1), PU_Y + 1.0 if unit is not xp4 else PU_Y + 0.9, y)
        line(cell, 'Metal2', cascode.strip(0), unit.strip(1), y)

    # SUBSTRATE AND WELL TIES
    right = slot(8) + 1.0
    tap(cell, 'ptap1', -0.5, NU_Y - 2.3, right, NU_Y - 1.3)
    well_left, well_right = slot(1) - 1.8, slot(6) + 4.68 + 1.7
    tap(cell, 'ntap1', well_left, vdd_rail - 0.5, well_right, vdd_rail + 0.5)
    # the side strips stop short of the rail strips (contact spacing), Metal1 joins them
    for x in (-0.5, right - 1.0):
        tap(cell, 'ptap1', x, NU_Y - 0.8, x + 1.0, NC_Y + 9.0)
        rect(cell, 'Metal1', x, NU_Y - 1.3, x + 1.0, NU_Y - 0.8)
    for x in (well_left, well_right - 1.0):
        tap(cell, 'ntap1', x, PC_Y - 0.6, x + 1.0, vdd_rail - 1.0)
        rect(cell, 'Metal1', x, vdd_rail - 1.0, x + 1.0, vdd_rail - 0.5)
        # the ties' buried layer across the gap (a notch under 1.5 um fails NBL.b)
        box = kit.db.Box(round((x - 0.24) * kit.UM), round((vdd_rail - 1.0) * kit.UM),
                         round((x + 1.24) * kit.UM), round((vdd_rail - 0.5) * kit.UM))
        cell.shapes(layout.layer(*NBULAY)).insert(box)
    rect(cell, 'NWell', well_left - 0.62, PC_Y - 2.0, well_right + 0.62, vdd_rail + 1.12)
    for rows in ([pu['D0'], pu['D4']], [xp4, xp4], [pc['D0'], pc['D3']]):
        rect(cell, 'pSD', rows[0].x - 0.18, rows[0].y - 0.4, rows[1].right + 0.18, rows[1].top + 0.4)

    # PINS AND THICK OXIDE
    ports['VSS'] = ('Metal1', (-0.5, NU_Y - 2.3, 0.5, NU_Y - 1.3))
    ports['VDD'] = ('Metal1', (well_left, vdd_rail - 0.5, well_left + 1.0, vdd_rail + 0.5))
    rect(cell, 'ThickGateOx', EDGE - 0.5, NU_Y - 2.8, max(right, well_right + 0.62) + 0.5, vdd_rail + 1.6)
    return cell, ports



def main():
    kit.main('bias', draw)


if __name__ == '__main__':
    main()
