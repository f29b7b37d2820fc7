# ------------------------------------------------------------------------
# cli.py
# Command line of dasil
# ------------------------------------------------------------------------
import argparse
import sys

from dasil import family, netlist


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
    arguments = parser.parse_args(argv)

    try:
        blocks = family.load(arguments.family)
        names = arguments.blocks or list(blocks)
        for name in names:
            if name not in blocks:
                raise family.FamilyError(f"{arguments.family}: {name}: missing block")
        for name in names:
            writer = netlist.write_core if arguments.command == "netlist" else netlist.write_benches
            for path in writer(blocks[name], arguments.build):
                print(f"wrote {path}")
    except family.FamilyError as error:
        print(f"dasil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
