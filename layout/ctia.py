"""The CTIA core, drawn as one cell: the OTA at the bottom, the row of switches (and the
anti-saturation clamp) above it, the capacitor array on top. SUM runs in the channel between the OTA and the switches,
on Metal2 between two VSS lines over a Metal1 VSS plane; the bank top plates T1 and T10
and CTIA_OUT run on Metal2 in the channel between the switches and the array, and the
switch gates on Metal5 above them, out to the left edge. Writes build/gds/ctia.gds;
with --png also doc/ctia_layout.png, the picture of it in the docs."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import cap_array  # noqa: E402
import ota  # noqa: E402
import switch  # noqa: E402

WIRE = 0.5              # signal wires
SHIELD_PITCH = 1.0      # SUM to each VSS shield line, centre to centre
SUM_Y = 4.5             # SUM above the OTA's top edge
ROW_Y = 9.0             # switch row origin above the OTA's top edge (its stubs reach -2.2)
T1_Y, T10_Y, OUT_Y = 3.0, 4.6, 6.2          # above the switch row's top
GATE_Y0, GATE_PITCH = 9.0, 1.3              # gate lines above the switch row's top
ARRAY_Y = 18.0                              # array above the switch row's top
# gate lines from the bottom, a phase's true and complement side by side; a VSS line
# between phases, pitch 1.0 to it: without them an edge of rst_b lifted an idle s1
# through 3.8 fF by 75 mV above its rail, and s1_b kicked s10 through 5.1 fF
GATE_LINES = [('rst', 0.0), ('rst_b', 1.3), (None, 2.3), ('s1', 3.3), ('s1_b', 4.6),
              (None, 5.6), ('s10', 6.6), ('s10_b', 7.9)]
GATES = [gate for gate, _ in GATE_LINES if gate]


def hline(cell, metal, x1, x2, y, width=WIRE):
    return kit.rect(cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=WIRE):
    return kit.rect(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def centre_x(box):
    return (box[0] + box[2]) / 2


def shifted(pin, dx, dy):
    metal, (x1, y1, x2, y2) = pin
    return metal, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def draw(layout):
    cell = layout.create_cell('ctia')
    ports = {}

    # OTA at the origin
    ota_cell, ota_pins = ota.draw(layout)
    kit.place(cell, ota_cell, 0, 0)
    ota_top = ota_cell.bbox().top * layout.dbu

    # switches: RST, S1, H1, S10, H10 from left to right; H1's A stub under C1's pin
    cells = {'RST': switch.sw_rst(layout), 'S': switch.sw_rng(layout, 'down', 'sw_rng'),
             'H': switch.sw_rng(layout, 'up', 'sw_rng_shunt'), 'CLAMP': switch.clamp(layout)}
    array_cell, array_pins = cap_array.draw(layout)
    row_y = ota_top + ROW_Y
    row_top = row_y + switch.TOP
    array_y = row_top + ARRAY_Y
    h1_a = centre_x(cells['H'][1]['A'][1])
    x0 = centre_x(array_pins['C1'][1]) - h1_a - 2 * switch.WIDTH
    row = {}
    slots = [('CLAMP', 'CLAMP'), ('RST', 'RST'), ('S1', 'S'), ('H1', 'H'), ('S10', 'S'), ('H10', 'H')]
    for index, (name, kind) in enumerate(slots):
        x = x0 + (index - 1) * switch.WIDTH
        kit.place(cell, cells[kind][0], x, row_y)
        row[name] = {port: shifted(pin, x, row_y) for port, pin in cells[kind][1].items()}
    kit.place(cell, array_cell, 0, array_y)
    array = {port: shifted(pin, 0, array_y) for port, pin in array_pins.items()}
    width = max(array_cell.bbox().right * layout.dbu, ota_cell.bbox().right * layout.dbu)

    # SUM: the series switches' and reset switch's A stubs and the OTA's INN, on Metal2
    # between VSS lines, over a Metal1 VSS plane, out to the left edge
    sum_y = ota_top + SUM_Y
    taps = [centre_x(row[s]['A'][1]) for s in ('RST', 'S1', 'S10')] + [centre_x(row['CLAMP']['D'][1])]
    inn = centre_x(ota_pins['INN'][1])
    sum_right = max(taps + [inn]) + 1.0
    hline(cell, 'Metal2', 0, sum_right, sum_y)
    for x in taps:
        vline(cell, 'Metal3', x, sum_y, row_y, width=0.3)
        kit.via(cell, 'Metal2', 'Metal3', x, sum_y)
    vline(cell, 'Metal3', inn, ota_top - 1.0, sum_y)
    kit.via(cell, 'Metal2', 'Metal3', inn, sum_y)
    for dy in (-SHIELD_PITCH, SHIELD_PITCH):
        hline(cell, 'Metal2', 0, sum_right + 1.0, sum_y + dy)
        for x in (1.0, sum_right + 1.0):
            kit.via(cell, 'Metal1', 'Metal2', x, sum_y + dy)
    kit.rect(cell, 'Metal1', 0, sum_y - SHIELD_PITCH - 0.5, sum_right + 1.5, sum_y + SHIELD_PITCH + 0.5)
    ports['SUM'] = ('Metal2', (0, sum_y - WIRE / 2, 1.0, sum_y + WIRE / 2))

    # OTA_O: up from the OTA's output and out to the right edge, clear of SUM
    out = centre_x(ota_pins['OUT'][1])
    vline(cell, 'Metal3', out, ota_top - 1.0, sum_y)
    kit.via(cell, 'Metal2', 'Metal3', out, sum_y)
    hline(cell, 'Metal2', out, width, sum_y)
    ports['OTA_O'] = ('Metal2', (width - 1.0, sum_y - WIRE / 2, width, sum_y + WIRE / 2))

    # T1, T10 and CTIA_OUT on Metal2 above the row, joined by Metal3 stubs from below
    # (switches) and above (array pins)
    nets = {
        'T1': (row_top + T1_Y, [row['S1']['B'], row['H1']['A']], array['C1']),
        'T10': (row_top + T10_Y, [row['S10']['B'], row['H10']['A']], array['C10']),
        'CTIA_OUT': (row_top + OUT_Y, [row['CLAMP']['S'], row['RST']['B'], row['H1']['B'], row['H10']['B']],
                     array['COM']),
    }
    for net, (y, stubs, top) in nets.items():
        xs = []
        for _, box in stubs:
            x = centre_x(box)
            vline(cell, 'Metal3', x, box[3] - 0.5, y, width=0.3)
            kit.via(cell, 'Metal2', 'Metal3', x, y)
            xs.append(x)
        x = centre_x(top[1])
        vline(cell, 'Metal3', x, y, top[1][1] + 1.0, width=1.0)
        kit.via(cell, 'Metal2', 'Metal3', x, y)
        xs.append(x)
        right = width if net == 'CTIA_OUT' else max(xs)
        hline(cell, 'Metal2', min(xs), right, y)
    ports['CTIA_OUT'] = ('Metal2', (width - 1.0, row_top + OUT_Y - WIRE / 2, width, row_top + OUT_Y + WIRE / 2))

    # gates: Metal4 stubs up from the row to Metal5 lines out to the left edge
    drives = {'rst': [row['RST']['EN']], 'rst_b': [row['RST']['EN_B']],
              's1': [row['S1']['EN'], row['H1']['EN_B']], 's1_b': [row['S1']['EN_B'], row['H1']['EN']],
              's10': [row['S10']['EN'], row['H10']['EN_B']], 's10_b': [row['S10']['EN_B'], row['H10']['EN']]}
    stubs = [centre_x(box) for gate in GATES for _, box in drives[gate]]
    vss_x = centre_x(array['VSS'][1])
    if min(abs(vss_x - x) for x in stubs) < 1.0:
        raise ValueError(f'the VSS riser at x = {vss_x} um runs within 1 um of a gate stub')
    for gate, dy in GATE_LINES:
        y = row_top + GATE_Y0 + dy
        if gate is None:
            # shield: VSS from the array's VSS riser (Metal3) below
            hline(cell, 'Metal5', 0, max(stubs + [vss_x]) + 0.5, y)
            kit.via(cell, 'Metal3', 'Metal5', vss_x, y)
            kit.rect(cell, 'Metal4', vss_x - 0.25, y - 0.25, vss_x + 0.25, y + 0.25)  # Metal4 area
            continue
        xs = []
        for _, box in drives[gate]:
            x = centre_x(box)
            vline(cell, 'Metal4', x, box[3] - 0.5, y, width=0.3)
            kit.via(cell, 'Metal4', 'Metal5', x, y)
            xs.append(x)
        hline(cell, 'Metal5', 0, max(xs), y)
        ports[gate] = ('Metal5', (0, y - WIRE / 2, 1.0, y + WIRE / 2))

    # the clamp's gate: VBN from the OTA's bias pin, up the left side on Metal4 to a
    # Metal5 line under the gate lines
    vbn_y = row_top + GATE_Y0 - GATE_PITCH
    vbn_x = centre_x(ota_pins['VBN'][1])
    kit.via(cell, 'Metal3', 'Metal4', vbn_x, centre_y(ota_pins['VBN'][1]))
    vline(cell, 'Metal4', vbn_x, centre_y(ota_pins['VBN'][1]), vbn_y, width=0.3)
    kit.via(cell, 'Metal4', 'Metal5', vbn_x, vbn_y)
    gate = row['CLAMP']['G'][1]
    vline(cell, 'Metal4', centre_x(gate), gate[3] - 0.5, vbn_y, width=0.3)
    kit.via(cell, 'Metal4', 'Metal5', centre_x(gate), vbn_y)
    hline(cell, 'Metal5', vbn_x, centre_x(gate), vbn_y)

    # supplies: the row's Metal1 rails; VSS joins the SUM plane and the array's VSS pin,
    # VDD the OTA's VDD pin, both out to the edges
    rail_vss = row['CLAMP']['VSS'][1]
    rail_vdd = row['RST']['VDD'][1]
    row_right = row['H10']['VSS'][1][2]
    kit.rect(cell, 'Metal1', rail_vss[0] - 3.0, sum_y + SHIELD_PITCH, rail_vss[0] - 2.0, rail_vss[3])
    kit.rect(cell, 'Metal1', rail_vss[0] - 3.0, rail_vss[1], rail_vss[0], rail_vss[3])
    vss_x = centre_x(array['VSS'][1])
    vline(cell, 'Metal3', vss_x, sum_y + SHIELD_PITCH, array['VSS'][1][1] + 1.0, width=1.0)
    kit.via(cell, 'Metal2', 'Metal3', vss_x, sum_y + SHIELD_PITCH)
    ports['VSS'] = ('Metal1', (0, sum_y - SHIELD_PITCH - 0.5, 1.0, sum_y - SHIELD_PITCH + 0.2))
    vdd_x = width - 3.0
    kit.rect(cell, 'Metal1', row_right, rail_vdd[1], width, rail_vdd[3])
    kit.via(cell, 'Metal1', 'Metal3', vdd_x, (rail_vdd[1] + rail_vdd[3]) / 2)
    kit.rect(cell, 'Metal2', vdd_x - 0.2, rail_vdd[1] - 0.05, vdd_x + 0.2, rail_vdd[3] + 0.05)
    ota_vdd = ota_pins['VDD'][1]
    vline(cell, 'Metal3', vdd_x, (rail_vdd[1] + rail_vdd[3]) / 2, centre_y(ota_vdd), width=1.0)
    hline(cell, 'Metal2', ota_vdd[0], vdd_x, centre_y(ota_vdd), width=1.0)
    kit.via(cell, 'Metal2', 'Metal3', vdd_x, centre_y(ota_vdd))
    ports['VDD'] = ('Metal1', (width - 1.0, rail_vdd[1], width, rail_vdd[3]))
    ota_vss = ota_pins['VSS'][1]
    vline(cell, 'Metal3', 3.0, centre_y(ota_vss), sum_y - SHIELD_PITCH, width=1.0)
    hline(cell, 'Metal2', ota_vss[0], 3.0, centre_y(ota_vss), width=1.0)
    kit.via(cell, 'Metal2', 'Metal3', 3.0, centre_y(ota_vss))
    kit.via(cell, 'Metal1', 'Metal3', 3.0, sum_y - SHIELD_PITCH - 0.2)

    # the OTA's references and biases leave at its bottom edge
    for port in ('VBN', 'VBNC', 'VBP', 'VBPC'):
        ports[port] = ota_pins[port]
    ports['VREF'] = ota_pins['INP']
    return cell, ports


def centre_y(box):
    return (box[1] + box[3]) / 2



def main():
    kit.main('ctia', draw)


if __name__ == '__main__':
    main()
