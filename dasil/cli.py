# ------------------------------------------------------------------------
# cli.py
# Command line of dasil
# ------------------------------------------------------------------------
import argparse
import sys

from dasil import family, mim, netlist, spice, tables


def block_command(arguments):
    blocks = family.load(arguments.family)
    names = arguments.blocks or list(blocks)
    for name in names:
        if name not in blocks:
            raise family.FamilyError(f"{arguments.family}: {name}: missing block")
    for name in names:
        writer = netlist.write_core if arguments.command == "netlist" else netlist.write_benches
        for path in writer(blocks[name], arguments.build):
            print(f"wrote {path}")


def tables_command(arguments):
    folder = f"{arguments.build}/tables"
    if not arguments.plot_only:
        for path in tables.build(folder, arguments.processes):
            print(f"wrote {path}")
    if arguments.plot or arguments.plot_only:
        from dasil import charts
        for path in charts.write(folder):
            print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dasil")
    parser.add_argument("--family", default="design/family.toml")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "benches"):
        command = commands.add_parser(name)
        command.add_argument("blocks", nargs="*")
        command.add_argument("--family", default=argparse.SUPPRESS)
        command.add_argument("--build", default=argparse.SUPPRESS)
    command = commands.add_parser("tables")
    command.add_argument("--build", default=argparse.SUPPRESS)
    command.add_argument("--processes", type=int, default=None)
    command.add_argument("--plot", action="store_true", help="also write the gm/ID charts")
    command.add_argument("--plot-only", action="store_true", help="write the charts from built tables")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            tables_command(arguments)
        else:
            block_command(arguments)
    except (family.FamilyError, tables.TableError, mim.MimError, spice.SpiceError) as error:
        print(f"dasil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
