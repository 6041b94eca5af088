# ==============================================================================
# wenrix/state.py        physical-state figure of a bandgap bench
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

RAW = "state.raw"

# vectors that every bench of bgr writes with its operating points: the
# bandgap's own supply current, which the deck computes, IREF and the law
# through their ammeters, and VREF
SUPPLY = "i(idd_bgr)"
IREF   = "i(vir)"
LAW    = "i(vlaw)"
VREF   = "v(vref)"

HEADER = ("Plotname", "Flags", "No. Variables", "No. Points")


class StateError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise StateError(message)


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def whole(text, what, path):
    try:
        value = int(text)
    except ValueError:
        raise StateError(f"{path}: {what} is '{text}', not a whole number") from None
    if value < 1:
        raise StateError(f"{path}: {what} is {value}")
    return value


def read_plot(lines, start, path):
    """One plot of an ascii raw file from its Title line: header, vectors and
    the next line. vectors maps each name to (type, values)."""
    if not lines[start].startswith("Title:"):
        raise StateError(f"{path}, line {start + 1}: a plot starts with 'Title:', not '{lines[start][:40]}'")

    # header
    header = {}
    index = start
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise StateError(f"{path}, line {index + 1}: '{lines[index][:40]}' is no header line")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise StateError(f"{path}: the plot of line {start + 1} has no Variables section")
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise StateError(f"{path}: the plot of line {start + 1} has no {', '.join(missing)}")
    if header["Flags"].split() != ["real"]:
        raise StateError(f"{path}: the plot of line {start + 1} is '{header['Flags']}', not real")
    count = whole(header["No. Variables"], "No. Variables", path)
    points = whole(header["No. Points"], "No. Points", path)
    index += 1

    # variables
    names = []
    kinds = []
    for number in range(count):
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 3 or fields[0] != str(number):
            raise StateError(f"{path}, line {index + 1}: variable {number} of {count} is missing or garbled")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())
        index += 1
    if len(set(names)) != count:
        raise StateError(f"{path}: the plot of line {start + 1} names a variable twice")
    if index == len(lines) or lines[index].strip() != "Values:":
        raise StateError(f"{path}: the plot of line {start + 1} has no Values section after its {count} variables")
    index += 1

    # values, each point led by its index
    tokens = []
    needed = points * (count + 1)
    while len(tokens) < needed:
        if index == len(lines) or lines[index].startswith("Title:"):
            raise StateError(f"{path}: the plot of line {start + 1} ends after {len(tokens)} of {needed} values")
        tokens += lines[index].split()
        index += 1
    if len(tokens) != needed:
        raise StateError(f"{path}: the plot of line {start + 1} holds {len(tokens)} values, not {needed}")
    values = [[] for _ in range(count)]
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise StateError(f"{path}: point {point} of the plot of line {start + 1} is labelled '{row[0]}'")
        for number, text in enumerate(row[1:]):
            try:
                value = float(text)
            except ValueError:
                raise StateError(f"{path}: {names[number]} is '{text}', not a number") from None
            if not math.isfinite(value):
                raise StateError(f"{path}: {names[number]} is {text}, not a finite number")
            values[number].append(value)

    vectors = {name: (kind, value) for name, kind, value in zip(names, kinds, values)}
    return header, vectors, index


def read_solutions(path):
    """Operating points of an ascii raw file, each a dict of name: (type, value)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StateError(f"cannot read {path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise StateError(f"{path} is not an ascii raw file") from None

    solutions = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        header, vectors, index = read_plot(lines, index, path)
        if header["Plotname"] != "Operating Point" or header["No. Points"] != "1":
            raise StateError(f"{path}: plot {len(solutions) + 1} is '{header['Plotname']}' "
                             f"of {header['No. Points']} points, not an operating point")
        solutions.append({name: (kind, value[0]) for name, (kind, value) in vectors.items()})
    if not solutions:
        raise StateError(f"{path} holds no plot")
    return solutions


# ------------------------------------------------------------------------------
# State
# ------------------------------------------------------------------------------

@dataclass
class Window:
    low: float
    high: float

    def margin(self, value):
        return min(value - self.low, self.high - value)

    def holds(self, value):
        return self.low <= value <= self.high

    def __str__(self):
        return f"{self.low:g} to {self.high:g}"


@dataclass
class Limits:
    rails: Window        # V
    supply: Window       # A
    iref: Window         # IREF over the law
    vref: Window         # V


def vector(solution, name, number):
    if name not in solution:
        raise StateError(f"solution {number} holds no {name}")
    return solution[name][1]


def worst(found, window):
    """(value, where) with the least margin in window; ties keep the first."""
    return min(found, key=lambda item: window.margin(item[0]))


def judge(solutions, limits):
    """Broken conditions over every solution, the worst value of each
    quantity, and a note for each broken condition."""
    broken = 0
    notes = []
    nodes, supplies, ratios, vrefs = [], [], [], []
    for number, solution in enumerate(solutions, 1):
        voltages = [(value, name) for name, (kind, value) in solution.items() if kind == "voltage"]
        if not voltages:
            raise StateError(f"solution {number} holds no node voltage")
        law = vector(solution, LAW, number)
        if law <= 0:
            raise StateError(f"solution {number}: the IREF law stand-in gives {law:g} A")
        supply = vector(solution, SUPPLY, number)
        ratio = vector(solution, IREF, number) / law
        vref = vector(solution, VREF, number)

        outside = [(value, name) for value, name in voltages if not limits.rails.holds(value)]
        if outside:
            value, name = worst(outside, limits.rails)
            broken += 1
            notes.append(f"solution {number}: {len(outside)} nodes outside {limits.rails} V, "
                         f"{name} at {value:.6g} V")
        if not limits.supply.holds(supply):
            broken += 1
            notes.append(f"solution {number}: supply current {supply * 1e3:.6g} mA, "
                         f"outside {limits.supply.low * 1e3:g} to {limits.supply.high * 1e3:g} mA")
        if not limits.iref.holds(ratio):
            broken += 1
            notes.append(f"solution {number}: IREF {ratio:.6g} times its law, outside {limits.iref}")
        if not limits.vref.holds(vref):
            broken += 1
            notes.append(f"solution {number}: VREF {vref:.6g} V, outside {limits.vref} V")

        nodes.append(worst(voltages, limits.rails) + (number,))
        supplies.append(supply)
        ratios.append(ratio)
        vrefs.append(vref)

    value, name, number = worst(nodes, limits.rails)
    notes.append(f"worst node {name} at {value:.6g} V in solution {number} of {len(solutions)}")
    figures = {
        "state_broken":     broken,
        "state_node_v":     value,
        "state_idd_ma":     min(supplies, key=limits.supply.margin) * 1e3,
        "state_iref_ratio": min(ratios, key=limits.iref.margin),
        "state_vref_v":     min(vrefs, key=limits.vref.margin),
    }
    return figures, notes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def window(low, high, what, scale=1.0):
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise StateError(f"{what} {low:g} to {high:g} is no window")
    return Window(low * scale, high * scale)


def environment_value(environ, name):
    text = environ.get(name, "").strip()
    if not text:
        raise StateError(f"{name} is not set")
    return text


def limits_of(args, vdd):
    if not math.isfinite(args.rail_margin_v) or args.rail_margin_v < 0:
        raise StateError(f"--rail-margin-v {args.rail_margin_v:g} is no margin")
    return Limits(rails=window(-args.rail_margin_v, vdd + args.rail_margin_v, "node window"),
                  supply=window(*args.supply_ma, "--supply-ma", 1e-3),
                  iref=window(*args.iref_law, "--iref-law"),
                  vref=window(*args.vref_v, "--vref-v"))


def parser():
    arguments = Arguments(prog="python3 -m wenrix.state",
                          description="Counts the broken physical-state conditions of a bandgap bench's "
                                      "operating points, read from state.raw in SIGNOFF_DIR.")
    arguments.add_argument("--solutions", type=int, required=True, help="operating points the bench writes")
    arguments.add_argument("--rail-margin-v", type=float, required=True, help="node voltages beyond VSS and VDD")
    arguments.add_argument("--supply-ma", type=float, nargs=2, required=True, metavar=("MIN", "MAX"))
    arguments.add_argument("--iref-law", type=float, nargs=2, required=True, metavar=("MIN", "MAX"),
                           help="IREF over its law")
    arguments.add_argument("--vref-v", type=float, nargs=2, required=True, metavar=("MIN", "MAX"))
    arguments.add_argument("--raw", default=RAW, help="in SIGNOFF_DIR")
    return arguments


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ

    # Error lines go to stderr and never hold "name = value", so that a run
    # that cannot be judged prints no figure and its rows fail.
    try:
        args = parser().parse_args(sys.argv[1:] if argv is None else argv)
        folder = Path(environment_value(environ, "SIGNOFF_DIR"))
        vdd_text = environment_value(environ, "SIGNOFF_VDD")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise StateError(f"SIGNOFF_VDD is '{vdd_text}', not a number") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise StateError(f"SIGNOFF_VDD is {vdd_text}, not a supply")
        limits = limits_of(args, vdd)

        solutions = read_solutions(folder / args.raw)
        if len(solutions) != args.solutions:
            raise StateError(f"{folder / args.raw} holds {len(solutions)} operating points, not {args.solutions}")
        figures, notes = judge(solutions, limits)
    except StateError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
