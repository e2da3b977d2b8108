"""The driver rail, drawn as one cell: the transistors in the lower left (NMOS row with the
error amplifier's pair, tail and clamp; PMOS row above it in one well with the mirror,
the pass diode and the pass), the divider's rhigh segments in a column to their right,
the four decoupling MIMs on the right and the feed-forward MIM under the divider. The
divider's top (SENSE) and its tap (FB) sit at the column's bottom next to the pair; FB
runs on Metal2 from the pair's gate bar to the column, just above the VSS rail. VDRV
leaves the pass on Metal4 over the column to the MIMs' top plates. Every port leaves on
a stub at the bottom edge. Writes build/gds/vdrv.gds; with --png also
doc/vdrv_layout.png."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import rect  # noqa: E402
from ota import Row, band, stack, strap, tap, tie, trunk  # noqa: E402

BOTTOM = -18.0              # the edge where the ports leave
PMOS_Y = 8.0                # PMOS row above the NMOS row (y 0 to 2.4)
VDD_RAIL = (15.0, 16.0)     # well tie over the PMOS row
VSS_RAIL = (-3.0, -2.0)     # substrate tie under the NMOS row and the divider
FB_Y = -1.6                 # FB on Metal2 between the gate bars and the VSS rail
VDRV_Y = 10.5               # VDRV on Metal4 from the pass to the MIMs

# DIVIDER
# R1 (SENSE to FB) 603 um and R2 (FB to VSS) 1691 um of 0.5 um rhigh as 6 and 17 series
# segments of nearly one length (6 x 100.5, 16 x 99.47 and one of 99.48 um on the 5 nm
# grid), so that the segments' end resistance adds to both in the same proportion; a
# dummy segment at each end, as long as its neighbour
R1_LENGTHS = [100.5] * 6
R2_LENGTHS = [99.47] * 16 + [99.48]
COLUMN_X, SEGMENT_PITCH = 28.0, 1.5
SEGMENT_Y = 1.0             # bodies from here up; heads 0.15 to 0.41 um beyond

# DECOUPLING
MIM_X, MIM_PITCH = 66.0, 52.0
FEED_FORWARD = (32.0, -16.0)


def segment(cell, x, length):
    """One rhigh segment from SEGMENT_Y up; returns the centres of its bottom and top heads."""
    device = kit.pcell(cell.layout(), 'rhigh', w='0.5u', l=f'{length:g}u', b='0')
    kit.place(cell, device, x, SEGMENT_Y)
    return (x + 0.25, SEGMENT_Y - 0.28), (x + 0.25, SEGMENT_Y + length + 0.28)


def link(cell, a, b):
    """Metal1 between two heads at one height."""
    rect(cell, 'Metal1', min(a[0], b[0]) - 0.23, a[1] - 0.13, max(a[0], b[0]) + 0.23, a[1] + 0.13)


def draw(layout):
    cell = layout.create_cell('vdrv')
    ports = {}

    def port(name, metal, x, width=1.0):
        ports[name] = (metal, (x - width / 2, BOTTOM, x + width / 2, BOTTOM + 2.0))

    # NMOS ROW
    # pair XM1 (A) / XM2 (B) as two 2 um fingers each, ABBA around D, TAIL between:
    # strips M, TAIL, D, TAIL, M; a dummy finger at each end on VSS
    pair = Row(cell, 'nmosHV', 2, 2, 4, 2.98, 0)
    dummies = [Row(cell, 'nmosHV', 2, 2, 1, x, 0) for x in (0.0, pair.right + 0.3)]
    fb_bar = strap(pair, [0, 3], 'bottom')
    vref_bar = strap(pair, [1, 2], 'top')
    for dummy in dummies:
        bar = tie(dummy, 'bottom')
        x = dummy.gate(0)
        rect(cell, 'Metal1', x - 0.15, VSS_RAIL[1], x + 0.15, bar)
    tail = Row(cell, 'nmosHV', 4, 2, 1, 17.0, 0)
    vbn_bar = strap(tail, [0], 'bottom')
    rect(cell, 'Metal1', tail.strip(1) - 0.08, VSS_RAIL[1], tail.strip(1) + 0.08, 0)
    band(cell, 0.1, 0.5, [pair.strip(1), pair.strip(3), tail.strip(0)])
    # clamp XNB as two 4.8 um fingers: drain (the middle strip) and gates on VDD, the outer
    # strips on VDRV
    clamp = Row(cell, 'nmosHV', 0.6, 4.8, 2, 23.0, 0)
    clamp_bar = strap(clamp, [0, 1], 'top', reach=[clamp.strip(1)])
    rect(cell, 'Metal1', clamp.strip(1) - 0.08, clamp.top, clamp.strip(1) + 0.08, clamp_bar)

    # PMOS ROW
    # mirror XM3 (A) / XM4 (B) as two 1 um fingers each, ABBA: strips M, VDD, D, VDD, M;
    # every gate on M; a dummy finger at each end on VDD
    mirror = Row(cell, 'pmosHV', 2, 1, 4, 2.98, PMOS_Y)
    mirror_dummies = [Row(cell, 'pmosHV', 2, 1, 1, x, PMOS_Y) for x in (0.0, mirror.right + 0.3)]
    m_bar = strap(mirror, range(4), 'bottom', reach=[mirror.strip(0), mirror.strip(4)])
    for index in (0, 4):
        x = mirror.strip(index)
        rect(cell, 'Metal1', x - 0.08, m_bar, x + 0.08, PMOS_Y)
    for dummy in mirror_dummies:
        bar = tie(dummy, 'top')
        x = dummy.gate(0)
        rect(cell, 'Metal1', x - 0.15, bar, x + 0.15, VDD_RAIL[0])
    for index in (1, 3):
        x = mirror.strip(index)
        rect(cell, 'Metal1', x - 0.08, mirror.top, x + 0.08, VDD_RAIL[0])
    # pass diode XPD and pass XP (two 5 um fingers: VDD, VDRV, VDD), gates on D
    diode = Row(cell, 'pmosHV', 1, 1, 1, 17.0, PMOS_Y)
    passing = Row(cell, 'pmosHV', 1, 5, 2, 19.6, PMOS_Y)
    d_bar = strap(passing, [0, 1], 'bottom', reach=[diode.strip(0)])
    strap(diode, [0], 'bottom')
    rect(cell, 'Metal1', diode.strip(0) - 0.08, d_bar, diode.strip(0) + 0.08, PMOS_Y)
    rect(cell, 'Metal1', diode.strip(1) - 0.08, diode.top, diode.strip(1) + 0.08, VDD_RAIL[0])
    for index in (0, 2):
        x = passing.strip(index)
        rect(cell, 'Metal1', x - 0.08, passing.top, x + 0.08, VDD_RAIL[0])

    # WELL, TIES, THICK OXIDE
    rect(cell, 'NWell', -0.8, PMOS_Y - 2.0, passing.right + 0.7, VDD_RAIL[1] + 0.7)
    tap(cell, 'ntap1', 0.0, VDD_RAIL[0], passing.right, VDD_RAIL[1])
    rect(cell, 'Metal1', passing.right, VDD_RAIL[0], clamp.strip(1) + 0.5, VDD_RAIL[1])
    # the substrate tie in two pieces, so that the thick-oxide marker's edge falls between
    tap(cell, 'ptap1', 0.0, VSS_RAIL[0], 26.0, VSS_RAIL[1])
    tap(cell, 'ptap1', 27.5, VSS_RAIL[0], MIM_X - 4.0, VSS_RAIL[1])
    rect(cell, 'Metal1', 26.0, VSS_RAIL[0], 27.5, VSS_RAIL[1])
    rect(cell, 'ThickGateOx', -1.2, VSS_RAIL[0] - 0.5, 26.7, VDD_RAIL[1] + 1.5)

    # INNER NETS
    # M: the pair's outer strips up to the mirror's
    for index in (0, 4):
        x = pair.strip(index)
        stack(cell, 'Metal1', 'Metal3', x, 1.2)
        stack(cell, 'Metal1', 'Metal3', x, PMOS_Y + 0.5)
        trunk(cell, x, 1.2, PMOS_Y + 0.5)
    # D: the pair's middle strip up to the mirror's, then on Metal2 under the mirror to
    # the pass gates' bar
    d_x = pair.strip(2)
    stack(cell, 'Metal1', 'Metal3', d_x, 1.6)
    stack(cell, 'Metal1', 'Metal3', d_x, PMOS_Y + 0.5)
    trunk(cell, d_x, 1.6, PMOS_Y + 0.5, drops=[m_bar])
    rect(cell, 'Metal2', d_x - 0.3, m_bar - 0.2, diode.strip(0) + 0.3, m_bar + 0.2)
    kit.via(cell, 'Metal1', 'Metal2', diode.strip(0) + 0.05, m_bar)

    # DIVIDER
    # column: dummy, R1 (SENSE at the first segment's bottom), R2, dummy; links
    # alternate top and bottom, so FB is a bottom link and R2 ends at the top
    heads = []
    r1 = len(R1_LENGTHS)
    x = COLUMN_X
    left_dummy = segment(cell, x, R1_LENGTHS[0])
    for length in R1_LENGTHS + R2_LENGTHS:
        x += SEGMENT_PITCH
        heads.append(segment(cell, x, length))
    right_dummy = segment(cell, x + SEGMENT_PITCH, R2_LENGTHS[-1])
    for index in range(len(heads) - 1):
        first = 0 if index < r1 else r1
        side = 1 if (index - first) % 2 == 0 and index != r1 - 1 else 0
        link(cell, heads[index][side], heads[index + 1][side])
    sense = heads[0][0]
    fb = heads[r1 - 1][0]
    r2_end = heads[-1][1]
    # dummies: both heads on VSS (the right one's top with R2's end)
    for bottom, top in (left_dummy, right_dummy):
        rect(cell, 'Metal1', bottom[0] - 0.23, VSS_RAIL[1], bottom[0] + 0.23, bottom[1])
    bottom, top = left_dummy
    rect(cell, 'Metal1', bottom[0] - 1.4, VSS_RAIL[1], bottom[0] - 1.0, top[1] + 0.13)
    link(cell, (bottom[0] - 1.2, top[1]), top)
    link(cell, r2_end, right_dummy[1])

    # DECOUPLING
    # 2 x 2 MIMs of 50 um: bottom plates (Metal5) overlap into one VSS plate, top plates
    # (TopMetal1) joined across the gaps
    mim = kit.pcell(layout, 'cmim', w='50u', l='50u')
    for column in (0, 1):
        for row in (0, 1):
            kit.place(cell, mim, MIM_X + column * MIM_PITCH, row * MIM_PITCH)
    gap = (MIM_X + 50.04, MIM_X + MIM_PITCH - 0.04)
    rect(cell, 'Metal5', MIM_X + 50.0, -0.6, MIM_X + MIM_PITCH, MIM_PITCH + 50.6)
    rect(cell, 'Metal5', MIM_X - 0.6, 50.0, MIM_X + MIM_PITCH + 50.6, MIM_PITCH)
    for y in (5.0, MIM_PITCH + 5.0):
        rect(cell, 'TopMetal1', gap[0] - 1.0, y, gap[1] + 1.0, y + 40.0)
    for x in (MIM_X + 5.0, MIM_X + MIM_PITCH + 5.0):
        rect(cell, 'TopMetal1', x, 50.04 - 1.0, x + 40.0, MIM_PITCH - 0.04 + 1.0)
    # VSS: the substrate rail up to the plate's lower-left corner; R2's end to its upper left
    rect(cell, 'Metal1', MIM_X - 4.0, VSS_RAIL[0], MIM_X - 1.0, VSS_RAIL[1])
    rect(cell, 'Metal5', MIM_X - 3.5, VSS_RAIL[0], MIM_X, 0.0)
    stack(cell, 'Metal1', 'Metal5', MIM_X - 2.5, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
    vss_top = right_dummy[1]
    stack(cell, 'Metal1', 'Metal5', *vss_top)
    rect(cell, 'Metal5', vss_top[0] - 0.3, vss_top[1] - 0.3, MIM_X, vss_top[1] + 0.3)

    # VDRV: the pass's middle strip and the clamp's source on Metal4 to the top plates
    stack(cell, 'Metal1', 'Metal4', passing.strip(1), VDRV_Y)
    stack(cell, 'Metal1', 'Metal4', clamp.strip(0), 2.4)
    stack(cell, 'Metal1', 'Metal4', clamp.strip(2), 2.4)
    rect(cell, 'Metal4', clamp.strip(0) - 0.5, 2.0, clamp.strip(2) + 0.3, 2.8)
    rect(cell, 'Metal4', passing.strip(1) - 0.5, VDRV_Y - 0.5, MIM_X - 2.5, VDRV_Y + 0.5)
    rect(cell, 'Metal4', clamp.strip(0) - 0.5, BOTTOM, clamp.strip(0) + 0.5, VDRV_Y + 0.5)
    stack(cell, 'Metal4', 'TopMetal1', MIM_X - 3.0, VDRV_Y, 2, 2)
    rect(cell, 'TopMetal1', MIM_X - 4.0, VDRV_Y - 1.0, MIM_X + 1.0, VDRV_Y + 1.0)
    port('VDRV', 'Metal4', clamp.strip(0))

    # FEED-FORWARD
    # XCF: top plate on SENSE, bottom plate (a Metal5 tab up to a via stack) on FB
    ff_x, ff_y = FEED_FORWARD
    kit.place(cell, kit.pcell(layout, 'cmim', w='10u', l='10u'), ff_x, ff_y)
    rect(cell, 'Metal5', fb[0] - 1.0, ff_y + 10.6 - 0.5, fb[0] + 1.0, FB_Y + 0.5)

    # FB: the pair's bottom gate bar on Metal2 to the divider's tap and the MIM's tab
    fb_x = pair.strip(2)
    kit.via(cell, 'Metal1', 'Metal2', fb_x, fb_bar)
    rect(cell, 'Metal2', fb_x - 0.2, FB_Y - 0.2, fb_x + 0.2, fb_bar)
    rect(cell, 'Metal2', fb_x - 0.2, FB_Y - 0.2, fb[0] + 0.3, FB_Y + 0.2)
    kit.via(cell, 'Metal1', 'Metal2', fb[0], fb[1])
    rect(cell, 'Metal2', fb[0] - 0.3, FB_Y - 0.2, fb[0] + 0.3, fb[1] + 0.1)
    stack(cell, 'Metal2', 'Metal5', fb[0], FB_Y)

    # SENSE: down from the first segment past the feed-forward MIM's top plate
    sense_y = ff_y + 5.0
    stack(cell, 'Metal1', 'Metal3', *sense)
    trunk(cell, sense[0], BOTTOM, sense[1] + 0.3, 1.0)
    stack(cell, 'Metal3', 'TopMetal1', sense[0], sense_y)
    rect(cell, 'TopMetal1', sense[0] - 1.0, sense_y - 1.0, ff_x + 1.0, sense_y + 1.0)
    port('SENSE', 'Metal3', sense[0])

    # PORT STUBS
    stack(cell, 'Metal1', 'Metal3', pair.gate(1), vref_bar)
    trunk(cell, pair.gate(1), BOTTOM, vref_bar + 0.3, 1.0)
    port('VREF', 'Metal3', pair.gate(1))
    stack(cell, 'Metal1', 'Metal3', tail.gate(0), vbn_bar)
    trunk(cell, tail.gate(0), BOTTOM, vbn_bar + 0.3, 1.0)
    port('VBN', 'Metal3', tail.gate(0))
    vdd_x = clamp.strip(1)
    stack(cell, 'Metal1', 'Metal3', vdd_x, 1.2)
    stack(cell, 'Metal1', 'Metal3', vdd_x, sum(VDD_RAIL) / 2)
    trunk(cell, vdd_x, BOTTOM, sum(VDD_RAIL) / 2 + 0.3)
    port('VDD', 'Metal3', vdd_x)
    stack(cell, 'Metal1', 'Metal3', 1.0, sum(VSS_RAIL) / 2)
    trunk(cell, 1.0, BOTTOM, sum(VSS_RAIL) / 2 + 0.3, 1.0)
    port('VSS', 'Metal3', 1.0)
    return cell, ports


def main():
    kit.main('vdrv', draw)


if __name__ == '__main__':
    main()
