import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import db, rect  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Drawn in working coordinates, then moved so the boundary's lower-left corner is the origin
BOUNDARY = (-0.5, -45.5, 133.9, 15.5)


def size(value):
    return f'{round(value, 3):g}u'


class Row:
    """One kit MOS PCell; its diffusion strips and gates are numbered from the left."""

    def __init__(self, cell, device, length, finger, fingers, x, y):
        self.cell, self.length, self.finger = cell, length, finger
        self.pitch = length + 0.38
        self.x, self.y = x, y
        self.right = x + fingers * self.pitch + 0.3
        self.top = y + finger
        pcell = kit.pcell(cell.layout(), device, w=size(finger * fingers), l=size(length), ng=str(fingers))
        kit.place(cell, pcell, x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x + 0.34 + index * self.pitch + self.length / 2


def stack(cell, bottom, top, x, y, columns=1, rows=1):
    """A via stack with a pad on each metal between its ends (the kit's single-via pads are under minimum area)."""
    kit.via(cell, bottom, top, x, y, columns, rows)
    names = list(kit.METALS)
    inner = names[names.index(bottom) + 1:names.index(top)] if bottom in names else []
    for name in inner:
        rect(cell, name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def strap(row, gates, side, reach=(), contacts=True):
    """Poly strap over the gates' ends on one side, a contact on each gate and a Metal1 bar; returns the bar's y."""
    cell = row.cell
    if side == 'bottom':
        end, near, far = row.y - 0.18, row.y - 0.48, row.y - 0.98
    else:
        end, near, far = row.top + 0.18, row.top + 0.48, row.top + 0.98
    middle = (near + far) / 2
    centres = [row.gate(index) for index in gates]
    half = row.length / 2
    for x in centres:
        rect(cell, 'GatPoly', x - half, end, x + half, far)
    if not contacts:
        return middle
    rect(cell, 'GatPoly', min(centres) - half, near, max(centres) + half, far)
    for x in centres:
        kit.via(cell, 'GatPoly', 'Metal1', x, middle)
    ends = centres + list(reach)
    rect(cell, 'Metal1', min(ends) - 0.2, middle - 0.15, max(ends) + 0.2, middle + 0.15)
    return middle


def tie(row, side):
    """A one-finger dummy: gate and both strips joined on Metal1; returns the bar's y."""
    middle = strap(row, [0], side)
    edge = row.y if side == 'bottom' else row.top
    for index in (0, 1):
        x = row.strip(index)
        rect(row.cell, 'Metal1', x - 0.08, edge, x + 0.08, middle)
    rect(row.cell, 'Metal1', row.strip(0) - 0.08, middle - 0.15, row.strip(1) + 0.08, middle + 0.15)
    return middle


def band(cell, y1, y2, strips, x1=None, x2=None):
    """A Metal2 bus over a row, with a via on each listed strip."""
    rows = 2 if y2 - y1 >= 0.9 else 1
    for x in strips:
        kit.via(cell, 'Metal1', 'Metal2', x, (y1 + y2) / 2, 1, rows)
    left = min(strips + ([x1] if x1 is not None else [])) - 0.3
    right = max(strips + ([x2] if x2 is not None else [])) + 0.3
    rect(cell, 'Metal2', left, y1, right, y2)


def trunk(cell, x, y1, y2, width=0.6, drops=()):
    """A vertical Metal3 wire with vias down to the Metal2 buses it meets at the listed heights."""
    rect(cell, 'Metal3', x - width / 2, y1, x + width / 2, y2)
    for y in drops:
        kit.via(cell, 'Metal2', 'Metal3', x, y, 2, 1)


def tap(cell, kind, x1, y1, x2, y2):
    """A substrate (ptap1) or well (ntap1) tie strip, its whole area covered in Metal1."""
    kit.place(cell, kit.pcell(cell.layout(), kind, w=size(x2 - x1), l=size(y2 - y1)), x1, y1)
    rect(cell, 'Metal1', x1, y1, x2, y2)


def rail_vias(cell, x1, x2, y, step=4.0):
    x = x1
    while x <= x2:
        kit.via(cell, 'Metal1', 'Metal2', x, y, 4, 1)
        x += step


def draw(layout):
    cell = layout.create_cell('ota')
    left, bottom, right, top = BOUNDARY

    # INPUT PAIR
    # Units of two fingers around a shared drain, ABBAABBA (M1 = A, M2 = B), TAIL on every even strip
    pair = Row(cell, 'nmosHV', 2, 10, 16, 5.18, 0)
    pair_dummies = [Row(cell, 'nmosHV', 2, 10, 1, x, 0) for x in (2.2, pair.right + 0.3)]
    pair_a = [0, 1, 6, 7, 8, 9, 14, 15]
    pair_b = [2, 3, 4, 5, 10, 11, 12, 13]
    pair_fa = [pair.strip(i) for i in (1, 7, 9, 15)]
    pair_fb = [pair.strip(i) for i in (3, 5, 11, 13)]
    centre = pair.strip(8)
    inp_bar = strap(pair, pair_a, 'bottom', reach=[centre])
    inn_bar = strap(pair, pair_b, 'top', reach=[centre])
    band(cell, 1.5, 2.5, [pair.strip(i) for i in range(0, 17, 2)])
    for dummy in pair_dummies:
        bar = tie(dummy, 'top')
        x = dummy.gate(0)
        rect(cell, 'Metal1', x - 0.15, bar, x + 0.15, 12.2)

    # TAIL
    # 20 fingers of 2u/4u in two rows sharing one gate strap; odd strips TAIL, even strips VSS
    tail_upper = Row(cell, 'nmosHV', 4, 2, 10, 2.32, -4.5)
    tail_lower = Row(cell, 'nmosHV', 4, 2, 10, 2.32, -7.96)
    vbn_x = 8.0
    vbn_bar = strap(tail_upper, range(10), 'bottom', reach=[vbn_x])
    strap(tail_lower, range(10), 'top', contacts=False)
    odd = [tail_upper.strip(i) for i in range(1, 11, 2)]
    even = [tail_upper.strip(i) for i in range(0, 11, 2)]
    band(cell, -3.3, -2.7, odd)
    band(cell, -4.3, -3.7, even + [0.5, 48.24])
    band(cell, -6.76, -6.16, even + [0.5, 48.24])
    band(cell, -7.76, -7.16, odd)
    for x in (tail_upper.strip(3), tail_upper.strip(7)):
        trunk(cell, x, -7.76, 2.5, drops=[2.0, -3.0, -7.46])

    # SUBSTRATE TIES AROUND THE PAIR AND TAIL
    tap(cell, 'ptap1', 0, -43.0, 1, 11.5)
    tap(cell, 'ptap1', 0, 12.0, 48.74, 13.0)
    tap(cell, 'ptap1', 47.74, -10.0, 48.74, 11.5)
    tap(cell, 'ptap1', 1.5, -10.0, 47.24, -9.0)
    rect(cell, 'Metal1', 0, 11.5, 1, 12.0)
    rect(cell, 'Metal1', 47.74, 11.5, 48.74, 12.0)
    rect(cell, 'Metal1', 1, -10.0, 1.5, -9.0)
    rect(cell, 'Metal1', 47.24, -10.0, 47.74, -9.0)
    rect(cell, 'Metal1', 0, -43.5, 1, -43.0)

    # FOLD SOURCES
    # M3 (A) and M4 (B) finger by finger, ABBAABBAABBA: drain, VDD, drain ... strips
    fold = Row(cell, 'pmosHV', 4, 13, 12, 58.18, -1.5)
    fold_dummies = [Row(cell, 'pmosHV', 4, 13, 1, x, -1.5) for x in (53.2, fold.right + 0.3)]
    vbp_x = 95.0
    vbp_bar = strap(fold, range(12), 'bottom', reach=[vbp_x])
    fold_fa = [fold.strip(i) for i in range(0, 13, 4)]
    fold_fb = [fold.strip(i) for i in range(2, 13, 4)]
    fold_vdd = [fold.strip(i) for i in range(1, 13, 2)]
    band(cell, 9.5, 10.5, fold_vdd)
    for x in fold_vdd[::2] + [fold_vdd[-1]]:
        rect(cell, 'Metal2', x - 0.3, 10.5, x + 0.3, 13.0)
    for dummy in fold_dummies:
        bar = tie(dummy, 'top')
        x = dummy.gate(0)
        rect(cell, 'Metal1', x - 0.15, bar, x + 0.15, 13.4)

    # PMOS CASCODES
    cascode_a = Row(cell, 'pmosHV', 1, 9, 4, 117.52, 0)
    cascode_b = Row(cell, 'pmosHV', 1, 9, 4, 124.84, 0)
    vbpc_x = 116.77
    vbpc_bar = strap(cascode_a, range(4), 'bottom', reach=[vbpc_x, cascode_b.gate(3)])
    strap(cascode_b, range(4), 'bottom')
    xa_x = cascode_a.strip(2)
    out_x = 127.73
    band(cell, 1.5, 2.5, [cascode_a.strip(1), cascode_a.strip(3)])
    band(cell, 1.5, 2.5, [cascode_b.strip(1), cascode_b.strip(3)])

    # FOLD NODES
    band(cell, 5.5, 6.5, pair_fa + fold_fa + [cascode_a.strip(i) for i in (0, 2, 4)])
    band(cell, 7.5, 8.5, pair_fb + fold_fb + [cascode_b.strip(i) for i in (0, 2, 4)])

    # WELL
    rect(cell, 'NWell', 50.3, -4.9, 133.56, 14.9)
    rect(cell, 'pSD', 52.6, -2.78, 131.3, 12.78)
    tap(cell, 'ntap1', 51.0, 13.2, 132.86, 14.2)
    tap(cell, 'ntap1', 51.0, -4.2, 132.86, -3.2)
    tap(cell, 'ntap1', 51.0, -1.2, 52.0, 11.2)
    tap(cell, 'ntap1', 131.86, -1.2, 132.86, 11.2)
    for x1, x2 in ((51.0, 52.0), (131.86, 132.86)):
        rect(cell, 'Metal1', x1, -3.2, x2, -1.2)
        rect(cell, 'Metal1', x1, 11.2, x2, 13.2)

    # NMOS CASCODES
    cascode_c = Row(cell, 'nmosHV', 2, 12, 2, 117.9, -20.3)
    cascode_d = Row(cell, 'nmosHV', 2, 12, 2, 125.2, -20.3)
    vbnc_x = 129.5
    vbnc_bar = strap(cascode_c, [0, 1], 'bottom', reach=[cascode_d.gate(1)])
    strap(cascode_d, [0, 1], 'bottom', reach=[vbnc_x])
    band(cell, -9.8, -8.8, [cascode_c.strip(1)])
    band(cell, -9.8, -8.8, [cascode_d.strip(1)], out_x - 0.25, out_x + 0.25)
    band(cell, -19.8, -18.8, [cascode_c.strip(0), cascode_c.strip(2)])
    band(cell, -19.8, -18.8, [cascode_d.strip(0), cascode_d.strip(2)])

    # MIRROR
    # M9 (A) and M10 (B) as two 3u fingers each, ABBA about the middle drain: YA, VSS, YB, VSS, YA
    mirror = Row(cell, 'nmosHV', 4, 3, 4, 107.98, -26.0)
    mirror_dummies = [Row(cell, 'nmosHV', 4, 3, 1, x, -26.0) for x in (103.0, mirror.right + 0.3)]
    xa_bar = strap(mirror, range(4), 'top', reach=[xa_x])
    dummy_strips = []
    for dummy in mirror_dummies:
        tie(dummy, 'bottom')
        dummy_strips += [dummy.strip(0), dummy.strip(1)]
    ya_x, yb_x = 118.5, 126.0
    band(cell, -25.8, -25.2, [mirror.strip(1), mirror.strip(3)] + dummy_strips + [101.5, 132.5])
    band(cell, -24.8, -24.2, [mirror.strip(2)], x2=yb_x + 0.3)
    band(cell, -23.8, -23.2, [mirror.strip(0), mirror.strip(4)])

    # SUBSTRATE TIES AROUND THE CASCODES AND MIRROR
    tap(cell, 'ptap1', 101.0, -7.1, 133.0, -6.1)
    tap(cell, 'ptap1', 101.0, -43.0, 102.0, -7.6)
    tap(cell, 'ptap1', 132.0, -43.0, 133.0, -7.6)
    for x1, x2 in ((101.0, 102.0), (132.0, 133.0)):
        rect(cell, 'Metal1', x1, -7.6, x2, -7.1)
        rect(cell, 'Metal1', x1, -43.5, x2, -43.0)

    # INNER NETS
    trunk(cell, xa_x, xa_bar - 0.3, 2.3, drops=[2.0, -9.3])
    stack(cell, 'Metal1', 'Metal3', xa_x, xa_bar)
    trunk(cell, ya_x, -23.8, -19.0, drops=[-23.5, -19.3])
    trunk(cell, yb_x, -24.8, -19.0, drops=[-24.5, -19.3])

    # LOAD CAPACITOR
    # cap_cmim: bottom plate (Metal5) on VSS through a tab to the rail, top plate on OUT in TopMetal1
    kit.place(cell, kit.pcell(layout, 'cmim', w='36.45u', l='36.45u'), 50.6, -42.05)
    rect(cell, 'Metal5', 55.0, -44.8, 82.0, -42.0)
    for index in range(9):
        kit.via(cell, 'Metal2', 'Metal5', 56.0 + 3 * index, -44.0, 2, 2)
    rect(cell, 'TopMetal1', 86.5, -7.6, 128.6, -5.6)
    kit.via(cell, 'Metal3', 'TopMetal1', out_x, -6.6, 2, 2)

    # RAILS
    tap(cell, 'ptap1', 0, -44.5, 133.0, -43.5)
    rect(cell, 'Metal2', left, bottom, right, -43.0)
    rail_vias(cell, 1.5, 131.5, -44.0)
    rect(cell, 'Metal2', 50.5, 13.0, right, top)
    rail_vias(cell, 52.0, 131.5, 13.7)

    # PORT WIRES
    trunk(cell, out_x, -9.6, top, 1.0, drops=[-9.3, 2.0])
    trunk(cell, centre, inn_bar - 0.3, top, 1.0)
    stack(cell, 'Metal1', 'Metal3', centre, inn_bar)
    for x in (centre - 2.5, centre + 2.5):
        trunk(cell, x, 12.2, top, 1.0)
        stack(cell, 'Metal1', 'Metal3', x, 12.5)
    for x, bar in ((centre, inp_bar), (vbn_x, vbn_bar), (vbp_x, vbp_bar), (vbpc_x, vbpc_bar), (vbnc_x, vbnc_bar)):
        trunk(cell, x, bottom, bar + 0.3, 1.0)
        stack(cell, 'Metal1', 'Metal3', x, bar)

    # THICK OXIDE OVER THE WHOLE BLOCK
    rect(cell, 'ThickGateOx', left, bottom, right, top)

    cell.transform(db.Trans(round(-left * kit.UM), round(-bottom * kit.UM)))

    def edge(x, y1, y2, metal='Metal3', width=1.0):
        return (metal, (round(x - width / 2 - left, 3), round(y1 - bottom, 3),
                        round(x + width / 2 - left, 3), round(y2 - bottom, 3)))

    pins = {
        'INN': edge(centre, top - 2.0, top),
        'OUT': edge(out_x, top - 2.0, top),
        'INP': edge(centre, bottom, bottom + 2.0),
        'VBN': edge(vbn_x, bottom, bottom + 2.0),
        'VBP': edge(vbp_x, bottom, bottom + 2.0),
        'VBPC': edge(vbpc_x, bottom, bottom + 2.0),
        'VBNC': edge(vbnc_x, bottom, bottom + 2.0),
        'VSS': edge(left + 1.0, bottom, -43.0, 'Metal2', 2.0),
        'VDD': edge(right - 1.0, 13.0, top, 'Metal2', 2.0),
    }
    return cell, pins


if __name__ == '__main__':
    layout = kit.new_layout()
    cell, pins = draw(layout)
    kit.label_pins(cell, pins)
    kit.write(layout, cell, os.path.join(ROOT, 'build', 'gds', 'ota.gds'))
