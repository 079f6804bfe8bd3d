import klayout.db as db

DBU_UM = 0.001
GRID_UM = 0.005

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]

# cut size and the pad drawn on the layers below and above each cut; pads are
# square and take the larger of the two enclosures so that either direction works
CUTS = {
    ("li1", "met1"): ("mcon", 0.17, 0.17, 0.29),
    ("met1", "met2"): ("via", 0.15, 0.32, 0.32),
    ("met2", "met3"): ("via2", 0.20, 0.37, 0.50),
    ("met3", "met4"): ("via3", 0.20, 0.50, 0.50),
    ("met4", "met5"): ("via4", 0.80, 1.18, 1.42),
}

MIN_WIDTH_UM = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
MIN_SPACE_UM = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}


def snap(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def to_dbu(value_um):
    return int(round(snap(value_um) / DBU_UM))


def layer(layout, name, table=LAYERS):
    number, datatype = table[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)), to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def square(cell, name, x, y, size):
    half = size / 2
    rect(cell, name, x - half, y - half, x + half, y + half)


def wire(cell, name, points, width):
    """Manhattan wire through the given points, with square ends of half the width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {(x1, y1)} to {(x2, y2)} is not manhattan")
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top):
    """Cuts and pads from layer bottom up to layer top, centred on (x, y)."""
    start, end = ROUTING.index(bottom), ROUTING.index(top)
    for lower, upper in zip(ROUTING[start:end], ROUTING[start + 1:end + 1]):
        cut, size, lower_pad, upper_pad = CUTS[(lower, upper)]
        square(cell, cut, x, y, size)
        square(cell, lower, x, y, lower_pad)
        square(cell, upper, x, y, upper_pad)


def label(cell, name, x, y, text, pin_size=None):
    """Port label on a metal layer; with pin_size also a pin shape under it."""
    layout = cell.layout()
    cell.shapes(layer(layout, name, LABELS)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))
    if pin_size:
        half = pin_size / 2
        cell.shapes(layer(layout, name, PINS)).insert(box(x - half, y - half, x + half, y + half))


def place(parent, child, x, y, rotation=0, mirror=False):
    transform = db.Trans(rotation, mirror, to_dbu(x), to_dbu(y))
    return parent.insert(db.CellInstArray(child.cell_index(), transform))


def read_device(layout, path):
    """Reads one device GDS from Magic into layout and returns its top cell."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path))
    added = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(added) != 1:
        raise RuntimeError(f"{path}: expected one top cell, found {len(added)}")
    return added[0]


def bbox_um(cell):
    b = cell.bbox()
    return b.left * DBU_UM, b.bottom * DBU_UM, b.right * DBU_UM, b.top * DBU_UM


def ring(cell, name, x1, y1, x2, y2, width):
    """Closed ring of the given width centred on the outline of the box (x1, y1) to (x2, y2)."""
    half = width / 2
    rect(cell, name, x1 - half, y1 - half, x2 + half, y1 + half)
    rect(cell, name, x1 - half, y2 - half, x2 + half, y2 + half)
    rect(cell, name, x1 - half, y1 - half, x1 + half, y2 + half)
    rect(cell, name, x2 - half, y1 - half, x2 + half, y2 + half)


def ring_points(x1, y1, x2, y2, margin, pitch):
    """Points along each side of the outline (x1, y1) to (x2, y2), centred on the side and
    clear of its corners by margin, as (index along the side, x, y)."""
    sides = [((x1, y), (x2, y)) for y in (y1, y2)] + [((x, y1), (x, y2)) for x in (x1, x2)]
    for (left, bottom), (right, top) in sides:
        length = (right - left) + (top - bottom)
        count = int((length - 2 * margin) // pitch) + 1
        start = (length - (count - 1) * pitch) / 2
        for index in range(count):
            step = start + index * pitch
            yield index, *((left + step, bottom) if bottom == top else (left, bottom + step))
