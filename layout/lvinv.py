"""The VDDD-domain inverter in front of the reset and S/H shifters: the NMOS below, the
PMOS above in its well, one gate poly between them contacted on the left (A, Metal2),
the drains joined on Metal1 and out to the right (Y, Metal2); VSS and VDDD on Metal1
rails over the substrate and well ties. Writes build/gds/lvinv.gds; with --png also
doc/lvinv_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import rect  # noqa: E402

LEFT, RIGHT = -1.2, 1.6     # the cell's edges
PMOS_Y = 2.0                # PMOS diffusion above the NMOS's (0 to 0.74)
GATE_Y = 1.3                # gate contact and the pins' line, between the two
SOURCE_X, DRAIN_X = 0.15, 0.66
VSS_RAIL = (-1.6, -0.6)
VDDD_RAIL = (3.8, 4.8)


def draw(layout):
    cell = layout.create_cell('lvinv')
    kit.place(cell, kit.pcell(layout, 'nmos', w='0.74u', l='0.13u', ng='1'), 0, 0)
    kit.place(cell, kit.pcell(layout, 'pmos', w='1.12u', l='0.13u', ng='1'), 0, PMOS_Y)

    # gate: one poly from NMOS to PMOS, a strap out to the contact on the left
    rect(cell, 'GatPoly', 0.34, 0.92, 0.47, PMOS_Y - 0.18)
    rect(cell, 'GatPoly', -0.6, GATE_Y - 0.15, 0.47, GATE_Y + 0.15)
    kit.via(cell, 'GatPoly', 'Metal1', -0.45, GATE_Y)
    kit.via(cell, 'Metal1', 'Metal2', -0.45, GATE_Y)
    rect(cell, 'Metal1', -0.6, GATE_Y - 0.15, -0.3, GATE_Y + 0.15)
    rect(cell, 'Metal2', LEFT, GATE_Y - 0.15, -0.3, GATE_Y + 0.15)

    # output: both drains on one Metal1 strip
    rect(cell, 'Metal1', DRAIN_X - 0.08, 0, DRAIN_X + 0.08, PMOS_Y + 1.12)
    kit.via(cell, 'Metal1', 'Metal2', DRAIN_X, GATE_Y)
    rect(cell, 'Metal2', DRAIN_X - 0.145, GATE_Y - 0.15, RIGHT, GATE_Y + 0.15)

    # substrate tie and VSS rail below, well tie and VDDD rail above
    width = f'{RIGHT - LEFT:g}u'
    kit.place(cell, kit.pcell(layout, 'ptap1', w=width, l='1u'), LEFT, VSS_RAIL[0])
    rect(cell, 'Metal1', LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    rect(cell, 'Metal1', SOURCE_X - 0.08, VSS_RAIL[1], SOURCE_X + 0.08, 0.74)
    kit.place(cell, kit.pcell(layout, 'ntap1', w=width, l='1u'), LEFT, VDDD_RAIL[0])
    rect(cell, 'Metal1', LEFT, VDDD_RAIL[0], RIGHT, VDDD_RAIL[1])
    rect(cell, 'Metal1', SOURCE_X - 0.08, PMOS_Y, SOURCE_X + 0.08, VDDD_RAIL[0])
    rect(cell, 'NWell', LEFT - 0.24, PMOS_Y - 0.31, RIGHT + 0.24, VDDD_RAIL[1] + 0.24)

    pins = {
        'A': ('Metal2', (LEFT, GATE_Y - 0.15, LEFT + 0.4, GATE_Y + 0.15)),
        'Y': ('Metal2', (RIGHT - 0.4, GATE_Y - 0.15, RIGHT, GATE_Y + 0.15)),
        'VSS': ('Metal1', (LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])),
        'VDDD': ('Metal1', (LEFT, VDDD_RAIL[0], RIGHT, VDDD_RAIL[1])),
    }
    return cell, pins


def main():
    kit.main('lvinv', draw)


if __name__ == '__main__':
    main()
