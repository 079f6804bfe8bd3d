import argparse
import os
import sys

from ortolan import export, sizing


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number, got {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ortolan")
    commands = parser.add_subparsers(dest="command", required=True)
    export_parser = commands.add_parser("export", help="write the Tcl size tables for xschem and Magic")
    export_parser.add_argument("sizing_file")
    export_parser.add_argument("folder")
    margins_parser = commands.add_parser("margins", help="predict every margin of a sizing at the corners of the limits file")
    margins_parser.add_argument("sizing_file")
    margins_parser.add_argument("--tables", default="build/tables")
    margins_parser.add_argument("--limits", default="signoff/ccls_rx.limits.toml")
    margins_parser.add_argument("--corners", help="corner names, separated by commas (default: every corner)")
    margins_parser.add_argument("--json", default="build/margins/margins.json")
    margins_parser.add_argument("--faults", action="store_true", help="also predict the specification's faults at the corners asked for")
    commands.add_parser("reference", help="recompute the reference's consistency checks beside its figures")
    size_parser = commands.add_parser("size", help="search a sizing that holds a target at every corner it spans")
    size_parser.add_argument("target")
    size_parser.add_argument("--base", default="design/ccls_rx.base.yaml")
    size_parser.add_argument("--tables", default="build/tables")
    size_parser.add_argument("--jobs", type=positive, default=os.cpu_count(), help="device tables built at once")
    size_parser.add_argument("--sizing", dest="sizing_out", default="design/ccls_rx.sizing.yaml", help="sizing file written")
    size_parser.add_argument("--report", default="doc/reports/sizing.md", help="margin report written")
    size_parser.add_argument("--second-table", action="append", help="Markdown section appended to the report, once for each given")
    size_parser.add_argument("--json", help="the chosen sizing's figures, written as JSON")
    size_parser.add_argument("--best", help="where no sizing holds the target, write the best one found here")
    arguments = parser.parse_args(argv)

    if arguments.command == "margins":
        from ortolan import margins
        from ortolan.tables import TableError
        from ortolan.engine import ModelError
        try:
            return margins.main(arguments)
        except (sizing.SizingError, TableError, ModelError) as error:
            print(f"ortolan: {error}", file=sys.stderr)
            return 1

    if arguments.command == "size":
        from ortolan import search, size, space, target
        from ortolan.tables import TableError
        from ortolan.engine import ModelError
        try:
            return size.main(arguments)
        except (sizing.SizingError, TableError, ModelError, target.TargetError, size.SizeError,
                search.SearchError, space.SpaceError) as error:
            print(f"ortolan: {error}", file=sys.stderr)
            return 1

    if arguments.command == "reference":
        from ortolan import reference
        try:
            return reference.main()
        except reference.CheckError as error:
            print(f"ortolan: {error}", file=sys.stderr)
            return 1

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
