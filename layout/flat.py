import argparse
import sys
from pathlib import Path

import klayout.db as db


class FlatError(Exception):
    pass


def flatten(source, cell, out):
    """The top cell with every subcell's shapes pulled into it and only its own labels kept.
    Magic's extresist crashes on a cell that it flattened itself, and on a flat cell whose
    subcell labels name several nets alike (A1 of both paths), so KLayout flattens here."""
    source = Path(source)
    if not source.is_file():
        raise FlatError(f"{source} is missing")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise FlatError(f"{source} is not a readable layout ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise FlatError(f"{source} holds no cell {cell}")

    # subcell labels
    below = set(top.called_cells())
    for index in below:
        for layer in layout.layer_indexes():
            shapes = layout.cell(index).shapes(layer)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)

    labels = sorted({shape.text_string for layer in layout.layer_indexes()
                     for shape in top.shapes(layer).each(db.Shapes.STexts)})
    if not labels:
        raise FlatError(f"the cell {cell} of {source} has no labels of its own")

    top.flatten(-1, True)
    for other in [found for found in layout.top_cells() if found.cell_index() != top.cell_index()]:
        other.delete()

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    part = out.with_name(out.name + ".part")
    layout.write(str(part), options)
    part.replace(out)
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.flat",
                                     description="flatten a top cell for the resistance extraction")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        labels = flatten(args.gds, args.cell, args.out)
    except FlatError as error:
        print(f"flat: {error}", file=sys.stderr)
        return 1
    print(f"flat: wrote {args.out} with the {len(labels)} labels of {args.cell}: {' '.join(labels)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
