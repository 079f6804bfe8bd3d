import klayout.db as db

from layout import geometry

LENGTH_UM = 0.15
SIDE_UM = 0.60
PITCH_UM = LENGTH_UM + SIDE_UM
WIDTH_UM = 1.00
ENDCAP_UM = 0.13
POLY_PAD_UM = 0.27
POLY_CONTACT_UM = 0.35
LICON_UM = 0.17
LI_UM = 0.17
MCON_UM = 0.17
STRAP_UM = 0.30
STRAP_FIRST_UM = 1.00
STRAP_PITCH_UM = 0.60
STRAP_OVERHANG_UM = 0.50

# drain, gate and source of each finger letter
MIRROR = {
    "A": ("A1", "A1", "VDDH"),
    "B": ("SET1", "A1", "VDDH"),
    "D": ("VDDH", "VDDH", "VDDH"),
}

DEVICES = {
    "M1": MIRROR["A"],
    "M2": MIRROR["B"],
}


def side_nets(pattern, nets):
    """Net of every source/drain region from left to right, sharing a region between neighbours."""
    sides = [nets[pattern[0]][2]]
    for letter in pattern:
        drain, _, source = nets[letter]
        if sides[-1] == source:
            sides.append(drain)
        elif sides[-1] == drain:
            sides.append(source)
        else:
            raise ValueError(f"finger {letter} cannot share a region on {sides[-1]}")
    return sides


def stub(cell, net, x_um, y_um, strap_y):
    geometry.square(cell, "licon", x_um, y_um, LICON_UM)
    geometry.rect(cell, "li1", x_um - LI_UM / 2, y_um - LI_UM / 2, x_um + LI_UM / 2, strap_y[net] + LI_UM / 2)
    geometry.square(cell, "mcon", x_um, strap_y[net], MCON_UM)


def draw_fingers(cell, pattern, nets, strap_y):
    sides = side_nets(pattern, nets)
    length_um = len(pattern) * PITCH_UM + SIDE_UM

    # diffusion and implant
    geometry.rect(cell, "diff", 0, 0, length_um, WIDTH_UM)
    geometry.rect(cell, "nwell", -0.5, -0.5, length_um + 0.5, WIDTH_UM + 0.5)
    geometry.rect(cell, "psdm", -0.2, -0.2, length_um + 0.2, WIDTH_UM + 0.2)

    # source and drain contacts
    for index, net in enumerate(sides):
        stub(cell, net, index * PITCH_UM + SIDE_UM / 2, WIDTH_UM / 2, strap_y)

    # gates with their contacts above the diffusion
    for index, letter in enumerate(pattern):
        x_um = index * PITCH_UM + SIDE_UM + LENGTH_UM / 2
        pad_y = WIDTH_UM + POLY_CONTACT_UM
        geometry.rect(cell, "poly", x_um - LENGTH_UM / 2, -ENDCAP_UM, x_um + LENGTH_UM / 2, pad_y)
        geometry.square(cell, "poly", x_um, pad_y, POLY_PAD_UM)
        stub(cell, nets[letter][1], x_um, pad_y, strap_y)

    # poly resistor beside the row, which crosses no diffusion
    geometry.rect(cell, "poly", 0, -1.0, length_um, -0.65)
    return length_um


def write_row(path, pattern, nets=MIRROR, rotation=0, bridge=None):
    """Fingers in a device cell, placed with straps and labels in a row cell, placed in the top cell."""
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top = layout.create_cell("pair_top")
    row = layout.create_cell("pair_row")
    fingers = layout.create_cell("pair_fingers")

    names = sorted({net for letter in pattern for net in nets[letter]})
    strap_y = {net: WIDTH_UM + STRAP_FIRST_UM + index * STRAP_PITCH_UM for index, net in enumerate(names)}
    length_um = draw_fingers(fingers, pattern, nets, strap_y)
    geometry.place(row, fingers, 0, 0)

    # straps and labels
    for net, y_um in strap_y.items():
        start, end = -STRAP_OVERHANG_UM, length_um + STRAP_OVERHANG_UM
        geometry.rect(row, "met1", start, y_um - STRAP_UM / 2, end, y_um + STRAP_UM / 2)
        geometry.label(row, "met1", start + 0.1, y_um, net)

    # met1 bar from one strap to the next
    if bridge:
        lower, upper = sorted(strap_y[net] for net in bridge)
        start = -STRAP_OVERHANG_UM
        geometry.rect(row, "met1", start, lower, start + STRAP_UM, upper)

    geometry.place(top, row, 2.0, 3.0, rotation)
    layout.write(str(path))
    return path


def write_empty(path):
    layout = db.Layout()
    layout.create_cell("pair_top")
    layout.write(str(path))
    return path
