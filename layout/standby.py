"""The standby cell: the four long PMOS (0.3 um by 100 um, single devices) in two wells
across the top, the NMOS in one row below their right half, the substrate tie along the
bottom. The VREF well holds XKR under XEP, their gates on one poly between them, tied to
VSS, and its tie along its length below XKR; the VDD well holds XKP under XKO, their
gates on one poly on KB, and its tie along the top as the VDD rail. The sources face the
wells' left ends, the drains the right ends, where KA, EN and KB drop on Metal3 to Metal2
lines between the NMOS row and the VREF well. In the row: the sink XEN, XS, XD2, XD1,
then the mirror XKD and XKM side by side, the same way round, with one gate contact line
and a dummy of each size at the ends. VREF, VBN, CTIA_OUT and IBIAS leave on Metal3 at
the bottom edge; VSS and VDD are the rails. Writes build/gds/standby.gds; with --png also
doc/standby_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from bias import gate_bar, line  # noqa: E402
from kit import rect  # noqa: E402
from ota import Row, stack, strap, tap, tie, trunk  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RIGHT = 110.3               # the cell's right edge
VSS_RAIL = (0.5, 1.5)
NMOS_Y = 3.0                # the row's lower edge; the 0.3 um devices share its upper edge
KA_Y, KB_Y, EN_Y = 6.5, 7.1, 7.7        # Metal2 lines between the row and the VREF well
LONG_X = 2.8                # the long devices' left end
VREF_WELL_Y = 9.0           # XKR; XEP 1.3 um above it
VDD_WELL_Y = 14.12          # XKP; XKO 1.3 um above it
BRIDGE = 1.0                # gate poly between the two devices of a well
KA_X, EN_X, KB_X, IBIAS_X = 104.8, 106.3, 107.8, 109.3


def pad(cell, x, y):
    """Metal1 round a via on a 0.3 um strip (one via's own pad is under minimum area)."""
    rect(cell, 'Metal1', x - 0.2, y - 0.15, x + 0.2, y + 0.15)


def pair(cell, y):
    """Two long PMOS, one above the other, their gates joined by one poly between them;
    returns the lower, the upper and the height of the poly's middle."""
    lower = Row(cell, 'pmosHV', 100, 0.3, 1, LONG_X, y)
    upper = Row(cell, 'pmosHV', 100, 0.3, 1, LONG_X, y + 0.3 + BRIDGE)
    rect(cell, 'GatPoly', lower.gate(0) - 50, lower.top, lower.gate(0) + 50, upper.y)
    rect(cell, 'pSD', LONG_X - 0.18, y - 0.4, lower.right + 0.18, upper.top + 0.4)
    return lower, upper, lower.top + BRIDGE / 2


def draw(layout):
    cell = layout.create_cell('standby')
    ports = {}

    def port(name, x, y_top):
        trunk(cell, x, 0.0, y_top, 1.0)
        ports[name] = ('Metal3', (x - 0.5, 0.0, x + 0.5, 1.5))

    # NMOS ROW
    # the sink: XEN, then XS, XD2, XD1 in series from VSS up to CTIA_OUT; the mirror XKD
    # and XKM, the same way round, between a dummy of each
    xen = Row(cell, 'nmosHV', 4, 2, 1, 48.0, NMOS_Y)
    xs = Row(cell, 'nmosHV', 1, 2, 1, xen.right + 0.6, NMOS_Y)
    xd2 = Row(cell, 'nmosHV', 2, 2, 1, xs.right + 0.6, NMOS_Y)
    xd1 = Row(cell, 'nmosHV', 2, 2, 1, xd2.right + 0.6, NMOS_Y)
    left_dummy = Row(cell, 'nmosHV', 4, 2, 1, xd1.right + 1.2, NMOS_Y)
    xkd = Row(cell, 'nmosHV', 4, 2, 1, left_dummy.right + 0.6, NMOS_Y)
    top = xkd.top
    xkm = Row(cell, 'nmosHV', 12, 0.3, 1, xkd.right + 0.6, top - 0.3)
    right_dummy = Row(cell, 'nmosHV', 12, 0.3, 1, xkm.right + 0.6, top - 0.3)

    # sources and dummies on the VSS rail
    for row in (xen, xs, xkd, xkm, left_dummy, right_dummy):
        x = row.strip(0)
        rect(cell, 'Metal1', x - 0.08, VSS_RAIL[1] - 0.1, x + 0.08, row.y + 0.1)
    for dummy in (left_dummy, right_dummy):
        tie(dummy, 'top')

    # KA: XKD's drain and both gates on one bar, up on Metal2 to its line
    ka_bar = gate_bar([xkd, xkm], 'top')
    x = xkd.strip(1)
    rect(cell, 'Metal1', x - 0.08, top - 0.1, x + 0.08, ka_bar)
    kit.via(cell, 'Metal1', 'Metal2', x, ka_bar)
    rect(cell, 'Metal2', x - 0.15, ka_bar, x + 0.15, KA_Y)
    line(cell, 'Metal2', x, KA_X, KA_Y)

    # KB: XKM's drain up on Metal3 to its line
    x = xkm.strip(1)
    stack(cell, 'Metal1', 'Metal3', x, xkm.y + 0.15)
    pad(cell, x, xkm.y + 0.15)
    trunk(cell, x, xkm.y + 0.15, KB_Y, 0.3)
    kit.via(cell, 'Metal2', 'Metal3', x, KB_Y)
    line(cell, 'Metal2', x, KB_X, KB_Y)

    # EN: XEN's drain onto XS's gate bar, up on Metal3 to its line
    en_bar = strap(xs, [0], 'top', reach=[xen.strip(1)])
    x = xen.strip(1)
    rect(cell, 'Metal1', x - 0.08, top - 0.1, x + 0.08, en_bar)
    stack(cell, 'Metal1', 'Metal3', x, en_bar)
    trunk(cell, x, en_bar, EN_Y, 0.3)
    kit.via(cell, 'Metal2', 'Metal3', x, EN_Y)
    line(cell, 'Metal2', x, EN_X, EN_Y)

    # the diodes: each gate on its drain; S2 and S1 across the gaps on Metal1
    for row in (xd2, xd1):
        bar = strap(row, [0], 'top', reach=[row.strip(1)])
        x = row.strip(1)
        rect(cell, 'Metal1', x - 0.08, top - 0.1, x + 0.08, bar)
    middle = NMOS_Y + 1.0
    for a, b in ((xs, xd2), (xd2, xd1)):
        rect(cell, 'Metal1', a.strip(1) - 0.08, middle - 0.15, b.strip(0) + 0.08, middle + 0.15)

    # VBN and CTIA_OUT down to the bottom edge
    vbn_bar = strap(xen, [0], 'bottom')
    stack(cell, 'Metal1', 'Metal3', xen.gate(0), vbn_bar)
    port('VBN', xen.gate(0), vbn_bar + 0.3)
    stack(cell, 'Metal1', 'Metal3', xd1.strip(1), middle)
    port('CTIA_OUT', xd1.strip(1), middle + 0.3)

    # VSS RAIL
    tap(cell, 'ptap1', 0.3, VSS_RAIL[0], RIGHT - 0.3, VSS_RAIL[1])
    ports['VSS'] = ('Metal1', (0.3, VSS_RAIL[0], 1.3, VSS_RAIL[1]))

    # VREF WELL
    # XKR (KA) under XEP (EN); gates on VSS, down on Metal2 from the poly's contact past
    # the well tie, which runs the well's length below XKR (latch-up: no P+ farther than
    # 20 um from a tie)
    xkr, xep, vss_y = pair(cell, VREF_WELL_Y)
    tie_y = (xkr.y - 1.6, xkr.y - 0.6)
    kit.via(cell, 'GatPoly', 'Metal1', 10.0, vss_y)
    kit.via(cell, 'Metal1', 'Metal2', 10.0, vss_y)
    pad(cell, 10.0, vss_y)
    rect(cell, 'Metal2', 9.85, sum(VSS_RAIL) / 2, 10.15, vss_y)
    kit.via(cell, 'Metal1', 'Metal2', 10.0, sum(VSS_RAIL) / 2)
    tap(cell, 'ntap1', LONG_X - 1.8, tie_y[0], xkr.right, tie_y[1])
    x = xkr.strip(0)
    rect(cell, 'Metal1', x - 0.08, tie_y[1] - 0.1, x + 0.08, xep.top)
    rect(cell, 'NWell', 0.3, tie_y[0] - 0.62, xkr.right + 0.62, xep.top + 0.62)
    stack(cell, 'Metal1', 'Metal3', LONG_X - 1.3, sum(tie_y) / 2)
    port('VREF', LONG_X - 1.3, sum(tie_y) / 2 + 0.3)
    for row, x, y in ((xkr, KA_X, KA_Y), (xep, EN_X, EN_Y)):
        level = row.y + 0.15
        kit.via(cell, 'Metal1', 'Metal2', row.strip(1), level)
        pad(cell, row.strip(1), level)
        line(cell, 'Metal2', row.strip(1), x, level)
        kit.via(cell, 'Metal2', 'Metal3', x, level)
        trunk(cell, x, y, level, 0.6)
        kit.via(cell, 'Metal2', 'Metal3', x, y)

    # VDD WELL
    # XKP (KB) under XKO (IBIAS); gates on KB, joined to XKP's drain at the right end
    xkp, xko, kb_y = pair(cell, VDD_WELL_Y)
    contact_x = xkp.strip(1) - 0.73
    kit.via(cell, 'GatPoly', 'Metal1', contact_x, kb_y)
    x = xkp.strip(1)
    rect(cell, 'Metal1', contact_x - 0.15, kb_y - 0.15, x + 0.08, kb_y + 0.15)
    rect(cell, 'Metal1', x - 0.08, xkp.y, x + 0.08, kb_y + 0.15)
    vdd_rail = (xko.top + 1.0, xko.top + 2.0)
    tap(cell, 'ntap1', LONG_X - 1.8, vdd_rail[0], xko.right, vdd_rail[1])
    x = xkp.strip(0)
    rect(cell, 'Metal1', x - 0.08, xkp.y, x + 0.08, vdd_rail[0] + 0.1)
    rect(cell, 'NWell', 0.3, xkp.y - 0.62, xko.right + 0.62, vdd_rail[1] + 0.62)
    ports['VDD'] = ('Metal1', (LONG_X - 1.8, vdd_rail[0], LONG_X - 0.8, vdd_rail[1]))
    level = xkp.y + 0.15
    kit.via(cell, 'Metal1', 'Metal2', xkp.strip(1), level)
    line(cell, 'Metal2', xkp.strip(1), KB_X, level)
    kit.via(cell, 'Metal2', 'Metal3', KB_X, level)
    trunk(cell, KB_X, KB_Y, level, 0.6)
    kit.via(cell, 'Metal2', 'Metal3', KB_X, KB_Y)
    level = xko.y + 0.15
    kit.via(cell, 'Metal1', 'Metal2', xko.strip(1), level)
    pad(cell, xko.strip(1), level)
    line(cell, 'Metal2', xko.strip(1), IBIAS_X, level)
    kit.via(cell, 'Metal2', 'Metal3', IBIAS_X, level)
    port('IBIAS', IBIAS_X, level + 0.3)

    # THICK OXIDE OVER THE WHOLE BLOCK
    rect(cell, 'ThickGateOx', 0.0, 0.0, RIGHT, vdd_rail[1] + 0.9)
    return cell, ports


def picture(gds, png):
    """The cell 800 pixels wide, as tall as its shape asks."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    margin = 0.03 * box.width()
    box = kit.db.DBox(box.left - margin, box.bottom - 3 * margin, box.right + margin, box.top + margin)
    height = min(640, round(800 * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, 800, height)


def main():
    kit.main('standby', draw, show=picture)


if __name__ == '__main__':
    main()
