import argparse
import sys

from . import compare, gmid, netlist, optimise, predict


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sizer",
        description="Sizing tool of the slew-rate matching detector.",
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    netlist.add_parser(commands)
    gmid.add_parser(commands)
    predict.add_parser(commands)
    compare.add_parser(commands)
    optimise.add_parser(commands)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
