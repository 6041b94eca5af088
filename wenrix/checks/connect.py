# ==============================================================================
# wenrix/checks/connect.py        GDS reading and net connectivity for checks
# ==============================================================================

import argparse
from pathlib import Path

import klayout.db as db

from wenrix.layout.tech import DBU, LABEL, LAYERS, PIN

GDS = "build/gds/tia.gds"
CELL = "tia"

# first record of every GDSII stream: HEADER, two bytes of version
GDS_HEADER = b"\x00\x06\x00\x02"

# conductor, the cut above it, and the conductor that cut lands on
STACK = [
    ("li",   "mcon", "met1"),
    ("met1", "via",  "met2"),
    ("met2", "via2", "met3"),
]


class CheckError(Exception):
    """An input that a check cannot judge."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, cell_name):
    """The layout in path and its cell cell_name, flattened."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise CheckError(f"cannot read {path}: {reason}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"no cell {cell_name} in {path}")
    cell.flatten(True)
    return layout, cell


def inner_point(polygon):
    """A point strictly inside polygon, in dbu."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

class Nets:
    """Nets of a flat cell, from poly and diffusion up to met4, each with the
    set of texts that lie on it."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.raw = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
                    for name in LAYERS}
        self._connect()
        self.labels = self._labels()

    def _layer(self, name):
        return self.extractor.make_layer(self.layout.layer(*LAYERS[name]), name)

    def _connect(self):
        extractor = self.extractor
        layers = {name: self._layer(name) for name in
                  ("poly", "polyres", "diff", "tap", "licon", "li", "mcon", "met1", "via", "met2",
                   "via2", "met3", "via3", "met4", "capm")}

        # Resistor bodies and channels cut their conductors, and a via3 over
        # capm lands on the top plate only, to avoid shorting the MIM plates.
        gate_poly = layers["poly"] - layers["polyres"]
        source_drain = layers["diff"] - layers["poly"]
        via3_met3 = layers["via3"] - layers["capm"]
        via3_capm = layers["via3"] & layers["capm"]
        for name, region in (("gate_poly", gate_poly), ("source_drain", source_drain),
                             ("via3_met3", via3_met3), ("via3_capm", via3_capm)):
            extractor.register(region, name)

        conductors = [gate_poly, source_drain, layers["tap"], layers["licon"], via3_met3, via3_capm]
        conductors += [layers[name] for name in ("li", "mcon", "met1", "via", "met2", "via2", "met3",
                                                 "met4", "capm")]
        for region in conductors:
            extractor.connect(region)

        for lower in (gate_poly, source_drain, layers["tap"], layers["li"]):
            extractor.connect(layers["licon"], lower)
        for lower, cut, upper in STACK:
            extractor.connect(layers[lower], layers[cut])
            extractor.connect(layers[cut], layers[upper])
        extractor.connect(layers["met3"], via3_met3)
        extractor.connect(via3_met3, layers["met4"])
        extractor.connect(layers["capm"], via3_capm)
        extractor.connect(via3_capm, layers["met4"])
        extractor.extract_netlist()

        self.gate_poly = gate_poly
        self.tap = layers["tap"]
        self.metal = {name: layers[name] for name in ("li", "met1", "met2", "met3", "met4")}

    def _labels(self):
        labels = {}
        for purposes in (LABEL, PIN):
            for metal, (number, datatype) in purposes.items():
                index = self.layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                    point = shape.text.trans.disp.to_p()
                    net = self.extractor.probe_net(self.metal[metal], point)
                    if net is not None:
                        labels.setdefault(net.cluster_id, set()).add(shape.text.string)
        return labels

    def net_at(self, region, polygon):
        """Cluster id of the net on region under polygon, or None."""
        net = self.extractor.probe_net(region, inner_point(polygon))
        return None if net is None else net.cluster_id

    def names(self, net):
        return frozenset(self.labels.get(net, ()))


def describe(names):
    """Label set of a net as printed."""
    return ",".join(sorted(names)) if names else "unlabelled"


def box_um(box):
    return f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}; {box.right * DBU:.3f}, {box.top * DBU:.3f})"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(module, description, argv):
    """GDS path and cell of a check's command line."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("gds", nargs="?", default=GDS)
    parser.add_argument("--cell", default=CELL)
    return parser.parse_args(argv)


def columns(cells, widths):
    return "".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()


def verdict(name, failures, failed, passed):
    """Prints each failure and the last line; returns the exit code."""
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        print(f"{name} FAIL: {failed}")
        return 1
    print(f"{name} PASS: {passed}")
    return 0
