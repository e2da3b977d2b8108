"""The sample and hold, drawn as one cell: a row of the four switch devices, each main
device beside its half-width dummy (NMOS IN | HOLD, HOLD | HOLD; PMOS HOLD | HOLD,
HOLD | IN), and the 2 pF MIM above it, HOLD on its top plate. Every gate is contacted
below the row, where EN, EN_B (Metal2) and IN (Metal3) run out to the left edge; HOLD
leaves the row upward on Metal1 and Metal2, so no IN or gate wire lies over it. Writes
build/gds/sh.gds; with --png also doc/sh_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import switch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NMOS_L, PMOS_L = 0.6, 0.5
GAP = 0.5               # diffusion to diffusion within a pair
WELL_GAP = 1.6          # NMOS diffusion to the PMOS well
CONTACT_Y = -0.65      # every gate's contact, alike near the row
EN_Y, EN_B_Y, IN_Y = -1.6, -2.2, -3.0
VSS_Y, VDD_Y = -4.0, 3.0        # rail centres
RAIL = 0.4
HOLD_Y = 2.0            # HOLD bar over the row
LEFT = -3.5             # the cell's left edge
CAP = 36.5              # hold capacitor side (spice/sh.spice, XC)
CAP_Y = 7.0             # the capacitor's lower edge


def hline(cell, metal, x1, x2, y, width=0.3):
    kit.rect(cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=0.3):
    kit.rect(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


class Device:
    """One single-finger kit MOS; its strips (left, right) and gate span."""

    def __init__(self, cell, kind, w, length, x):
        kit.place(cell, kit.pcell(cell.layout(), kind, w=f'{w:g}u', l=f'{length:g}u', ng='1'), x, 0)
        self.w, self.x = w, x
        self.strips = (x + 0.15, x + length + 0.53)
        self.gate = (x + 0.34, x + 0.34 + length)
        self.right = x + length + 0.68

    def contact(self, cell, y):
        """The gate contacted below the row, down on Metal1 to a Metal2 line at height y."""
        x = (self.gate[0] + self.gate[1]) / 2
        kit.rect(cell, 'GatPoly', self.gate[0], CONTACT_Y - 0.2, self.gate[1], -0.18)
        kit.via(cell, 'GatPoly', 'Metal1', x, CONTACT_Y)
        kit.rect(cell, 'Metal1', x - 0.15, y, x + 0.15, CONTACT_Y + 0.15)
        kit.via(cell, 'Metal1', 'Metal2', x, y)
        switch._pads(cell, x, y, ('Metal1', 'Metal2'))
        return x


def draw(layout):
    cell = layout.create_cell('sh')
    ports = {}

    # DEVICES
    # sizes as spice/sh.spice; each dummy turns its HOLD side to its main device
    xn = Device(cell, 'nmosHV', 1.3, NMOS_L, 0.0)
    xnd = Device(cell, 'nmosHV', 0.65, NMOS_L, xn.right + GAP)
    xpd = Device(cell, 'pmosHV', 0.8, PMOS_L, xnd.right + WELL_GAP + 0.62)
    xp = Device(cell, 'pmosHV', 1.6, PMOS_L, xpd.right + GAP)
    hold_strips = [xn.strips[1], *xnd.strips, *xpd.strips, xp.strips[0]]
    in_strips = [xn.strips[0], xp.strips[1]]

    # GATES
    en = [xn.contact(cell, EN_Y), xpd.contact(cell, EN_Y)]
    en_b = [xnd.contact(cell, EN_B_Y), xp.contact(cell, EN_B_Y)]
    hline(cell, 'Metal2', LEFT, max(en), EN_Y)
    hline(cell, 'Metal2', LEFT, max(en_b), EN_B_Y)
    ports['EN'] = ('Metal2', (LEFT, EN_Y - 0.15, LEFT + 1.0, EN_Y + 0.15))
    ports['EN_B'] = ('Metal2', (LEFT, EN_B_Y - 0.15, LEFT + 1.0, EN_B_Y + 0.15))

    # IN
    # Metal3 down from the two outer strips, joined below the gate lines
    for x in in_strips:
        switch._strip_via(cell, 'Metal3', x)
        vline(cell, 'Metal3', x, switch.BAR_Y, IN_Y)
    hline(cell, 'Metal3', LEFT, max(in_strips), IN_Y)
    ports['IN'] = ('Metal3', (LEFT, IN_Y - 0.15, LEFT + 1.0, IN_Y + 0.15))

    # HOLD
    # the inner strips up to a Metal1 bar over the row, clear of every gate
    for x in hold_strips:
        top = max(device.w for device in (xn, xnd, xpd, xp) if x in device.strips)
        kit.rect(cell, 'Metal1', x - 0.08, top - 0.1, x + 0.08, HOLD_Y)
    hline(cell, 'Metal1', min(hold_strips), max(hold_strips), HOLD_Y)
    hold_x = (xnd.right + xpd.x) / 2
    cap_x = LEFT + 0.6
    riser_y = CAP_Y - 0.6 - 1.4
    kit.via(cell, 'Metal1', 'Metal2', hold_x, HOLD_Y)
    switch._pads(cell, hold_x, HOLD_Y, ('Metal2',))
    vline(cell, 'Metal2', hold_x, HOLD_Y, riser_y, width=0.5)
    kit.via(cell, 'Metal2', 'TopMetal1', hold_x, riser_y)
    for metal in ('Metal3', 'Metal4'):
        kit.rect(cell, metal, hold_x - 0.3, riser_y - 0.3, hold_x + 0.3, riser_y + 0.3)
    kit.rect(cell, 'TopMetal1', hold_x - 0.82, riser_y - 0.82, hold_x + 0.82, CAP_Y + 1.0)
    ports['HOLD'] = ('Metal2', (hold_x - 0.25, HOLD_Y + 1.0, hold_x + 0.25, HOLD_Y + 2.0))

    # HOLD CAPACITOR
    # top plate (TopMetal1) on HOLD, bottom plate (Metal5) on VSS
    kit.place(cell, kit.pcell(layout, 'cmim', w=f'{CAP:g}u', l=f'{CAP:g}u'), cap_x, CAP_Y)
    right = cap_x + CAP + 0.6

    # TIES
    ptap = kit.pcell(layout, 'ptap1', w='1u', l='1u')
    kit.place(cell, ptap, -1.6, 0)
    kit.rect(cell, 'Metal1', -1.5, VSS_Y, -0.7, 0.5)
    ntap = kit.pcell(layout, 'ntap1', w='1u', l='1u')
    xt = xp.right + 0.5
    kit.place(cell, ntap, xt, 0)
    kit.rect(cell, 'Metal1', xt + 0.1, 0.5, xt + 0.9, VDD_Y)
    well = (xpd.x - 0.62, -0.62, xt + 1.62, xp.w + 0.62)
    kit.rect(cell, 'NWell', *well)
    kit.rect(cell, 'pSD', xpd.x - 0.18, -0.4, xp.right + 0.18, xp.w + 0.4)
    kit.rect(cell, 'ThickGateOx', -2.0, EN_B_Y - 0.6, well[2], well[3])

    # RAILS
    # VSS below the row and up the left edge on Metal4 to the bottom plate; VDD over the row
    kit.rect(cell, 'Metal1', LEFT, VSS_Y - RAIL / 2, right, VSS_Y + RAIL / 2)
    kit.rect(cell, 'Metal1', LEFT, VDD_Y - RAIL / 2, right, VDD_Y + RAIL / 2)
    vss_x = LEFT + 0.5
    kit.via(cell, 'Metal1', 'Metal4', vss_x, VSS_Y)
    for metal in ('Metal2', 'Metal3', 'Metal4'):
        kit.rect(cell, metal, vss_x - 0.3, VSS_Y - 0.2, vss_x + 0.3, VSS_Y + 0.2)
    vline(cell, 'Metal4', vss_x, VSS_Y, CAP_Y - 1.2, width=0.6)
    kit.via(cell, 'Metal4', 'Metal5', vss_x, CAP_Y - 1.5, 1, 2)
    kit.rect(cell, 'Metal5', vss_x - 0.3, CAP_Y - 2.0, cap_x + 1.0, CAP_Y - 0.5)
    ports['VSS'] = ('Metal1', (LEFT, VSS_Y - RAIL / 2, LEFT + 1.0, VSS_Y + RAIL / 2))
    ports['VDD'] = ('Metal1', (right - 1.0, VDD_Y - RAIL / 2, right, VDD_Y + RAIL / 2))
    return cell, ports



def main():
    kit.main('sh', draw)


if __name__ == '__main__':
    main()
