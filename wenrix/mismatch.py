# ==============================================================================
# wenrix/mismatch.py        Pelgrom estimate of the dark output offset
# ==============================================================================

import argparse
import ast
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wenrix import kits, rail, size, tia
from wenrix.netlist import load_sizing

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
INCLUDE    = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)

# draws of the kit's statistical functions
DRAWS = ("agauss", "gauss", "aunif", "unif", "limit")

FUNCTIONS = {
    "sqrt": math.sqrt,
    "exp":  math.exp,
    "log":  math.log,
    "ln":   math.log,
    "abs":  abs,
    "min":  min,
    "max":  max,
    "pow":  pow,
}


class MismatchError(kits.KitError):
    pass


# ------------------------------------------------------------------------------
# Kit text
# ------------------------------------------------------------------------------

def statements(text, where):
    """Logical lines: comments dropped and + continuations joined, also
    across comment lines, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(;|\s\$\s).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"{where}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def assignments(statement):
    return {name.lower(): value for name, value in ASSIGNMENT.findall(statement)}


@dataclass
class Subcircuit:
    name: str
    header: dict          # parameters of the .subckt line
    params: dict          # its own .param lines
    lines: list           # every statement inside


class Models:
    """Top-level parameters and subcircuits of one corner section, read in
    the order ngspice reads them, so that a later definition wins."""

    def __init__(self, kit, corner, switches):
        self.globals = {}
        self.subcircuits = {}
        self.read_text(kit.section(corner), f"{kit.name} corner {corner}", Path(kit.library).parent, set())
        self.globals.update({name.lower(): str(value) for name, value in switches.items()})

    def read_text(self, text, where, folder, seen):
        current = None
        for statement in statements(text, where):
            word = statement.split(None, 1)[0].lower()
            if current is not None:
                if word == ".ends":
                    self.subcircuits[current.name] = current
                    current = None
                else:
                    current.lines.append(statement)
                    if word == ".param":
                        current.params.update(assignments(statement[len(".param"):]))
                continue
            if word == ".subckt":
                fields = statement.split()
                if len(fields) < 2:
                    raise MismatchError(f"{where}: a .subckt line has no name")
                current = Subcircuit(fields[1].lower(), assignments(statement), {}, [])
            elif word == ".param":
                self.globals.update(assignments(statement[len(".param"):]))
            elif word == ".include":
                match = INCLUDE.match(statement)
                if not match:
                    raise MismatchError(f"{where}: cannot read the include '{statement}'")
                self.read_file((folder / match.group(1)).resolve(), seen)
        if current is not None:
            raise MismatchError(f"{where}: subcircuit {current.name} has no .ends")

    def read_file(self, path, seen):
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise MismatchError(f"the kit's model file {path} does not exist")
        self.read_text(path.read_text(errors="replace"), str(path), path.parent, seen)

    def subcircuit(self, model):
        found = self.subcircuits.get(model.lower())
        if found is None:
            raise MismatchError(f"the kit has no subcircuit {model}")
        return found


@functools.cache
def models(kit_name, corner, root):
    """The kit's models with the mismatch switched on, as signoff runs a
    sample. root only keys the cache, so that another PDK_ROOT is read anew."""
    return Models(kits.kit(kit_name), corner, {"MC_MM_SWITCH": 1})


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

class Scope:
    """Parameters of one level, each evaluated once on demand; a name that no
    level defines is an error. Every AGAUSS returns its mean plus draw times
    its sigma, and the names that a value used are kept."""

    def __init__(self, expressions, where, parent=None, draw=0.0):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.where = where
        self.parent = parent
        self.draw = parent.draw if parent else draw
        self.draws = parent.draws if parent else [0]
        self.values = {}
        self.busy = set()
        self.used = set()

    def value(self, name):
        name = name.lower()
        self.used.add(name)
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.busy:
                raise MismatchError(f"{self.where}: parameter {name} refers to itself")
            self.busy.add(name)
            self.values[name] = self.evaluate(self.expressions[name], name)
            self.busy.discard(name)
            return self.values[name]
        if self.parent is None:
            raise MismatchError(f"{self.where}: parameter {name} is not defined")
        return self.parent.value(name)

    def evaluate(self, text, name):
        body = text.strip()
        if body[:1] in ("{", "'"):
            body = body[1:-1]
        try:
            tree = ast.parse(body.strip().lower(), mode="eval")
        except SyntaxError:
            raise MismatchError(f"{self.where}: cannot read {name} = {text}") from None
        return float(self.node(tree.body, name, text))

    def node(self, node, name, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand, name, text)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self.node(node.left, name, text), self.node(node.right, name, text)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self.node(argument, name, text) for argument in node.args]
            function = node.func.id
            if function == "agauss" and len(arguments) == 3:
                mean, spread, sigmas = arguments
                self.draws[0] += 1
                return mean + self.draw * spread / sigmas
            if function in FUNCTIONS:
                return FUNCTIONS[function](*arguments)
            if function in DRAWS:
                raise MismatchError(f"{self.where}: {name} draws with {function}, which the estimate "
                                    f"does not read")
        raise MismatchError(f"{self.where}: cannot evaluate {name} = {text}")


# ------------------------------------------------------------------------------
# Threshold mismatch
# ------------------------------------------------------------------------------

def threshold_sigma(model, w, l, mult=1, kit_name="sky130", corner="tt"):
    """Sigma of the threshold shift (delvto, V) that the kit draws for one
    instance of a MOS subcircuit of finger width w and length l (um) with
    mult fingers, from its own expression with the mismatch switched on.

    The kit's other mismatch terms (oxide thickness, mobility) are commented
    out for the core devices, so the threshold is all it draws. Any other
    parameter of the subcircuit that draws is an error here."""
    kit = kits.kit(kit_name)
    found = models(kit_name, corner, str(kit.root))
    circuit = found.subcircuit(model)
    where = f"{kit_name} {model}"

    devices = [line for line in circuit.lines if line[:1].lower() == "m"]
    if len(devices) != 1:
        raise MismatchError(f"{where}: the subcircuit holds {len(devices)} MOSFETs, not one")
    instance = assignments(devices[0])
    if "delvto" not in instance:
        raise MismatchError(f"{where}: the MOSFET has no delvto")

    def shift(draw):
        top = Scope(found.globals, where, draw=draw)
        local = Scope({**circuit.header, **circuit.params, "w": repr(w), "l": repr(l), "mult": repr(mult)},
                      where, top)
        device = Scope({"delvto": instance["delvto"]}, where, local)
        return device.value("delvto"), device, local

    # linear in the one draw
    low, _, _ = shift(-1.0)
    middle, device, local = shift(0.0)
    high, _, _ = shift(1.0)
    if device.draws[0] != 1:
        raise MismatchError(f"{where}: delvto holds {device.draws[0]} mismatch draws, not one")
    if not math.isclose(high - middle, middle - low, rel_tol=1e-9, abs_tol=1e-15):
        raise MismatchError(f"{where}: delvto is not linear in its mismatch draw")

    # no other drawn parameter
    entries = {**circuit.params, **instance}
    others = [name for name, text in entries.items()
              if any(f"{draw}(" in text.lower() for draw in DRAWS) and name != "delvto"
              and name not in local.used]
    if others:
        raise MismatchError(f"{where}: the kit also draws {', '.join(sorted(others))}, which the estimate "
                            f"leaves out")
    return abs(high - middle)


# ------------------------------------------------------------------------------
# Dark offset
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Offset:
    sigma_vtn: float      # V, threshold of the main NMOS, all fingers
    sigma_vtp: float      # V, threshold of the main PMOS
    gm_n: float           # S
    gds_n: float
    gm_p: float
    gds_p: float
    trip: float           # V, sigma of one inverter's trip point
    offset: float         # V, sigma of V(OUTP) - V(OUTN)


def trip_sigma(gm_n, gds_n, gm_p, gds_p, sigma_vtn, sigma_vtp):
    """Sigma of a self-biased inverter's trip point, V.

    With gate and drain joined, a threshold shift dV of either device moves
    the trip point by gm dV over the node's conductance gm_n + gds_n + gm_p +
    gds_p. A positive delvto raises the trip point for both types, because
    it weakens the NMOS and, with the PMOS vth0 negative, strengthens the
    PMOS. The draws are independent, so the parts add in quadrature."""
    conductance = gm_n + gds_n + gm_p + gds_p
    if not conductance > 0:
        raise MismatchError(f"the inverter's conductance is {conductance:g} S")
    return math.hypot(gm_n * sigma_vtn, gm_p * sigma_vtp) / conductance


def dark_offset(sizing, bias, kit_name="sky130", corner="tt"):
    """Sigma of OUTP - OUTN in the dark at code 3.

    Each inverter is self-biased through its R_F, which carries no DC
    current, so the offset is the difference of the two trip points. At code
    3 the gain switches are off with no voltage across them, and the rail and
    the decoder are shared by both halves, so only the four inverter devices
    count. bias is the main inverter's tia.Bias (n and p points of the whole
    device)."""
    core = sizing["core"]
    sigmas = {}
    for kind in ("nfet", "pfet"):
        device = core[kind]
        sigmas[kind] = threshold_sigma(device["model"], device["w"], device["l"], device["fingers"],
                                       kit_name, corner)
    n, p = bias.n, bias.p
    trip = trip_sigma(n["gm"], n["gds"], p["gm"], p["gds"], sigmas["nfet"], sigmas["pfet"])
    return Offset(sigma_vtn=sigmas["nfet"], sigma_vtp=sigmas["pfet"], gm_n=n["gm"], gds_n=n["gds"],
                  gm_p=p["gm"], gds_p=p["gds"], trip=trip, offset=math.sqrt(2) * trip)


def table_bias(spec, sizing, corner="tt", temp=27.0):
    """The main inverter's dark bias from the device tables, on the rail's
    own operating point at IREF of the law."""
    search = size.Search(spec, log=lambda line: None)
    design = tia.design_of(sizing)
    condition = search.condition(design, rail.sizes_of(sizing), (corner, float(temp), 1.0))
    return tia.Bias(condition, design)


def estimate(spec_path, sizing_path, corner="tt", temp=27.0, root=None):
    spec = size.load_spec(spec_path, root=root)
    sizing = load_sizing(sizing_path)
    return dark_offset(sizing, table_bias(spec, sizing, corner, temp), spec.kit, corner)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wenrix.mismatch",
                                     description="Pelgrom estimate of the dark offset of tia at code 3")
    parser.add_argument("--spec", default="specs/tia.toml")
    parser.add_argument("--sizing", default="views/tia/sizing.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        found = estimate(args.spec, args.sizing, args.corner, args.temp)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sigma_vtn_mv    = {1e3 * found.sigma_vtn:.4f}")
    print(f"sigma_vtp_mv    = {1e3 * found.sigma_vtp:.4f}")
    print(f"gm_n_ms         = {1e3 * found.gm_n:.4f}")
    print(f"gm_p_ms         = {1e3 * found.gm_p:.4f}")
    print(f"gds_n_ms        = {1e3 * found.gds_n:.4f}")
    print(f"gds_p_ms        = {1e3 * found.gds_p:.4f}")
    print(f"trip_sigma_mv   = {1e3 * found.trip:.4f}")
    print(f"offset_sigma_mv = {1e3 * found.offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
