import os
import sys

root = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [root, root + '/pycell4klayout-api/source/python']
import klayout.db as db  # noqa: E402
sys.modules['pya'] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

UM = 1000

METALS = {
    'Metal1': 8, 'Metal2': 10, 'Metal3': 30, 'Metal4': 50, 'Metal5': 67,
    'TopMetal1': 126, 'TopMetal2': 134,
}
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0),
    'pSD': (14, 0), 'nSD': (7, 0), 'ThickGateOx': (44, 0), 'MIM': (36, 0),
    'Via1': (19, 0), 'Via2': (29, 0), 'Via3': (49, 0), 'Via4': (66, 0),
    'TopVia1': (125, 0), 'TopVia2': (133, 0), 'Vmim': (129, 0),
}
LAYERS.update({name: (number, 0) for name, number in METALS.items()})


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    return layout


_pcells = {}


def pcell(layout, name, **params):
    """A kit PCell of SG13_dev, one variant per parameter set (values as strings: '2u')."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, 'SG13_dev', {k: v for k, v in params.items()})
        if cell is None:
            raise ValueError(f'kit PCell {name} not found in SG13_dev')
        _pcells[key] = cell
    return _pcells[key]


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child at (x, y) um; rotation in multiples of 90 degrees."""
    trans = db.Trans(rotation // 90, mirror, round(x * UM), round(y * UM))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                 round(max(x1, x2) * UM), round(max(y1, y2) * UM))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """The kit's via_stack from bottom to top ('GatPoly', 'Activ', 'Metal1' ... 'TopMetal2'),
    centred at (x, y) um."""
    stack = pcell(cell.layout(), 'via_stack', b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)
    return place(cell, stack, x, y)


def pin(cell, metal, name, x1, y1, x2, y2):
    """A port: pin shape and text on a metal, in this cell (label ports in the top cell only)."""
    number = METALS[metal]
    box = db.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                 round(max(x1, x2) * UM), round(max(y1, y2) * UM))
    layout = cell.layout()
    cell.shapes(layout.layer(number, 0)).insert(box)
    cell.shapes(layout.layer(number, 2)).insert(box)
    cell.shapes(layout.layer(number, 25)).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
    return box


def label_pins(cell, pins):
    """Label a block's ports when it is written alone; pins = {name: (metal, (x1, y1, x2, y2))}."""
    for name, (metal, box) in pins.items():
        pin(cell, metal, name, *box)


def write(layout, cell, path):
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    layout.write(path)


def picture(gds, png):
    """The cell's picture for the docs, 800 x 640 pixels."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 640)


def main(name, draw, then=None, show=picture):
    """Draw the cell, label its ports and write build/gds/NAME.gds from the project's root;
    then(layout, cell, ports) adds other views; with --png, doc/NAME_layout.png."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = new_layout()
    cell, ports = draw(layout)
    label_pins(cell, ports)
    gds = os.path.join(root, 'build', 'gds', f'{name}.gds')
    write(layout, cell, gds)
    if then is not None:
        then(layout, cell, ports)
    if '--png' in sys.argv[1:]:
        show(gds, os.path.join(root, 'doc', f'{name}_layout.png'))
