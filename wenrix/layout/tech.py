# ==============================================================================
# wenrix/layout/tech.py        SKY130 GDS layers and drawing grid
# ==============================================================================

import klayout.db as db

DBU = 0.001           # um per database unit
GRID = 5              # manufacturing grid, database units

# ------------------------------------------------------------------------------
# GDS layer and datatype of each drawn layer
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "lvtn":     (125, 44),
    "hvtp":     (78, 44),
    "rpm":      (86, 20),
    "urpm":     (79, 20),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "capm":     (89, 44),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "boundary": (235, 4),
}

# label and pin purposes of the routing layers
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um(value):
    """Microns to database units, on the manufacturing grid."""
    units = round(value / DBU)
    if units % GRID:
        raise ValueError(f"{value} um is off the {GRID * DBU} um grid")
    return units


def snap(units):
    """Database units rounded up to the manufacturing grid."""
    return -(-units // GRID) * GRID
