# ==============================================================================
# wenrix/kits.py        process kits: models, corners and table devices
# ==============================================================================

import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from wenrix.layout.mos import STRIP


class KitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Devices swept into the tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    name: str           # kit name without the sky130_fd_pr__ prefix
    kind: str           # "n" or "p"
    lengths: tuple      # um
    width: float        # um, one finger

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def instance(self):
        """The MOSFET inside the kit's subcircuit, for @ parameters."""
        return f"m{self.model}"

    @property
    def sign(self):
        return 1 if self.kind == "n" else -1

    @property
    def finger(self):
        """Junctions of one inner finger of a layout row, um and um^2.

        Drain and source each take half of a shared contacted strip, and the
        perimeter holds the gate edge, as Magic extracts them from mos.py rows."""
        area = round(self.width * STRIP / 2, 6)
        perimeter = round(self.width + STRIP, 6)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str            # nom, high or low
    cap: str


# ------------------------------------------------------------------------------
# SKY130
# ------------------------------------------------------------------------------

class Sky130:
    name = "sky130"

    corners = {
        "tt": Corner("tt", "tt", "nom",  "nom"),
        "ss": Corner("ss", "ss", "high", "high"),
        "ff": Corner("ff", "ff", "low",  "low"),
    }

    # Core fingers are 5 um wide and switch fingers 2 um. Each length costs
    # about 2.5 s of every corner and temperature, so the grids stay short,
    # and the gain switches are drawn at minimum length only.
    mos = {
        "nfet_01v8":     Mos("nfet_01v8",     "n", (0.15, 0.25, 0.5, 1.0), 5.0),
        "pfet_01v8":     Mos("pfet_01v8",     "p", (0.15, 0.25, 0.5, 1.0), 5.0),
        "nfet_01v8_lvt": Mos("nfet_01v8_lvt", "n", (0.15,),                2.0),
        "pfet_01v8_lvt": Mos("pfet_01v8_lvt", "p", (0.35, 0.5, 1.0),      2.0),
    }

    # The larger cell, because the table runs up to 100 uA an emitter.
    pnp = {"model": "sky130_fd_pr__pnp_05v5_W3p40L3p40", "cell": "W3p40L3p40", "area": 3.4 * 3.4}

    resistors = {
        "res_high_po":  "sky130_fd_pr__res_high_po_1p41",
        "res_xhigh_po": "sky130_fd_pr__res_xhigh_po_1p41",
    }
    resistor_width = 1.41
    capacitor = "sky130_fd_pr__cap_mim_m3_1"

    @property
    def root(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; the sky130 models are read from $PDK_ROOT/sky130A")
        return Path(pdk_root) / "sky130A" / "libs.tech" / "combined"

    @property
    def library(self):
        path = self.root / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"no sky130 model library at {path}")
        return path

    @property
    def fet_models(self):
        path = self.root / "continuous" / "models_fet.spice"
        if not path.is_file():
            raise KitError(f"no sky130 MOS models at {path}")
        return path

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"unknown corner '{name}'; known corners: {', '.join(self.corners)}")
        return self.corners[name]

    # --------------------------------------------------------------------------
    # Corner section
    # --------------------------------------------------------------------------

    def section(self, corner_name):
        """Library section of a corner with its passive corner swapped in and
        every include made absolute.

        The kit pairs its res and cap corners with typical transistors only,
        so ss and ff take the transistor section and change its passive
        includes, as signoff does."""
        corner = self.corner(corner_name)
        library = self.library
        text = library.read_text()
        match = re.search(rf"^\.lib\s+{corner.process}\s*$(.*?)^\.endl\s+{corner.process}\b",
                          text, re.M | re.S)
        if not match:
            raise KitError(f"{library} has no section {corner.process}")
        body = match.group(1)

        rescap = {"nom": "typical"}
        swaps = [
            ("parameters_res_nom.spice", f"parameters_res_{corner.res}.spice"),
            ("parameters_cap_nom.spice", f"parameters_cap_{corner.cap}.spice"),
            ("rescap/res_typical__cap_typical",
             f"rescap/res_{rescap.get(corner.res, corner.res)}__cap_{rescap.get(corner.cap, corner.cap)}"),
        ]
        for old, new in swaps:
            if old not in body:
                raise KitError(f"section {corner.process} of {library} does not include {old}")
            body = body.replace(old, new)

        lines = [f"* {self.name} corner {corner.name}: {corner.process} devices, "
                 f"res {corner.res}, cap {corner.cap}"]
        for line in body.splitlines():
            include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
            if include:
                path = (library.parent / include.group(1)).resolve()
                if not path.is_file():
                    raise KitError(f"corner {corner.name} includes {path}, which does not exist")
                line = f'.include "{path}"'
            lines.append(line)
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Model bins
    # --------------------------------------------------------------------------

    def pelgrom(self, name):
        """Threshold mismatch of one device in V um, sigma of a unit area,
        from the kit's mismatch switches and its mismatch factor."""
        text = (self.root / "continuous" / "models_global.spice").read_text()
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise KitError(f"the kit gives no threshold mismatch for {name}")
        factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*([-+0-9.eE]+)", self.library.read_text(), re.M)
        if not factor:
            raise KitError(f"{self.library} sets no mismatch_factor")
        return float(match.group(1)) * float(factor.group(1))

    @cached_property
    def bins(self):
        """Device name -> [(lmin, lmax, wmin, wmax)] in um, from the models."""
        text = self.fet_models.read_text()
        bins = {}
        for name in self.mos:
            model = f"sky130_fd_pr__{name}"
            block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S | re.I)
            if not block:
                raise KitError(f"{self.fet_models} has no subcircuit {model}")
            found = []
            for card in re.finditer(r"^\.model\s+\S+\s+[np]mos\b(.*?)(?=^\.model|\Z)",
                                    block.group(0), re.M | re.S | re.I):
                limits = []
                for key in ("lmin", "lmax", "wmin", "wmax"):
                    value = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card.group(1))
                    if not value:
                        raise KitError(f"a {model} bin in {self.fet_models} has no {key}")
                    limits.append(round(float(value.group(1)) * 1e6, 6))
                found.append(tuple(limits))
            if not found:
                raise KitError(f"{self.fet_models} has no model bins for {model}")
            bins[name] = found
        return bins

    def check_lengths(self, selection=None):
        """Every swept length and finger width must fall in a model bin."""
        selection = selection or {name: device.lengths for name, device in self.mos.items()}
        for name, lengths in selection.items():
            if name not in self.mos:
                raise KitError(f"unknown device '{name}'; known devices: {', '.join(self.mos)}")
            width = self.mos[name].width
            for length in lengths:
                if not any(lmin <= length <= lmax and wmin <= width <= wmax
                           for lmin, lmax, wmin, wmax in self.bins[name]):
                    raise KitError(f"{name} has no model bin at L = {length:g} um "
                                   f"(W = {width:g} um)")


# ------------------------------------------------------------------------------
# Registry
# ------------------------------------------------------------------------------

KITS = {"sky130": Sky130}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(KITS)}")
    return KITS[name]()
