# ==============================================================================
# wenrix/checks/pairs.py        input pair rows and their gate fingers
# ==============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from wenrix.checks.connect import CheckError, box_um

INPUT = "IN"

# pair: implant of its diffusion, source rail, ring tap, its implant and
# whether the ring lies in the n-well
PAIRS = {
    "NMOS": {"implant": "nsdm", "rail": "VSS",  "ring": "p+", "ring_implant": "psdm", "well": False},
    "PMOS": {"implant": "psdm", "rail": "VDDA", "ring": "n+", "ring_implant": "nsdm", "well": True},
}


@dataclass
class Gate:
    polygon: db.Polygon
    net: int
    names: frozenset


@dataclass
class Pair:
    name: str
    rail: str
    diffusion: db.Region
    gates: list = field(default_factory=list)


def find(nets):
    """One pair for each entry of PAIRS: the diffusion crossed by a gate on IN
    under that pair's implant. Raises CheckError unless each is found once."""
    diffusion = nets.raw["diff"].merged()
    poly = nets.raw["poly"]
    found = {name: [] for name in PAIRS}
    for polygon in diffusion.each():
        row = db.Region(polygon)
        gates = []
        for gate in (poly & row).merged().each():
            net = nets.net_at(nets.gate_poly, gate)
            gates.append(Gate(gate, net, nets.names(net)))
        if not any(INPUT in gate.names for gate in gates):
            continue

        for name, rules in PAIRS.items():
            if (row - nets.raw[rules["implant"]]).is_empty():
                found[name].append(Pair(name, rules["rail"], row, gates))
                break
        else:
            box = box_um(polygon.bbox())
            raise CheckError(f"the diffusion at {box} has a gate on {INPUT} but lies under neither implant")

    pairs = []
    for name, rows in found.items():
        if not rows:
            raise CheckError(f"no {name} pair (diffusion crossed by a gate on {INPUT}) in {nets.cell.name}")
        if len(rows) > 1:
            boxes = ", ".join(box_um(row.diffusion.bbox()) for row in rows)
            raise CheckError(f"{len(rows)} {name} rows have gates on {INPUT} ({boxes}); one pair of each type is expected")
        pairs.append(rows[0])
    return pairs

