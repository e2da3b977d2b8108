import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

UNIT = 21.03            # cmim side, um
PLATE = 0.435           # TopMetal1 plate inset from the MIM edge
MARGIN = 0.6            # Metal5 bottom plate beyond the MIM edge
GAP = 2.2               # MIM to MIM
PITCH = UNIT + GAP
COLUMNS, ROWS = 7, 5
CENTRE = (3, 2)
STRAP = 2.0             # TopMetal2 top-plate route
LEFT = MARGIN           # MIM of column 0
BOTTOM = 3.5            # MIM of row 0, above the pin stacks
PIN = 2.0


def role(column, row):
    if (column, row) == CENTRE:
        return 'C1'
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return 'dummy'
    if abs(column - CENTRE[0]) + abs(row - CENTRE[1]) == 1:
        return 'dummy'
    return 'C10'


def corner(column, row):
    return LEFT + column * PITCH, BOTTOM + row * PITCH


def middle(column, row):
    x, y = corner(column, row)
    return x + UNIT / 2, y + UNIT / 2


def top_via1(cell, x, y):
    """TopVia1 centred at (x, y) with its Metal5 and TopMetal1 landing."""
    kit.rect(cell, 'TopVia1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    kit.rect(cell, 'Metal5', x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    kit.rect(cell, 'TopMetal1', x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def via4(cell, x, y):
    kit.rect(cell, 'Via4', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.rect(cell, 'Metal5', x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    kit.rect(cell, 'Metal4', x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def dummy_bridge(cell, first, second):
    """Join two neighbouring dummies: Metal5 across the gap, TopMetal1 across it with a TopVia1."""
    (c1, r1), (c2, r2) = sorted([first, second])
    x1, y1 = corner(c1, r1)
    if r1 == r2:
        kit.rect(cell, 'Metal5', x1 + UNIT, y1 - MARGIN, x1 + PITCH, y1 + UNIT + MARGIN)
        y = y1 + UNIT / 2
        kit.rect(cell, 'TopMetal1', x1 + UNIT - PLATE, y - 2, x1 + PITCH + PLATE, y + 2)
        top_via1(cell, x1 + UNIT + GAP / 2, y)
    else:
        kit.rect(cell, 'Metal5', x1 - MARGIN, y1 + UNIT, x1 + UNIT + MARGIN, y1 + PITCH)
        x = x1 + UNIT / 2
        kit.rect(cell, 'TopMetal1', x - 2, y1 + UNIT - PLATE, x + 2, y1 + PITCH + PLATE)
        top_via1(cell, x, y1 + UNIT + GAP / 2)


def draw(layout):
    cell = layout.create_cell('cap_array')
    unit = kit.pcell(layout, 'cmim', w=f'{UNIT}u', l=f'{UNIT}u')
    for column in range(COLUMNS):
        for row in range(ROWS):
            kit.place(cell, unit, *corner(column, row))
    c0, r0 = CENTRE

    # RING OF DUMMIES
    ring = [(c, 0) for c in range(COLUMNS)] + [(COLUMNS - 1, r) for r in range(1, ROWS)]
    ring += [(c, ROWS - 1) for c in range(COLUMNS - 2, -1, -1)] + [(0, r) for r in range(ROWS - 2, 0, -1)]
    for first, second in zip(ring, ring[1:] + ring[:1]):
        dummy_bridge(cell, first, second)

    # DUMMIES ABOVE AND BELOW C1
    # Joined to the ring across the whole gap, so C1's route crosses VSS there.
    for lower in ((c0, 0), (c0, r0 + 1)):
        x, y = corner(*lower)
        kit.rect(cell, 'Metal5', x - MARGIN, y + UNIT, x + UNIT + MARGIN, y + PITCH)
        kit.rect(cell, 'TopMetal1', x + PLATE, y + UNIT - PLATE, x + UNIT - PLATE, y + PITCH + PLATE)
        for offset in (3, UNIT - 3):
            top_via1(cell, x + offset, y + UNIT + GAP / 2)

    # DUMMIES LEFT AND RIGHT OF C1
    # Surrounded by C10 units: the top plate drops to Metal5 on the outer side, and
    # Metal4 under the next C10 unit carries VSS to the ring.
    for side in (-1, 1):
        column = c0 + side
        x, y = corner(column, r0)
        edge = x if side < 0 else x + UNIT
        ym = y + UNIT / 2
        via = edge + side * 0.31
        kit.rect(cell, 'TopVia1', via - 0.21, ym - 0.21, via + 0.21, ym + 0.21)
        kit.rect(cell, 'Metal5', edge, ym - 0.31, edge + side * 0.62, ym + 0.31)
        kit.rect(cell, 'TopMetal1', edge - side * (PLATE + 1), ym - 1, edge + side * 0.94, ym + 1)
        ring_edge = corner(0 if side < 0 else COLUMNS - 1, r0)[0] + (UNIT if side < 0 else 0)
        for x_via in (edge + side * 0.3, ring_edge - side * 0.3):
            via4(cell, x_via, ym - 1.5)
        kit.rect(cell, 'Metal4', edge + side * 0.3, ym - 1.8, ring_edge - side * 0.3, ym - 1.2)

    # BOTTOM PLATES ON COM
    # C1 reaches its four diagonal C10 units through Metal4 under the gap crossings,
    # away from every top-plate route.
    x, y = corner(c0, r0)
    for sx, sy in ((-1, -1), (1, -1), (-1, 1), (1, 1)):
        near_x = x - 0.3 if sx < 0 else x + UNIT + 0.3
        near_y = y - 0.3 if sy < 0 else y + UNIT + 0.3
        far_x, far_y = near_x + sx * (GAP - 0.6), near_y + sy * (GAP - 0.6)
        via4(cell, near_x, near_y)
        via4(cell, far_x, far_y)
        kit.rect(cell, 'Metal4', near_x, near_y - 0.3, far_x, near_y + 0.3)
        kit.rect(cell, 'Metal4', far_x - 0.3, near_y, far_x + 0.3, far_y)
    # Links within each side's C10 group, clear of the straps. Metal5 across the gaps
    # would add 0.8 fF from C10's plate edges to COM, which C1 does not see.
    for column, row in ((1, 1), (1, 3), (4, 1), (4, 3)):
        xa, ya = corner(column, row)
        ym = ya + UNIT / 2
        via4(cell, xa + UNIT + 0.3, ym)
        via4(cell, xa + PITCH - 0.3, ym)
        kit.rect(cell, 'Metal4', xa + UNIT + 0.3, ym - 0.3, xa + PITCH - 0.3, ym + 0.3)
    for column, outer in ((1, -1), (5, 1)):
        for row in (1, 2):
            xa, ya = corner(column, row)
            xm = xa + 3 if outer < 0 else xa + UNIT - 3
            via4(cell, xm, ya + UNIT + 0.3)
            via4(cell, xm, ya + PITCH - 0.3)
            kit.rect(cell, 'Metal4', xm - 0.3, ya + UNIT + 0.3, xm + 0.3, ya + PITCH - 0.3)

    # TOP-PLATE ROUTES
    # One TopMetal2 strap down the middle of every column with active units, two
    # TopVia2 on each active unit; C10's straps meet over the top ring.
    pins = {}
    for column in range(1, COLUMNS - 1):
        xm = middle(column, 0)[0]
        for row in range(1, ROWS - 1):
            if role(column, row) != 'dummy':
                ym = middle(column, row)[1]
                for dy in (-0.98, 0.98):
                    kit.rect(cell, 'TopVia2', xm - 0.45, ym + dy - 0.45, xm + 0.45, ym + dy + 0.45)
        if column == c0:
            kit.rect(cell, 'TopMetal2', xm - STRAP / 2, 0, xm + STRAP / 2, middle(column, r0 + 1)[1])
        else:
            low = 0 if column == c0 + 1 else middle(column, 0)[1]
            kit.rect(cell, 'TopMetal2', xm - STRAP / 2, low, xm + STRAP / 2, middle(column, ROWS - 1)[1] + STRAP / 2)
    y_bus = middle(0, ROWS - 1)[1]
    kit.rect(cell, 'TopMetal2', middle(1, 0)[0] - STRAP / 2, y_bus - STRAP / 2,
             middle(COLUMNS - 2, 0)[0] + STRAP / 2, y_bus + STRAP / 2)

    # PINS ON THE BOTTOM EDGE
    for name, column in (('C1', c0), ('C10', c0 + 1)):
        xm = middle(column, 0)[0]
        kit.via(cell, 'Metal3', 'TopMetal2', xm, PIN / 2, 2, 2)
        pins[name] = ('Metal3', (xm - PIN / 2, 0, xm + PIN / 2, PIN))
    x_com = middle(c0 - 1, 0)[0] - 6
    via4(cell, x_com, BOTTOM + PITCH - 0.3)
    kit.rect(cell, 'Metal4', x_com - 0.3, PIN / 2, x_com + 0.3, BOTTOM + PITCH - 0.3)
    kit.via(cell, 'Metal3', 'Metal4', x_com, PIN / 2, 2, 2)
    pins['COM'] = ('Metal3', (x_com - PIN / 2, 0, x_com + PIN / 2, PIN))
    x_vss = middle(c0 - 2, 0)[0]
    kit.rect(cell, 'Metal5', x_vss - 1, PIN / 2, x_vss + 1, BOTTOM)
    kit.via(cell, 'Metal3', 'Metal5', x_vss, PIN / 2, 2, 2)
    pins['VSS'] = ('Metal3', (x_vss - PIN / 2, 0, x_vss + PIN / 2, PIN))
    for name, (metal, box) in pins.items():
        kit.rect(cell, metal, *box)
    return cell, pins


if __name__ == '__main__':
    layout = kit.new_layout()
    cell, pins = draw(layout)
    kit.label_pins(cell, pins)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit.write(layout, cell, os.path.join(root, 'build', 'gds', 'cap_array.gds'))
