# ==============================================================================
# wenrix/cli.py        command line of the wenrix flow
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

KITS = ("sky130",)
BLOCKS = ("tia",)


class UsageError(Exception):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise UsageError(f"unknown kit '{kit}'; known kits: {', '.join(KITS)}")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_layout(args):
    from wenrix.layout import tia_core
    from wenrix.netlist import load_sizing

    sizing = load_sizing(Path(args.sizing))
    tia_core.write_gds(sizing, Path(args.out))
    print(f"wrote {args.out}")
    return 0


def command_signoff(args):
    # The verdict is signoff's own: its output and exit code pass through unchanged.
    return subprocess.run(["signoff", "run", f"signoff/{args.block}.toml"]).returncode


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="wenrix", description="Sizes, draws and signs off a SKY130 optical TIA.")
    commands = top.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw a block's GDS from its sizes")
    layout.add_argument("block", choices=BLOCKS)
    layout.add_argument("--kit", default="sky130")
    layout.add_argument("--sizing", default="views/tia/sizing.json")
    layout.add_argument("--out", default="build/gds/tia_core.gds")
    layout.set_defaults(run=command_layout)

    signoff = commands.add_parser("signoff", help="run signoff on a block, verdict unchanged")
    signoff.add_argument("block", choices=BLOCKS)
    signoff.add_argument("--kit", default="sky130")
    signoff.set_defaults(run=command_signoff)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        check_kit(args.kit)
        return args.run(args)
    except (UsageError, ValueError, FileNotFoundError) as error:
        print(f"wenrix {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
