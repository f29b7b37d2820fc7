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
    for name in ("netlist",):
        command = commands.add_parser(name)
        command.add_argument("blocks", nargs="*")
    arguments = parser.parse_args(argv)

    try:
        blocks = family.load(arguments.family)
        names = arguments.blocks or list(blocks)
        for name in names:
            if name not in blocks:
                raise family.FamilyError(f"{arguments.family}: {name}: missing block")
        if arguments.command == "netlist":
            for name in names:
                for path in netlist.write(blocks[name], arguments.build):
                    print(f"wrote {path}")
    except family.FamilyError as error:
        print(f"dasil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
