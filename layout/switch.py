"""The CTIA's transmission-gate switches, sw_rst and sw_rng: NMOS, PMOS and (sw_rst)
the PMOS charge dummy in a row, gates contacted below (EN) and above (EN_B). Every
terminal leaves on a vertical stub: A down (Metal3) or up (Metal3), B up (Metal3), the
gates up on Metal4; VSS and VDD on Metal1 rails below and above, which abut from cell
to cell."""
import sys

import kit

# the kit states the 3.3 V gate rating from these lengths up (design review LF-6)
NMOS_L, PMOS_L = '0.6u', '0.5u'
GATE_Y = -0.65          # gate contacts below the diffusions
BAR_Y = 0.25            # A (Metal3) and B (Metal2) bars, inside the narrowest diffusion
TOP, BOTTOM = 4.7, -2.2 # the cell's stub ends
RAIL = 0.4              # rail width
A_LINK_Y = -1.15        # the NMOS-PMOS link of A, between the gate contacts and VSS
WIDTH = 10.85           # cell pitch: sw_rst's well ends 0.34 um short of the next ptap
X0 = -2.0               # the cell's left edge


def _gate_contact(cell, x, y, gate_x1, gate_x2, edge_y):
    """Poly from the gate's end at edge_y to a contact at (x, y), Metal1 to Metal2."""
    kit.rect(cell, 'GatPoly', gate_x1, min(edge_y, y - 0.2), gate_x2, max(edge_y, y + 0.2))
    kit.via(cell, 'GatPoly', 'Metal1', x, y)
    kit.via(cell, 'Metal1', 'Metal2', x, y)
    _pads(cell, x, y, ('Metal1', 'Metal2'))


def _pads(cell, x, y, metals):
    """Metal pads of minimum area around a via (Metal1 0.09, Metal2 and up 0.144 um2)."""
    for metal in metals:
        half = 0.15 if metal == 'Metal1' else 0.19
        kit.rect(cell, metal, x - half, y - half, x + half, y + half)


def _strip_via(cell, top, x):
    kit.via(cell, 'Metal1', top, x, BAR_Y)
    if top == 'Metal3':
        _pads(cell, x, BAR_Y, ('Metal2', 'Metal3'))


def draw(layout, name, pmos_w, nmos_w, dummy_w=None, a_side='down'):
    """A switch cell; returns (cell, pins) with pins {port: (metal, box um)} at the stub
    ends. Left to right: ptap, NMOS (A | B), PMOS (B | A), dummy PMOS (A | A), ntap."""
    cell = layout.create_cell(name)
    nmos = kit.pcell(layout, 'nmosHV', w=nmos_w, l=NMOS_L, ng='1')
    pmos = kit.pcell(layout, 'pmosHV', w=pmos_w, l=PMOS_L, ng='1')
    wp = float(pmos_w[:-1])
    ln, lp = float(NMOS_L[:-1]), float(PMOS_L[:-1])

    # NMOS at the origin: strips at 0.15 (A) and ln + 0.53 (B), gate from 0.34
    kit.place(cell, nmos, 0, 0)
    xn_a, xn_b = 0.15, ln + 0.53
    _gate_contact(cell, 0.34 + ln / 2, GATE_Y, 0.34, 0.34 + ln, -0.18)

    # PMOS: its NWell 0.62 beyond the diffusion, 1.6 clear of the NMOS diffusion
    xp = ln + 0.68 + 1.6 + 0.62
    kit.place(cell, pmos, xp, 0)
    xp_b, xp_a = xp + 0.15, xp + lp + 0.53
    xg = xp + 0.34 + lp / 2
    _gate_contact(cell, xg, wp + 0.65, xp + 0.34, xp + 0.34 + lp, wp + 0.18)

    a_strips = [xn_a, xp_a]
    x_right = xp + lp + 0.68
    en_right = 0.34 + ln / 2
    if dummy_w:
        dummy = kit.pcell(layout, 'pmosHV', w=dummy_w, l=PMOS_L, ng='1')
        xd = x_right + 0.9
        kit.place(cell, dummy, xd, 0)
        a_strips += [xd + 0.15, xd + lp + 0.53]
        _gate_contact(cell, xd + 0.34 + lp / 2, GATE_Y, xd + 0.34, xd + 0.34 + lp, -0.18)
        en_right = xd + 0.34 + lp / 2
        x_right = xd + lp + 0.68

    # A on Metal3 across every A strip; B on Metal2 between the two B strips
    for x in a_strips:
        _strip_via(cell, 'Metal3', x)
    for x in (xn_b, xp_b):
        _strip_via(cell, 'Metal2', x)
    # A joins the NMOS and PMOS on Metal1 below the diffusions, so that no A metal
    # lies over B (the off switch's A-B capacitance adds to C_f); Metal3 joins the
    # PMOS's A to the dummy and carries the stubs
    for x in (xn_a, xp_a):
        kit.rect(cell, 'Metal1', x - 0.08, A_LINK_Y - 0.1, x + 0.08, 0.0)
    kit.rect(cell, 'Metal1', xn_a - 0.08, A_LINK_Y - 0.1, xp_a + 0.08, A_LINK_Y + 0.1)
    a_right = max(a_strips[-1], xp + lp + 1.3)
    a_bar = (xp_a - 0.15, BAR_Y - 0.15, a_right + 0.15, BAR_Y + 0.15)
    b_bar = (xn_b - 0.145, BAR_Y - 0.1, xp_b + 0.145, BAR_Y + 0.1)
    kit.rect(cell, 'Metal3', *a_bar)
    kit.rect(cell, 'Metal2', *b_bar)

    # EN below on Metal2 (NMOS gate, and the dummy's), EN_B above (PMOS gate)
    xb, xe = xp - 1.15, xp - 0.6
    en_right = max(en_right, xe + 0.05)
    kit.rect(cell, 'Metal2', 0.34 + ln / 2 - 0.15, GATE_Y - 0.15, en_right + 0.15, GATE_Y + 0.15)
    kit.rect(cell, 'Metal2', xg - 0.15, wp + 0.5, xg + 0.15, wp + 0.8)

    # stubs: A down or up at the bar's ends, B up from its bar's middle on Metal2, then
    # Metal3; gates up on Metal4 (EN from the gap between NMOS and PMOS)
    if a_side == 'down':
        a_pin = (xn_a - 0.15, BOTTOM, xn_a + 0.15, BAR_Y)
    else:
        a_pin = (a_bar[2] - 0.3, BAR_Y, a_bar[2], TOP)
    kit.rect(cell, 'Metal3', *a_pin)
    kit.rect(cell, 'Metal2', xb - 0.19, BAR_Y, xb + 0.19, TOP - 0.8)
    kit.via(cell, 'Metal2', 'Metal3', xb, TOP - 0.8)
    _pads(cell, xb, TOP - 0.8, ('Metal2', 'Metal3'))
    b_pin = (xb - 0.15, TOP - 0.8, xb + 0.15, TOP)
    kit.rect(cell, 'Metal3', *b_pin)
    kit.via(cell, 'Metal2', 'Metal4', xe, GATE_Y)
    _pads(cell, xe, GATE_Y, ('Metal3', 'Metal4'))
    en = (xe - 0.15, GATE_Y, xe + 0.15, TOP)
    kit.rect(cell, 'Metal4', *en)
    kit.via(cell, 'Metal2', 'Metal4', xg, wp + 0.65)
    _pads(cell, xg, wp + 0.65, ('Metal3', 'Metal4'))
    en_b = (xg - 0.15, wp + 0.65, xg + 0.15, TOP)
    kit.rect(cell, 'Metal4', *en_b)

    # substrate tie left of the NMOS, well tie right of the PMOS (NWells merge)
    ptap = kit.pcell(layout, 'ptap1', w='1u', l='1u')
    kit.place(cell, ptap, -1.6, 0)
    ntap = kit.pcell(layout, 'ntap1', w='1u', l='1u')
    xt = x_right + 0.5
    kit.place(cell, ntap, xt, 0)
    # the tie inside the devices' well and thick-oxide marker
    kit.rect(cell, 'NWell', xp - 0.62, -0.62, xt + 1.62, 1.62)
    kit.rect(cell, 'ThickGateOx', xp - 0.62, -0.62, xt + 1.62, 1.62)
    kit.via(cell, 'Metal1', 'Metal2', xt + 0.5, 0.5, 2, 2)
    # rails: VSS below, VDD above, across the whole cell
    vss = (X0, BOTTOM + 0.2, X0 + WIDTH, BOTTOM + 0.2 + RAIL)
    vdd = (X0, TOP - 0.2 - RAIL, X0 + WIDTH, TOP - 0.2)
    kit.rect(cell, 'Metal1', *vss)
    kit.rect(cell, 'Metal1', *vdd)
    kit.rect(cell, 'Metal1', -1.5, vss[1], -0.7, 0.5)
    kit.rect(cell, 'Metal1', xt + 0.1, 0.5, xt + 0.9, vdd[3])

    pins = {'A': ('Metal3', a_pin), 'B': ('Metal3', b_pin), 'EN': ('Metal4', en),
            'EN_B': ('Metal4', en_b), 'VDD': ('Metal1', vdd), 'VSS': ('Metal1', vss)}
    return cell, pins


def clamp(layout):
    """The anti-saturation clamp (spice/ctia.spice, XCLAMP): one NMOS, drain (SUM) down
    on Metal3, source (CTIA_OUT) up on Metal3, gate (VBN) up on Metal4; rails as the
    switches'. Pins 'D', 'S', 'G', 'VSS'."""
    cell = layout.create_cell('clamp')
    nmos = kit.pcell(layout, 'nmosHV', w='1u', l='2u', ng='1')
    kit.place(cell, nmos, 0, 0)
    x_drain, x_source, x_gate = 0.15, 2.53, 1.34
    _gate_contact(cell, x_gate, GATE_Y, 0.34, 2.34, -0.18)
    _strip_via(cell, 'Metal3', x_drain)
    _strip_via(cell, 'Metal3', x_source)
    d_pin = (x_drain - 0.15, BOTTOM, x_drain + 0.15, BAR_Y)
    s_pin = (x_source - 0.15, BAR_Y, x_source + 0.15, TOP)
    kit.rect(cell, 'Metal3', *d_pin)
    kit.rect(cell, 'Metal3', *s_pin)
    kit.via(cell, 'Metal2', 'Metal4', x_gate, GATE_Y)
    _pads(cell, x_gate, GATE_Y, ('Metal3', 'Metal4'))
    # the gate stub climbs beside the source stub, 0.9 um clear of it
    g_pin = (x_gate - 0.15, GATE_Y, x_gate + 0.15, TOP)
    kit.rect(cell, 'Metal4', *g_pin)
    ptap = kit.pcell(layout, 'ptap1', w='1u', l='1u')
    kit.place(cell, ptap, -1.6, 0)
    vss = (X0, BOTTOM + 0.2, X0 + WIDTH, BOTTOM + 0.2 + RAIL)
    kit.rect(cell, 'Metal1', *vss)
    kit.rect(cell, 'Metal1', -1.5, vss[1], -0.7, 0.5)
    return cell, {'D': ('Metal3', d_pin), 'S': ('Metal3', s_pin), 'G': ('Metal4', g_pin),
                  'VSS': ('Metal1', vss)}


def sw_rst(layout):
    # sizes as spice/sw_rst.spice; A (SUM) leaves downward
    return draw(layout, 'sw_rst', '1.7u', '0.5u', dummy_w='0.7u')


def sw_rng(layout, a_side='down', name='sw_rng'):
    # sizes as spice/sw_rng.spice; A leaves down for a series switch (SUM), up for a shunt
    return draw(layout, name, '2.8u', '1u', a_side=a_side)


if __name__ == '__main__':
    for make in (sw_rst, sw_rng, clamp):
        layout = kit.new_layout()
        cell, pins = make(layout)
        kit.label_pins(cell, pins)
        kit.write(layout, cell, f'build/gds/{cell.name}.gds')
    sys.exit(0)
