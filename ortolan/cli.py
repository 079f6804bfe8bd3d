import argparse
import sys

from ortolan import export, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ortolan")
    commands = parser.add_subparsers(dest="command", required=True)
    export_parser = commands.add_parser("export", help="write the Tcl size tables for xschem and Magic")
    export_parser.add_argument("sizing_file")
    export_parser.add_argument("folder")
    arguments = parser.parse_args(argv)

    try:
        loaded = sizing.load(arguments.sizing_file)
    except sizing.SizingError as error:
        print(f"ortolan: {error}", file=sys.stderr)
        return 1
    for path in export.write(loaded, arguments.folder):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
