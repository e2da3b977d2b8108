"""The level shifter, drawn as one cell: an NMOS row over the VSS rail and a PMOS row in
one well on VDRV under the VDRV rail, both thick-oxide. The latch stands at the right as
mirror images about its middle VSS strip: N1 on the left (M1, K1, P1), N2 on the right
(K2, M2, P2). Each node climbs on Metal1 from its NMOS strip to its PMOS strip and
crosses to the other side's gates on a Metal2 bar, N1 at the lower and N2 at the upper
of two heights; C1 and C2 sit above the VDRV rail, each reached on Metal3 from its own
node. The output chain stands at the left: E, the final inverters D | B about their
shared source, the TG T and A, its gate on N1's bar. The thin-oxide input
inverters sit under the latch, outside the thick-oxide marker, with their own VDDD well:
I2 under M1 and I1 under M2, each drain straight under its pull-down's gate. OUT and
OUT_B leave the final inverters' outer strips on Metal3, alike, to pins under the VSS
rail. Writes build/gds/lvlshift.gds; with --png also doc/lvlshift_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import rect  # noqa: E402
from ota import Row, stack, tap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PMOS_Y = 5.4                # PMOS row above the NMOS row (y 0 up to 4 um)
VSS_RAIL = (-2.2, -1.2)     # substrate tie under the NMOS row
VDRV_RAIL = (10.2, 11.2)    # well tie over the PMOS row
LEFT, RIGHT = -14.0, 5.6    # the rails' ends
OXIDE_BOTTOM = -2.6         # the thick-oxide marker's lower edge, over the input inverters

# latch: N1's bar under N2's, the pull-down gates contacted under the row
N1_Y, N2_Y = 3.6, 4.4
PULL_DOWN_Y = -0.65

# output chain: gate contacts of the final inverters and their Metal2 inputs, X on Metal2
# lower down, OUT and OUT_B onto Metal3 low on their strips
GATE_Y = 4.7
X_Y = 2.6
OUT_VIA_Y = 1.5
PIN_Y = (-3.6, -2.6)        # OUT and OUT_B pins, under the VSS rail

# input inverters: NMOS, gate straps and PMOS downward, VDDD rail at the bottom
LV_NMOS_Y = -3.5
LV_GATE_Y = -4.1
LV_PMOS_Y = -5.3
VDDD_RAIL = (-6.8, -5.8)
LV_CONTACT_X = 2.55
BOTTOM = -7.6

# capacitors: the two MIMs above the VDRV rail, their nodes' stacks under them
MIM_SIDE = 4.0
MIM_Y = 13.8
MIM_X = 3.0                 # centres at -3 (C1) and +3 (C2)
PLATE_STACK_Y = 12.5


def pad(cell, metal, x, y, width=0.29, height=0.4):
    """A Metal pad of at least the layer's minimum area around a via."""
    rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def vline(cell, metal, x, y1, y2, width=0.2):
    rect(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hline(cell, metal, x1, x2, y, width=0.3):
    rect(cell, metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def contact(cell, x, y, metal2=True):
    """A gate contact with its Metal1 pad and, by default, a via up to Metal2."""
    kit.via(cell, 'GatPoly', 'Metal1', x, y)
    pad(cell, 'Metal1', x, y)
    if metal2:
        kit.via(cell, 'Metal1', 'Metal2', x, y)
        pad(cell, 'Metal2', x, y, 0.29, 0.5)


def m2_via(cell, x, y):
    kit.via(cell, 'Metal1', 'Metal2', x, y)
    pad(cell, 'Metal2', x, y, 0.29, 0.5)


class Device:
    """One single-finger kit MOS: its strips (left, right), gate span and centre."""

    def __init__(self, cell, kind, w, length, x, y):
        kit.place(cell, kit.pcell(cell.layout(), kind, w=f'{w:g}u', l=f'{length:g}u', ng='1'), x, y)
        self.w, self.length, self.x, self.y = w, length, x, y
        self.strips = (x + 0.15, x + length + 0.53)
        self.gate = (x + 0.34, x + 0.34 + length)
        self.centre = x + 0.34 + length / 2
        self.right = x + length + 0.68
        self.top = y + w


def inverter(cell, x, nmos, pmos):
    """NMOS at (x, 0) and PMOS above it at PMOS_Y, gate centres aligned and joined by one
    poly bar across the gap; nmos and pmos are (w, l). Returns the two devices."""
    n = Device(cell, 'nmosHV', nmos[0], nmos[1], x, 0)
    p_x = n.centre - 0.34 - pmos[1] / 2
    p = Device(cell, 'pmosHV', pmos[0], pmos[1], p_x, PMOS_Y)
    join(cell, n.gate, p.gate, n.top, p.y)
    return n, p


def join(cell, n_gate, p_gate, n_top, p_bottom):
    """Poly from an NMOS gate's top to a PMOS gate's bottom, as wide as the narrower."""
    rect(cell, 'GatPoly', max(n_gate[0], p_gate[0]), n_top + 0.1, min(n_gate[1], p_gate[1]), p_bottom - 0.1)


def drain(cell, n_strip, p_strip, n_bottom, p_top):
    """Metal1 from an NMOS strip to the PMOS strip above it (the two may stand 0.1 apart)."""
    rect(cell, 'Metal1', min(n_strip, p_strip) - 0.08, n_bottom, max(n_strip, p_strip) + 0.08, p_top)


def to_vss(cell, x, y):
    vline(cell, 'Metal1', x, VSS_RAIL[1] - 0.1, y, 0.16)


def to_vdrv(cell, x, y):
    vline(cell, 'Metal1', x, y, VDRV_RAIL[0] + 0.1, 0.16)


def draw(layout):
    cell = layout.create_cell('lvlshift')
    ports = {}

    # LATCH
    # NMOS row, strips VSS N1 VSS N2 VSS, gates M1 K1 | K2 M2, centred on x = 0
    row = Row(cell, 'nmosHV', 0.6, 2.7, 4, -2.11, 0)
    m1, k1, k2, m2 = (row.gate(index) for index in range(4))
    n1_x, n2_x = row.strip(1), row.strip(3)
    for index in (0, 2, 4):
        to_vss(cell, row.strip(index), 0.1)
    # P1 (VDRV | N1) and P2 (N2 | VDRV), each drain straight over its NMOS strip
    p1 = Device(cell, 'pmosHV', 0.45, 1.5, n1_x - 1.5 - 0.53, PMOS_Y)
    p2 = Device(cell, 'pmosHV', 0.3, 1.5, n2_x - 0.15, PMOS_Y)
    to_vdrv(cell, p1.strips[0], p1.top - 0.1)
    to_vdrv(cell, p2.strips[1], p2.top - 0.1)
    drain(cell, n1_x, p1.strips[1], 0, p1.top)
    drain(cell, n2_x, p2.strips[0], 0, p2.top)

    # pull-down gates contacted under the row, for INBB (M1) and INB (M2)
    for x in (m1, m2):
        rect(cell, 'GatPoly', x - 0.3, PULL_DOWN_Y - 0.2, x + 0.3, -0.1)
        contact(cell, x, PULL_DOWN_Y)

    # cross-coupling: each node's bar takes the other side's keeper and PMOS gates
    bars = ((n1_x, N1_Y, k2, p2), (n2_x, N2_Y, k1, p1))
    for node_x, y, keeper, pmos in bars:
        rect(cell, 'GatPoly', keeper - 0.3, 2.8, keeper + 0.3, y + 0.25)
        contact(cell, keeper, y)
        rect(cell, 'GatPoly', pmos.gate[0], y - 0.25, pmos.gate[1], PMOS_Y - 0.1)
        contact(cell, pmos.centre, y)
        m2_via(cell, node_x, y)
        hline(cell, 'Metal2', node_x, pmos.centre, y)

    # OUTPUT CHAIN
    # A (X | source), T (Z | X), the final inverters D | B about their shared source
    # (strips OUT, source, OUT_B), E (source | W)
    a_n, a_p = inverter(cell, -4.84, (1.33, 0.6), (2.22, 0.5))
    t_n = Device(cell, 'nmosHV', 0.5, 1.0, -7.52, 0)
    t_p = Device(cell, 'pmosHV', 0.3, 1.0, -7.52, PMOS_Y)
    final_n = Row(cell, 'nmosHV', 0.6, 4.0, 2, -10.98, 0)
    final_p = Row(cell, 'pmosHV', 0.5, 4.0, 2, -10.88, PMOS_Y)
    e_n, e_p = inverter(cell, -13.46, (0.4, 0.6), (0.6, 0.6))

    # sources
    for n, p, side in ((a_n, a_p, 1), (e_n, e_p, 0)):
        to_vss(cell, n.strips[side], 0.1)
        to_vdrv(cell, p.strips[side], p.top - 0.1)
    to_vss(cell, final_n.strip(1), 0.1)
    to_vdrv(cell, final_p.strip(1), final_p.top - 0.1)

    # A's gate on N1's bar
    contact(cell, a_n.centre, N1_Y)
    hline(cell, 'Metal2', a_n.centre, n1_x, N1_Y)

    # X: A's drain and T's right strip joined on Metal1, then on Metal2 to E's gate
    drain(cell, a_n.strips[0], a_p.strips[0], 0, a_p.top)
    drain(cell, t_n.strips[1], t_p.strips[1], 0, t_p.top)
    hline(cell, 'Metal1', t_n.strips[1] - 0.08, a_n.strips[0] + 0.08, X_Y, 0.2)
    x_via = (t_n.strips[1] + a_n.strips[0]) / 2
    m2_via(cell, x_via, X_Y)
    contact(cell, e_n.centre, X_Y)
    hline(cell, 'Metal2', e_n.centre, x_via, X_Y)

    # T's gates: the NMOS on VDRV and the PMOS on VSS, each on Metal3 to its rail from a
    # contact between T's two strips
    tn_x, tp_x = t_n.centre - 0.285, t_n.centre + 0.285
    rect(cell, 'GatPoly', t_n.gate[0], t_n.top + 0.1, t_n.gate[1], 1.3)
    contact(cell, tn_x, 1.1, metal2=False)
    rect(cell, 'GatPoly', t_p.gate[0], 4.75, t_p.gate[1], PMOS_Y - 0.1)
    contact(cell, tp_x, 4.95, metal2=False)
    vdrv_y = sum(VDRV_RAIL) / 2
    vss_y = sum(VSS_RAIL) / 2
    for x, y1, y2 in ((tn_x, 1.1, vdrv_y), (tp_x, 4.95, vss_y)):
        stack(cell, 'Metal1', 'Metal3', x, y1)
        stack(cell, 'Metal1', 'Metal3', x, y2)
        vline(cell, 'Metal3', x, y1, y2, 0.3)

    # final inverters: gates joined across the gap, contacted at GATE_Y
    final_gates = []
    for index in (0, 1):
        n_gate = (final_n.gate(index) - 0.3, final_n.gate(index) + 0.3)
        p_gate = (final_p.gate(index) - 0.25, final_p.gate(index) + 0.25)
        join(cell, n_gate, p_gate, final_n.top, PMOS_Y)
        x = (max(n_gate[0], p_gate[0]) + min(n_gate[1], p_gate[1])) / 2
        contact(cell, x, GATE_Y)
        final_gates.append(x)
    out_x, out_b_x = final_n.strip(0), final_n.strip(2)
    drain(cell, out_x, final_p.strip(0), 0, final_p.top)
    drain(cell, out_b_x, final_p.strip(2), 0, final_p.top)

    # W: E's drain to D's gate; Z: T's left strip to B's gate
    drain(cell, e_n.strips[1], e_p.strips[1], 0, e_p.top)
    drain(cell, t_n.strips[0], t_p.strips[0], 0, t_p.top)
    for strip, gate in ((e_n.strips[1], final_gates[0]), (t_n.strips[0], final_gates[1])):
        m2_via(cell, strip, GATE_Y)
        hline(cell, 'Metal2', strip, gate, GATE_Y)

    # OUT and OUT_B: Metal3 from their NMOS strips down to the pins
    for name, x in (('OUT', out_x), ('OUT_B', out_b_x)):
        stack(cell, 'Metal1', 'Metal3', x, OUT_VIA_Y)
        vline(cell, 'Metal3', x, PIN_Y[0], OUT_VIA_Y, 0.3)
        ports[name] = ('Metal3', (x - 0.15, PIN_Y[0], x + 0.15, PIN_Y[1]))

    # INPUT INVERTERS
    # thin oxide; I1 (IN to INB) under M2, I2 (INB to INBB) under M1, mirror images,
    # each gate strapped out past its source to a contact on the outer side
    inputs = []
    for side, gate_x in ((1, m2), (-1, m1)):
        x = gate_x - 0.15 if side > 0 else gate_x - 0.66
        n = Device(cell, 'nmos', 0.3, 0.13, x, LV_NMOS_Y)
        p = Device(cell, 'pmos', 0.6, 0.13, x, LV_PMOS_Y)
        rect(cell, 'GatPoly', n.gate[0], p.top + 0.1, n.gate[1], n.y - 0.1)
        contact_x = side * LV_CONTACT_X
        rect(cell, 'GatPoly', min(n.gate[0], contact_x - 0.15), LV_GATE_Y - 0.15,
             max(n.gate[1], contact_x + 0.15), LV_GATE_Y + 0.15)
        contact(cell, contact_x, LV_GATE_Y)
        drain_x, source_x = (n.strips[0], n.strips[1]) if side > 0 else (n.strips[1], n.strips[0])
        drain(cell, drain_x, drain_x, LV_PMOS_Y, n.top)
        vline(cell, 'Metal1', source_x, n.top - 0.1, VSS_RAIL[1] - 0.1, 0.16)
        vline(cell, 'Metal1', source_x, VDDD_RAIL[1] - 0.1, p.y + 0.1, 0.16)
        inputs.append((drain_x, contact_x))
    (inb_x, in_x), (inbb_x, i2_x) = inputs
    # INB: up to M2's gate and across to I2's gate; INBB: up to M1's gate
    m2_via(cell, inb_x, LV_GATE_Y)
    vline(cell, 'Metal2', inb_x, LV_GATE_Y, PULL_DOWN_Y, 0.29)
    hline(cell, 'Metal2', inb_x, i2_x, LV_GATE_Y)
    inbb_y = LV_NMOS_Y + 0.15
    m2_via(cell, inbb_x, inbb_y)
    vline(cell, 'Metal2', inbb_x, inbb_y, PULL_DOWN_Y, 0.29)
    # IN: down from I1's contact to the bottom edge
    vline(cell, 'Metal2', in_x, BOTTOM, LV_GATE_Y, 0.3)
    ports['IN'] = ('Metal2', (in_x - 0.15, BOTTOM, in_x + 0.15, BOTTOM + 1.0))

    # CAPACITORS
    # C1 (top plate N1, bottom plate VDRV) on the left, C2 (N2, VSS) on the right; each
    # node climbs on Metal3 from its PMOS strip and steps out to a stack under its MIM
    mim = kit.pcell(layout, 'cmim', w=f'{MIM_SIDE:g}u', l=f'{MIM_SIDE:g}u')
    for side, node_x in ((-1, n1_x), (1, n2_x)):
        centre = side * MIM_X
        kit.place(cell, mim, centre - MIM_SIDE / 2, MIM_Y)
        stack(cell, 'Metal1', 'Metal3', node_x, PMOS_Y + 0.2)
        vline(cell, 'Metal3', node_x, PMOS_Y + 0.2, PLATE_STACK_Y, 0.3)
        hline(cell, 'Metal3', node_x - side * 0.15, centre, PLATE_STACK_Y)
        stack(cell, 'Metal3', 'TopMetal1', centre, PLATE_STACK_Y)
        rect(cell, 'TopMetal1', centre - 0.82, PLATE_STACK_Y - 0.82, centre + 0.82, MIM_Y + 1.0)
    # C1's bottom plate down to the VDRV rail; C2's down the right edge to the VSS rail
    c1_tab = -MIM_X - 1.5
    rect(cell, 'Metal5', c1_tab - 0.5, vdrv_y - 0.4, c1_tab + 0.5, MIM_Y)
    stack(cell, 'Metal1', 'Metal5', c1_tab, vdrv_y)
    c2_tab = RIGHT - 0.5
    rect(cell, 'Metal5', c2_tab - 0.5, vss_y - 0.4, c2_tab + 0.5, MIM_Y)
    stack(cell, 'Metal1', 'Metal5', c2_tab, vss_y)

    # WELLS, TIES, THICK OXIDE
    tap(cell, 'ptap1', LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    tap(cell, 'ntap1', LEFT, VDRV_RAIL[0], RIGHT, VDRV_RAIL[1])
    rect(cell, 'NWell', LEFT - 0.7, PMOS_Y - 0.7, RIGHT + 0.7, VDRV_RAIL[1] + 0.7)
    rect(cell, 'pSD', LEFT, PMOS_Y - 0.4, RIGHT - 1.0, final_p.top + 0.4)
    tap(cell, 'ntap1', -3.0, VDDD_RAIL[0], 3.0, VDDD_RAIL[1])
    rect(cell, 'NWell', -3.2, VDDD_RAIL[0] - 0.24, 3.2, LV_PMOS_Y + 0.6 + 0.31)
    rect(cell, 'ThickGateOx', LEFT - 1.0, OXIDE_BOTTOM, RIGHT + 1.4, VDRV_RAIL[1] + 1.4)

    # PORTS
    ports['VSS'] = ('Metal1', (LEFT, VSS_RAIL[0], LEFT + 1.0, VSS_RAIL[1]))
    ports['VDRV'] = ('Metal1', (LEFT, VDRV_RAIL[0], LEFT + 1.0, VDRV_RAIL[1]))
    ports['VDDD'] = ('Metal1', (-3.0, VDDD_RAIL[0], -2.0, VDDD_RAIL[1]))
    # VDD reaches no device (the schematic keeps it for the architecture's pin list)
    ports['VDD'] = ('Metal2', (4.0, BOTTOM, 4.3, BOTTOM + 1.0))
    return cell, ports


def main():
    kit.main('lvlshift', draw)


if __name__ == '__main__':
    main()
