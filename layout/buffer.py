import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import rect  # noqa: E402
from ota import stack  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TRACK, TRACK_PITCH = 0.5, 0.9     # Metal2 tracks along a line
TRUNK, TRUNK_PITCH = 0.5, 1.1     # Metal3 trunks between lines
DEVICE_GAP = 0.4                  # diffusion to diffusion within a line
CONTACT = 0.75                    # gate contacts above the diffusion
TAP = 1.0                         # tie strips
TAP_GAP = 1.5                     # tie strip to the next line


def size(value):
    return f'{round(value, 3):g}u'


class Line:
    """Devices side by side on one base. Every strip reaches a Metal2 track of its net
    over the diffusions (narrow devices through a Metal1 stub upward); every gate is
    contacted above its diffusion and reaches a Metal2 track of its net above the
    tallest device. A dummy has its gate tied to its strips on Metal1."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.devices = []

    def add(self, kind, length, finger, strips, gates, gap=DEVICE_GAP):
        assert len(strips) == len(gates) + 1
        fingers = len(gates)
        pitch = length + 0.38
        x = self.x
        pcell = kit.pcell(self.cell.layout(), kind, w=size(finger * fingers), l=size(length), ng=str(fingers))
        kit.place(self.cell, pcell, x, self.y)
        device = {
            'kind': kind, 'x': x, 'right': x + fingers * pitch + 0.3, 'width': finger, 'length': length,
            'strips': [(x + 0.15 + i * pitch, net) for i, net in enumerate(strips)],
            'gates': [(x + 0.34 + i * pitch + length / 2, net) for i, net in enumerate(gates)],
        }
        self.devices.append(device)
        self.x = device['right'] + gap
        return device

    def dummy(self, kind, length, finger, net, gap=DEVICE_GAP):
        device = self.add(kind, length, finger, [net, net], [None], gap)
        device['tie'] = net
        return device

    @property
    def right(self):
        return self.devices[-1]['right']

    def draw(self, router):
        cell, y0 = self.cell, self.y
        strip_nets, gate_nets = [], []
        for device in self.devices:
            for _, net in device['strips']:
                if net not in strip_nets:
                    strip_nets.append(net)
            for _, net in device['gates']:
                if net is not None and net not in gate_nets:
                    gate_nets.append(net)
        tallest = max(device['width'] for device in self.devices)
        strip_y = {net: y0 + 0.45 + i * TRACK_PITCH for i, net in enumerate(strip_nets)}
        first_gate = max(tallest + 1.6, 0.45 + len(strip_nets) * TRACK_PITCH)
        gate_y = {net: y0 + first_gate + i * TRACK_PITCH for i, net in enumerate(gate_nets)}
        self.strip_y, self.gate_y = strip_y, gate_y
        spans = {}

        def reach(key, x):
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))

        for device in self.devices:
            top = y0 + device['width']
            contact = top + CONTACT
            half = device['length'] / 2
            for x, net in device['gates']:
                rect(cell, 'GatPoly', x - half, top, x + half, contact + 0.15)
                kit.via(cell, 'GatPoly', 'Metal1', x, contact)
                if net is None:
                    continue
                y = gate_y[net]
                rect(cell, 'Metal1', x - 0.1, contact - 0.08, x + 0.1, y)
                kit.via(cell, 'Metal1', 'Metal2', x, y)
                reach(('gate', net), x)
            for x, net in device['strips']:
                y = strip_y[net]
                if y + 0.105 > top:
                    rect(cell, 'Metal1', x - 0.08, top - 0.1, x + 0.08, y + 0.105)
                kit.via(cell, 'Metal1', 'Metal2', x, y)
                reach(('strip', net), x)
            if device.get('tie'):
                (x1, _), (x2, _) = device['strips']
                for x in (x1, x2):
                    rect(cell, 'Metal1', x - 0.08, top - 0.1, x + 0.08, contact)
                rect(cell, 'Metal1', x1 - 0.08, contact - 0.08, x2 + 0.08, contact + 0.08)
        for (side, net), (x1, x2) in spans.items():
            y = strip_y[net] if side == 'strip' else gate_y[net]
            router.segment(net, 'Metal2', y, x1, x2)
        self.top = y0 + first_gate + max(len(gate_nets) - 1, 0) * TRACK_PITCH + TRACK / 2
        return self.top


class Router:
    """Each net that leaves a line gets one vertical Metal3 trunk; its tracks (Metal2)
    and tie strips (Metal1) stretch to the trunk and drop onto it with a via."""

    def __init__(self, cell):
        self.cell = cell
        self.segments = {}
        self.ends = {}
        self.fixed = {}
        self.x = {}

    def segment(self, net, metal, y, x1, x2):
        self.segments.setdefault(net, []).append((metal, y, x1, x2))

    def reach(self, net, y):
        self.ends.setdefault(net, []).append(y)

    def span(self, net):
        ys = [y for _, y, _, _ in self.segments.get(net, [])] + self.ends.get(net, [])
        return min(ys), max(ys)

    def route(self, x_low, x_high):
        nets = sorted(self.segments, key=lambda net: -(self.span(net)[1] - self.span(net)[0]))
        taken = [(x, *self.span(net)) for net, x in self.fixed.items()]
        for net in nets:
            if net in self.fixed:
                self.x[net] = self.fixed[net]
                continue
            if len(self.segments[net]) < 2 and net not in self.ends:
                continue
            low, high = self.span(net)
            middles = [(x1 + x2) / 2 for _, _, x1, x2 in self.segments[net]]
            wanted = min(max(sum(middles) / len(middles), x_low), x_high)
            steps = int((x_high - x_low) / TRUNK_PITCH)
            candidates = sorted((x_low + i * TRUNK_PITCH for i in range(steps + 1)), key=lambda x: abs(x - wanted))
            for x in candidates:
                if all(abs(x - other) >= TRUNK_PITCH or high + 1 < lo or low - 1 > hi for other, lo, hi in taken):
                    break
            else:
                raise ValueError(f'no room for the trunk of {net}')
            self.x[net] = x
            taken.append((x, low, high))
        for net, x in self.x.items():
            low, high = self.span(net)
            rect(self.cell, 'Metal3', x - TRUNK / 2, low - 0.25, x + TRUNK / 2, high + 0.25)
            for metal, y, x1, x2 in self.segments.get(net, []):
                width = TRACK if metal == 'Metal2' else TAP
                rect(self.cell, metal, min(x1, x) - 0.3, y - width / 2, max(x2, x) + 0.3, y + width / 2)
                if metal == 'Metal2':
                    kit.via(self.cell, 'Metal2', 'Metal3', x, y)
                else:
                    stack(self.cell, metal, 'Metal3', x, y)
        for net, segments in self.segments.items():
            if net not in self.x:
                for metal, y, x1, x2 in segments:
                    width = TRACK if metal == 'Metal2' else TAP
                    rect(self.cell, metal, x1 - 0.3, y - width / 2, x2 + 0.3, y + width / 2)


def tap(cell, router, kind, net, x1, x2, y):
    """A tie strip (ptap1 or ntap1) from x1 to x2 with its bottom at y, on its net's trunk."""
    kit.place(cell, kit.pcell(cell.layout(), kind, w=size(x2 - x1), l=size(TAP)), x1, y)
    rect(cell, 'Metal1', x1, y, x2, y + TAP)
    router.segment(net, 'Metal1', y + TAP / 2, x1 + 0.5, x2 - 0.5)
    return y + TAP


def pairs(order, drains, source):
    """Strips of a row of two-finger units, each unit's fingers around its own drain:
    order names each unit's device; drains maps a device to its drain net."""
    strips = [source]
    for device in order:
        strips += [drains[device], source]
    return strips


def draw(layout):
    cell = layout.create_cell('buffer')
    router = Router(cell)
    nmos, pmos = 'nmosHV', 'pmosHV'
    x0 = 0.0
    y = 0.0

    # BOTTOM MIRROR
    # XNM1 (A) and XNM2 (B), two units per line, AB over BA
    mirror_drains = {'A': 'FN1', 'B': 'FN2'}
    lines = []
    for order in ('AB', 'BA'):
        y = tap(cell, router, 'ptap1', 'VSS', x0, x0 + 77.0, y) + TAP_GAP
        line = Line(cell, x0 + 1.0, y)
        line.dummy(nmos, 12, 3, 'VSS')
        line.add(nmos, 12, 3, pairs(order, mirror_drains, 'VSS'), ['D1'] * 4)
        line.dummy(nmos, 12, 3, 'VSS')
        y = line.draw(router) + TAP_GAP
        lines.append(line)

    # SWITCH MIRROR
    # XNB1, then XNT1 (A) and XNT2 (B) as ABBA, then XNR, one diffusion
    y = tap(cell, router, 'ptap1', 'VSS', x0, x0 + 77.0, y) + TAP_GAP
    line = Line(cell, x0 + 1.0, y)
    line.dummy(nmos, 4, 2, 'VSS')
    strips = ['VCP'] + pairs('ABBA', {'A': 'NT', 'B': 'TN'}, 'VSS') + ['VA']
    line.add(nmos, 4, 2, strips, ['VBN'] + ['NT'] * 8 + ['VA'])
    line.dummy(nmos, 4, 2, 'VSS')
    y = line.draw(router) + TAP_GAP
    lines.append(line)

    # N INPUT PAIR
    # XN1 (A, gate INP) and XN2 (B, gate INN), ABBA in units of two 10 um fingers
    y = tap(cell, router, 'ptap1', 'VSS', x0, x0 + 77.0, y) + TAP_GAP
    line = Line(cell, x0 + 1.0, y)
    line.dummy(nmos, 6, 10, 'VSS')
    order = 'ABBA'
    gates = [{'A': 'INP', 'B': 'INN'}[unit] for unit in order for _ in (0, 1)]
    line.add(nmos, 6, 10, pairs(order, {'A': 'FP2', 'B': 'FP1'}, 'TN'), gates)
    line.dummy(nmos, 6, 10, 'VSS')
    y = line.draw(router) + TAP_GAP
    lines.append(line)

    # NMOS CASCODES, OUTPUT DEVICE, CASCODE BIAS; VREF DIODE IN ITS OWN WELL
    y = tap(cell, router, 'ptap1', 'VSS', x0, x0 + 40.0, y) + TAP_GAP
    line = Line(cell, x0 + 1.0, y)
    line.add(nmos, 1, 10, ['D1', 'FN1'], ['VCN'])
    line.add(nmos, 1, 10, ['Y', 'FN2'], ['VCN'])
    line.add(nmos, 1, 10, ['VSS', 'OUT', 'VSS'], ['Y', 'Y'])
    line.add(nmos, 10, 1, ['VCN', 'VSS'], ['VCN'], gap=6.0)
    reference = line.add(pmos, 2, 10, ['VREF', 'VA', 'VREF'], ['VA', 'VA'])
    well_x = reference['right'] + 1.0
    kit.place(cell, kit.pcell(layout, 'ntap1', w=size(TAP), l=size(10)), well_x, y)
    rect(cell, 'Metal1', reference['strips'][-1][0], y + 4.5, well_x + 0.5, y + 5.5)
    rect(cell, 'NWell', reference['x'] - 0.62, y - 0.62, well_x + TAP + 0.62, y + 10.62)
    y = line.draw(router) + TAP_GAP
    lines.append(line)
    y = tap(cell, router, 'ptap1', 'VSS', x0, x0 + 40.0, y)

    # VDD WELL
    # PMOS cascodes, cascode bias, trickle source; the fold sources XPS1 (A) and XPS2
    # (B) as A BB AA B; then the other VBP units: XPB1, XPT (T), XPO (O), XPB2
    y += 3.0
    well_bottom = y
    y = tap(cell, router, 'ntap1', 'VDD', x0, x0 + 84.0, y + 1.0) + TAP_GAP
    line = Line(cell, x0 + 1.0, y)
    line.add(pmos, 1, 10, ['D1', 'FP1'], ['VCP'])
    line.add(pmos, 1, 10, ['Y', 'FP2'], ['VCP'])
    line.add(pmos, 12, 1, ['VCP', 'VDD'], ['VCP'])
    line.add(pmos, 16, 0.6, ['NT', 'VDD'], ['VBP'])
    line.dummy(pmos, 4, 6, 'VDD')
    line.add(pmos, 4, 6, ['FP1', 'VDD', 'FP2', 'VDD', 'FP1', 'VDD', 'FP2'], ['VBP'] * 6)
    line.dummy(pmos, 4, 6, 'VDD')
    y = line.draw(router) + TAP_GAP
    lines.append(line)
    line = Line(cell, x0 + 1.0, y)
    line.dummy(pmos, 4, 6, 'VDD')
    strips = ['VCN'] + pairs('TOOOOOT', {'T': 'TP', 'O': 'OUT'}, 'VDD') + ['VREF']
    line.add(pmos, 4, 6, strips, ['VBP'] * 16)
    line.dummy(pmos, 4, 6, 'VDD')
    y = line.draw(router) + TAP_GAP
    lines.append(line)
    y = tap(cell, router, 'ntap1', 'VDD', x0, x0 + 84.0, y)
    rect(cell, 'NWell', x0 - 1.0, well_bottom, x0 + 85.0, y + 1.0)

    # TAIL WELL
    # XP1 (A, INP), XP2 (B, INN) and the switch XSW (S, VREF) on the tail TP, in units
    # of two 10 um fingers: SABBAS over SBAABS
    y += 4.0
    well_bottom = y
    y = tap(cell, router, 'ntap1', 'TP', x0, x0 + 56.0, y + 1.0) + TAP_GAP
    drains = {'A': 'FN2', 'B': 'FN1', 'S': 'NT'}
    for order in ('SABBAS', 'SBAABS'):
        line = Line(cell, x0 + 1.0, y)
        line.dummy(pmos, 3, 10, 'TP')
        gates = [{'A': 'INP', 'B': 'INN', 'S': 'VREF'}[unit] for unit in order for _ in (0, 1)]
        line.add(pmos, 3, 10, pairs(order, drains, 'TP'), gates)
        line.dummy(pmos, 3, 10, 'TP')
        y = line.draw(router) + TAP_GAP
        lines.append(line)
    y = tap(cell, router, 'ntap1', 'TP', x0, x0 + 56.0, y)
    rect(cell, 'NWell', x0 - 1.0, well_bottom, x0 + 57.0, y + 1.0)
    top = y + 1.5

    # PMOS IMPLANT ACROSS THE GAPS OF EACH PMOS LINE
    for line in lines:
        devices = [device for device in line.devices if device['kind'] == pmos]
        for left, right in zip(devices, devices[1:]):
            height = max(left['width'], right['width'])
            rect(cell, 'pSD', left['right'], line.y - 0.4, right['x'], line.y + height + 0.4)

    column = max(line.right for line in lines) + 1.0
    rect(cell, 'ThickGateOx', x0 - 1.0, -1.0, column, top)

    # NULLING RESISTOR AND MILLER CAPACITOR
    # Y and OUT trunks in a channel left of the transistors, beside the cascodes and the
    # output device; XRZ from Y up to the top plate (YZ); the bottom plate on OUT
    y_x, out_x = x0 - 2.0, x0 - 2.0 - TRUNK_PITCH
    router.fixed['Y'] = y_x
    router.fixed['OUT'] = out_x
    stage = lines[4]
    resistor_x = out_x - 3.0
    resistor_y = stage.strip_y['Y'] + 0.28
    kit.place(cell, kit.pcell(layout, 'rppd', w='0.5u', l='46u', b='0'), resistor_x, resistor_y)
    end = resistor_x + 0.25
    kit.via(cell, 'Metal1', 'Metal2', end, resistor_y - 0.28)
    router.segment('Y', 'Metal2', resistor_y - 0.28, end, end)
    plate_y = resistor_y + 47.5
    rect(cell, 'Metal1', end - 0.23, resistor_y + 46.13, end + 0.23, plate_y + 0.3)
    stack(cell, 'Metal1', 'TopMetal1', end, plate_y)
    capacitor_x = resistor_x - 62.0
    capacitor_y = plate_y - 52.0
    kit.place(cell, kit.pcell(layout, 'cmim', w='58u', l='58u'), capacitor_x, capacitor_y)
    rect(cell, 'TopMetal1', capacitor_x + 56.0, plate_y - 1.0, end + 0.82, plate_y + 1.0)
    tab_y = capacitor_y + 2.0
    rect(cell, 'Metal5', capacitor_x + 58.0, tab_y - 1.0, out_x + 0.4, tab_y + 1.0)
    stack(cell, 'Metal3', 'Metal5', out_x, tab_y)
    router.reach('OUT', tab_y)

    # PORTS
    # VDD and VBP leave at the top edge, the others at the bottom
    bottom = -1.0
    edges = {'VDD': top, 'VBP': top, 'VSS': bottom, 'INP': bottom, 'INN': bottom, 'OUT': bottom, 'VBN': bottom}
    for net, edge in edges.items():
        router.reach(net, edge - 0.25 if edge == top else edge + 0.25)
    router.route(x0 + 1.0, column - 1.0)
    pins = {}
    for net, edge in edges.items():
        x = router.x[net]
        y1, y2 = (edge - 2.0, edge) if edge == top else (edge, edge + 2.0)
        pins[net] = ('Metal3', (x - TRUNK / 2, y1, x + TRUNK / 2, y2))
    return cell, pins



def main():
    kit.main('buffer', draw)


if __name__ == '__main__':
    main()
