# ------------------------------------------------------------------------
# cli.py
# Command line of dasil
# ------------------------------------------------------------------------
import argparse
import sys

from dasil import family, mim, netlist, plan, spice, tables

RECORDS = "design/sized"


def block_command(arguments):
    # Netlists and benches come from each block's committed record unless
    # another file is named.
    if not arguments.blocks and arguments.family is None:
        raise family.FamilyError("name the blocks, or a file with --family")
    writer = netlist.write_core if arguments.command == "netlist" else netlist.write_benches
    for name in arguments.blocks or list(family.load(arguments.family)):
        path = arguments.family or f"{RECORDS}/{name}.toml"
        for written in writer(family.block(path, name), arguments.build):
            print(f"wrote {written}")
    if arguments.command == "benches" and not plan.report():
        raise plan.PlanError(f"the planned simulation of the CI run passes {plan.LIMIT_NS:.0f} ns")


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
    parser.add_argument("--family", default=None)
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
    except (family.FamilyError, tables.TableError, mim.MimError, spice.SpiceError, plan.PlanError) as error:
        print(f"dasil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
