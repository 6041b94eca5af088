# ==============================================================================
# wenrix/cli.py        command line of the wenrix flow
# ==============================================================================

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

BLOCKS = ("tia",)

SIGNED = ("tia", "bgr")

DEFAULT_SPEC   = {"tia": "specs/tia.toml", "bandgap": "specs/bgr.toml"}
DEFAULT_SIZING = {"tia": "views/tia/sizing.json", "bandgap": "views/bgr/sizing.json"}


class UsageError(Exception):
    pass


def check_kit(name):
    from wenrix import kits

    kits.kit(name)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_bound(args):
    from wenrix import bound, kits, tables

    kits.kit(args.kit).corner(args.corner)
    numbers = {}
    for option, text in (("--temp", args.temp), ("--gmid", args.gmid)):
        try:
            numbers[option] = float(text)
        except ValueError:
            raise UsageError(f"{option} takes a plain number, not '{text}'") from None
    c_pd = bound.parse_value(args.cin, "--cin")
    bw = bound.parse_value(args.bw, "--bw")
    c_in = None if args.cin_amp is None else bound.parse_value(args.cin_amp, "--cin-amp")

    table = tables.open_tables(Path(args.tables), args.kit, args.corner, numbers["--temp"])
    result = bound.bound(table, c_pd, bw, gm_id=numbers["--gmid"], c_in=c_in)
    print(bound.report(result, table, given_c_in=c_in is not None))
    return 0


def command_layout(args):
    from wenrix.layout import tia
    from wenrix.netlist import load_sizing

    sizing = load_sizing(Path(args.sizing))
    for path in tia.write_gds(sizing, Path(args.out)):
        print(f"wrote {path}")
    return 0


def command_lut(args):
    from wenrix import kits, lut

    kit = kits.kit(args.kit)
    corners = lut.parse_corners(args.corner, kit)
    temps = lut.parse_temps(args.temp)
    start = time.monotonic()
    try:
        paths = lut.build(args.kit, corners, temps, Path(args.out), jobs=args.jobs)
    except lut.LutError as error:
        print(f"wenrix lut: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start

    total = 0
    for path in paths:
        size = path.stat().st_size
        total += size
        print(f"{path}  {size / 1e6:6.2f} MB")
    print(f"wenrix lut: {len(paths)} tables, {total / 1e6:.1f} MB, wall time {elapsed:.0f} s")
    return 0


def command_size(args):
    from wenrix import bandgap, size

    # the block picks its sizer and its default files
    sizer = {"tia": size, "bandgap": bandgap}[args.block]
    spec_path = Path(args.spec or DEFAULT_SPEC[args.block])
    out = Path(args.out or DEFAULT_SIZING[args.block])

    start = time.monotonic()
    spec = sizer.load_spec(spec_path, args.kit)
    try:
        sizing = sizer.size(spec, jobs=args.jobs)
    except size.SizeError as error:
        print(f"wenrix size {args.block}: {error}", file=sys.stderr)
        return 1
    sizer.report(sizing, print)
    sizer.write(sizing, out)
    print(f"wrote {out}")
    print(f"wenrix size {args.block}: wall time {time.monotonic() - start:.0f} s")
    return 0


def command_signoff(args):
    # The verdict is signoff's own: its output and exit code pass through unchanged.
    return subprocess.run(["signoff", "run", f"signoff/{args.block}.toml"]).returncode


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def command(commands, name, help, run, block=False):
    """A sub-command with the options that every command takes."""
    parsed = commands.add_parser(name, help=help)
    if block:
        parsed.add_argument("block", choices=BLOCKS)
    parsed.add_argument("--kit", default="sky130")
    parsed.set_defaults(run=run)
    return parsed


def parser():
    top = argparse.ArgumentParser(prog="wenrix", description="Sizes, draws and signs off a SKY130 optical TIA.")
    commands = top.add_subparsers(dest="command", required=True)

    bound = command(commands, "bound", "transimpedance limit and optimum R_F from the tables", command_bound)
    bound.add_argument("--cin", required=True, help="source (photodiode) capacitance C_PD, e.g. 104f")
    bound.add_argument("--bw", required=True, help="-3 dB bandwidth, e.g. 1.2G")
    bound.add_argument("--corner", default="tt")
    bound.add_argument("--temp", default="27")
    bound.add_argument("--tables", default="build/lut")
    bound.add_argument("--gmid", default="10", help="gm/ID of both core devices, S/A")
    bound.add_argument("--cin-amp", default=None, help="amplifier input capacitance C_IN (default C_PD)")

    layout = command(commands, "layout", "draw a block's GDS from its sizes", command_layout, block=True)
    layout.add_argument("--sizing", default="views/tia/sizing.json")
    layout.add_argument("--out", default="build/gds/tia.gds",
                        help="the top cell's GDS; tia_core.gds and tia_rail.gds go beside it")

    lut = command(commands, "lut", "sweep the kit's devices into tables", command_lut)
    lut.add_argument("--corner", default="tt,ss,ff")
    lut.add_argument("--temp", default="-40,27,125")
    lut.add_argument("--out", default="build/lut")
    lut.add_argument("--jobs", type=int, default=None, help="most ngspice runs at once")
    # Lets "--temp -40,27" through, which argparse would take for an option.
    lut._negative_number_matcher = re.compile(r"^-\d[\d.,-]*$")

    size = command(commands, "size", "size a block from its specification", command_size)
    size.add_argument("block", choices=sorted(DEFAULT_SPEC))
    size.add_argument("--spec", default=None, help="default specs/tia.toml or specs/bgr.toml")
    size.add_argument("--out", default=None,
                      help="default views/tia/ or views/bgr/sizing.json; the bandgap's schematic goes beside it")
    size.add_argument("--jobs", type=int, default=None, help="most ngspice runs at once")

    signoff = command(commands, "signoff", "run signoff on a block, verdict unchanged", command_signoff)
    signoff.add_argument("block", choices=SIGNED)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        check_kit(args.kit)
        return args.run(args)
    except (UsageError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"wenrix {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
