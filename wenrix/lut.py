# ==============================================================================
# wenrix/lut.py        device tables from batch ngspice sweeps
# ==============================================================================

import json
import math
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import CancelledError, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wenrix import kits


class LutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

VGS        = np.round(np.arange(73) * 0.025, 3)           # V, 0 to 1.8
VDS        = np.round(0.05 + np.arange(18) * 0.1, 3)      # V, 0.05 to 1.75
VSB        = np.array([0.0, 0.4, 0.8])                     # V
NOISE_VGS  = np.round(np.arange(19) * 0.1, 3)             # V, 0 to 1.8
NOISE_VDS  = np.array([0.3, 0.9, 1.5])                     # V
FREQUENCY  = 1e8                                           # Hz, capacitances and noise
OMEGA      = 2 * math.pi * FREQUENCY
LOW        = 1e3                                           # Hz, conductances

PNP_CURRENT = np.logspace(-8, -4, 17)                      # A, four a decade
RES_LENGTH  = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])   # um
RES_BIAS    = 0.01                                         # V, below any voltage coefficient
CAP_SIDE    = np.array([2.0, 4.0, 7.0, 10.0, 20.0])        # um

TIMEOUT = 900      # s, one corner and temperature

# ammeter names: terminal measured, then terminal driven
AMMETERS = ("vgg", "vdg", "vgd", "vdd", "vgb", "vdb")


def table_name(kit_name, corner, temp):
    degrees = int(round(temp))
    text = f"m{-degrees}" if degrees < 0 else f"{degrees}"
    return f"{kit_name}_{corner}_{text}.npz"


def parse_corners(text, kit):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise kits.KitError("no corner given")
    for name in names:
        kit.corner(name)
    return list(dict.fromkeys(names))


def parse_temps(text):
    temps = []
    for word in text.split(","):
        word = word.strip()
        try:
            value = float(word)
        except ValueError:
            raise kits.KitError(f"temperature '{word}' is not a number in degrees C") from None
        if not math.isfinite(value) or value != round(value) or not -55 <= value <= 175:
            raise kits.KitError(f"temperature '{word}' must be whole degrees C from -55 to 175")
        temps.append(float(value))
    if not temps:
        raise kits.KitError("no temperature given")
    return list(dict.fromkeys(temps))


def spice_value(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def mos_line(name, drain, gate, source, body, device, length):
    finger = device.finger
    return (f"{name} {drain} {gate} {source} {body} {device.model} l={spice_value(length)} "
            f"w={spice_value(device.width)} ad={spice_value(finger['ad'])} as={spice_value(finger['as'])} "
            f"pd={spice_value(finger['pd'])} ps={spice_value(finger['ps'])}")


def block_deck(library, temp, device, length, tag):
    """One device and length, three copies at every V_DS, each driven in AC at
    one terminal. The gate-driven copies also carry the nested DC sweep."""
    sign = device.sign
    lines = [f"* lut block {device.name} l={spice_value(length)}",
             f'.include "{library}"',
             f".temp {spice_value(temp)}",
             "vg g 0 0",
             "vb b 0 0"]
    for index, vds in enumerate(VDS):
        lines += [
            f"vd{index} d{index} 0 {spice_value(sign * vds)}",
            f"vgg{index} gg{index} g dc 0 ac 1",
            f"vdg{index} dg{index} d{index} dc 0",
            mos_line(f"xg{index}", f"dg{index}", f"gg{index}", "0", "b", device, length),
            f"vgd{index} gd{index} g dc 0",
            f"vdd{index} dd{index} d{index} dc 0 ac 1",
            mos_line(f"xd{index}", f"dd{index}", f"gd{index}", "0", "b", device, length),
            f"vgb{index} gb{index} g dc 0",
            f"vdb{index} db{index} d{index} dc 0",
            f"vbb{index} bb{index} b dc 0 ac 1",
            mos_line(f"xb{index}", f"db{index}", f"gb{index}", "0", f"bb{index}", device, length),
        ]
    count = len(VDS)

    # DC sweep, gate inner and body outer
    gate_step = VGS[1] - VGS[0]
    body_step = VSB[1] - VSB[0]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(f"i(vdg{index})" for index in range(count)),
              f"dc vg 0 {spice_value(sign * VGS[-1])} {spice_value(sign * gate_step)} "
              f"vb 0 {spice_value(-sign * VSB[-1])} {spice_value(-sign * body_step)}",
              f"wrdata dc_{tag}.txt all",
              "delete all",
              "destroy all"]

    # AC admittances, one run a point. The plot holds only the saved currents
    # and is written whole, which is much faster than naming 108 vectors a run.
    ammeters = [f"{name}{index}" for name in AMMETERS for index in range(count)]
    lines.append("save " + " ".join(f"i({name})" for name in ammeters))
    lines.append("set appendwrite")
    for vsb in VSB:
        lines.append(f"alter vb dc = {spice_value(-sign * vsb)}")
        for vgs in VGS:
            lines += [f"alter vg dc = {spice_value(sign * vgs)}",
                      f"ac lin 3 {LOW:g} {FREQUENCY:g}",
                      f"wrdata ac_{tag}.txt all",
                      "destroy all"]
    lines += ["unset appendwrite", "delete all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def aux_deck(library, temp, kit, blocks):
    """Drain noise of every device and length, the PNP, resistors and MIM
    capacitor in one circuit."""
    lines = ["* lut noise and passives",
             f'.include "{library}"',
             f".temp {spice_value(temp)}"]

    # noise devices
    for kind in ("n", "p"):
        sign = 1 if kind == "n" else -1
        lines += [f"vg{kind} g{kind} 0 0 ac 1", f"vb{kind} b{kind} 0 0"]
        lines += [f"vd{kind}{index} d{kind}{index} 0 {spice_value(sign * vds)}"
                  for index, vds in enumerate(NOISE_VDS)]
    ammeters = []
    for position, (device, length, _) in enumerate(blocks):
        for index in range(len(NOISE_VDS)):
            name = f"n{position}_{index}"
            lines += [f"v{name} d{name} d{device.kind}{index} dc 0",
                      mos_line(f"x{name}", f"d{name}", f"g{device.kind}", "0", f"b{device.kind}",
                               device, length)]
            ammeters.append(f"i(v{name})")
    if ammeters:
        lines.append("bsum nout 0 v = " + ammeters[0])
        lines += [f"+ + {ammeter}" for ammeter in ammeters[1:]]

    # pnp, diode-connected with base and collector grounded
    for index, current in enumerate(PNP_CURRENT):
        lines += [f"ie{index} 0 e{index} dc {current:.6e}",
                  f"xq{index} 0 0 e{index} {kit.pnp['model']}"]

    # resistors at a small bias, body at ground
    for family, model in kit.resistors.items():
        for index, length in enumerate(RES_LENGTH):
            name = f"{family}_{index}"
            lines += [f"v{name} a{name} 0 dc {spice_value(RES_BIAS)}",
                      f"x{name} a{name} 0 0 {model} l={spice_value(length)}"]

    # resistor bodies, both heads driven together against the body
    for family, model in kit.resistors.items():
        for index, length in enumerate(RES_LENGTH):
            name = f"{family}_{index}"
            lines += [f"vb{name} b{name} 0 dc 0 ac 1",
                      f"xb{name} b{name} b{name} 0 {model} l={spice_value(length)}"]

    # MIM capacitors, square plates
    for index, side in enumerate(CAP_SIDE):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1",
                  f"xc{index} c{index} 0 {kit.capacitor} w={spice_value(side)} l={spice_value(side)}"]

    pnp = " ".join(f"v(e{index})" for index in range(len(PNP_CURRENT)))
    resistors = " ".join(f"i(v{family}_{index})" for family in kit.resistors
                         for index in range(len(RES_LENGTH)))
    capacitors = " ".join(f"i(vc{index})" for index in range(len(CAP_SIDE)))
    bodies = " ".join(f"i(vb{family}_{index})" for family in kit.resistors
                      for index in range(len(RES_LENGTH)))
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"wrdata pnp.txt {pnp}",
              f"wrdata res.txt {resistors}",
              "destroy all",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"wrdata cap.txt {capacitors}",
              f"wrdata body.txt {bodies}",
              "destroy all"]

    # noise, one run a point
    if ammeters:
        lines.append("set appendwrite")
        for vsb in VSB:
            lines += [f"alter vbn dc = {spice_value(-vsb)}", f"alter vbp dc = {spice_value(vsb)}"]
            for vgs in NOISE_VGS:
                lines += [f"alter vgn dc = {spice_value(vgs)}",
                          f"alter vgp dc = {spice_value(-vgs)}",
                          f"noise v(nout) vgn lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
                          "setplot noise1",
                          "wrdata noise.txt all",
                          "destroy all"]
        lines.append("unset appendwrite")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main_deck(files):
    # Every block is its own circuit and loads the kit section again (about
    # 0.4 s), because ngspice's setup for each run grows faster than the
    # circuit, so one circuit of all blocks takes longer than the reloads.
    lines = ["* lut set", ".control", "set num_threads=1"]
    for name in files:
        lines += [f"source {name}", "remcirc"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading what ngspice wrote
# ------------------------------------------------------------------------------

class Written:
    """A wrdata file with vector names: every header line names the columns
    of the rows below it, and all headers must agree."""

    def __init__(self, path, rows):
        self.path = path
        if not path.is_file():
            raise LutError(f"ngspice wrote no {path.name}")
        header = None
        values = []
        for line_number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                row = None
            if row is None:
                if header is None:
                    header = words
                elif words != header:
                    raise LutError(f"{path.name} line {line_number}: vector names changed")
                continue
            if header is None:
                raise LutError(f"{path.name} line {line_number}: numbers before any vector names")
            if len(row) != len(header):
                raise LutError(f"{path.name} line {line_number}: {len(row)} columns, "
                               f"expected {len(header)}")
            if not all(math.isfinite(value) for value in row):
                raise LutError(f"{path.name} line {line_number}: value is not finite")
            values.append(row)
        if len(values) != rows:
            raise LutError(f"{path.name}: {len(values)} rows, expected {rows}")
        self.names = header
        self.data = np.array(values)

    def real(self, name):
        columns = [index for index, word in enumerate(self.names) if word == name.lower()]
        if len(columns) != 1:
            raise LutError(f"{self.path.name}: {len(columns)} columns named {name}, expected 1")
        return self.data[:, columns[0]]

    def complex(self, name):
        columns = [index for index, word in enumerate(self.names) if word == name.lower()]
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise LutError(f"{self.path.name}: no complex column pair named {name}")
        return self.data[:, columns[0]] + 1j * self.data[:, columns[1]]

    def check_scale(self, expected):
        if not np.allclose(self.data[:, 0], expected, rtol=1e-9, atol=1e-9):
            raise LutError(f"{self.path.name}: sweep values differ from the grid")


def read_block(folder, device, tag):
    sign = device.sign
    points = len(VSB) * len(VGS)
    count = len(VDS)
    shape = (len(VSB), len(VGS), count)

    def currents(column, name):
        return np.stack([column(f"{name}{index}#branch") for index in range(count)],
                        axis=-1).reshape(shape)

    # Every ammeter has its plus node at the device, so the current into a
    # terminal is minus the ammeter current. Polarity drops out of the
    # admittances, and pfet currents come out as magnitudes.
    written = Written(folder / f"dc_{tag}.txt", points)
    written.check_scale(np.tile(sign * VGS, len(VSB)))
    table = {"id": -sign * currents(written.real, "vdg")}

    # Each run solves at a low frequency, halfway and at 100 MHz. The
    # halfway point is there because ngspice gives only one point for lin 2.
    written = Written(folder / f"ac_{tag}.txt", 3 * points)
    written.check_scale(np.tile([LOW, (LOW + FREQUENCY) / 2, FREQUENCY], points))
    low = {}
    high = {}
    for name in AMMETERS:
        triples = np.stack([written.complex(f"{name}{index}#branch") for index in range(count)],
                           axis=-1).reshape(points, 3, count)
        low[name] = -triples[:, 0, :].reshape(shape)
        high[name] = -triples[:, 2, :].reshape(shape)

    # Conductances are the real parts at the terminals, so they include the
    # kit's series source and drain resistance as the circuit sees it. At
    # 100 MHz the real parts carry RC terms of some 1e-10 S, which would
    # swamp the conductances of an off device.
    table["gm"] = low["vdg"].real
    table["gds"] = low["vdd"].real
    table["gmb"] = low["vdb"].real

    table["cgg"] = high["vgg"].imag / OMEGA
    table["cdg"] = -high["vdg"].imag / OMEGA
    table["cgd"] = -high["vgd"].imag / OMEGA
    table["cdd"] = high["vdd"].imag / OMEGA
    cgb = -high["vgb"].imag / OMEGA
    table["cgs"] = table["cgg"] - table["cgd"] - cgb
    return table


def read_aux(folder, kit, blocks):
    result = {}
    written = Written(folder / "pnp.txt", 1)
    result["vbe"] = np.array([written.real(f"v(e{index})")[0]
                              for index in range(len(PNP_CURRENT))])

    written = Written(folder / "res.txt", 1)
    current = -np.array([[written.real(f"i(v{family}_{index})")[0]
                          for index in range(len(RES_LENGTH))] for family in kit.resistors])
    if not np.all(current > 0):
        raise LutError("res.txt: a resistor carries no current at its bias")
    result["resistance"] = RES_BIAS / current

    written = Written(folder / "cap.txt", 1)
    written.check_scale(np.full(1, FREQUENCY))
    result["capacitance"] = -np.array([written.complex(f"i(vc{index})")[0].imag
                                       for index in range(len(CAP_SIDE))]) / OMEGA

    written = Written(folder / "body.txt", 1)
    written.check_scale(np.full(1, FREQUENCY))
    result["body"] = -np.array([[written.complex(f"i(vb{family}_{index})")[0].imag
                                 for index in range(len(RES_LENGTH))] for family in kit.resistors]) / OMEGA

    if blocks:
        points = len(VSB) * len(NOISE_VGS)
        written = Written(folder / "noise.txt", points)
        written.check_scale(np.full(points, FREQUENCY))

        # The drain short sees all of the device's noise; the sum leaves out
        # only its flicker part, which keeps the channel and resistor thermal noise.
        sid = np.empty((len(VSB), len(NOISE_VGS), len(blocks), len(NOISE_VDS)))
        for position, (device, _, _) in enumerate(blocks):
            for index in range(len(NOISE_VDS)):
                prefix = f"onoise.m.xn{position}_{index}.{device.instance}."
                parts = [name for name in written.names
                         if name.startswith(prefix) and name != prefix + "1overf"]
                if prefix + "id" not in parts:
                    raise LutError(f"noise.txt: no channel noise of {prefix[7:-1]}")
                thermal = sum(written.real(name) ** 2 for name in parts)
                sid[:, :, position, index] = thermal.reshape(len(VSB), len(NOISE_VGS))
        result["sid"] = sid
    return result


# ------------------------------------------------------------------------------
# One corner and temperature
# ------------------------------------------------------------------------------

def ngspice_version(simulator):
    try:
        output = subprocess.run([simulator, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LutError(f"cannot run {simulator}: {error}") from None
    for line in output.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise LutError(f"{simulator} -v printed no ngspice version")


def run_set(kit, corner, temp, selection, out, simulator="ngspice", version=""):
    """Sweep one corner and temperature and write its table atomically."""
    final = out / table_name(kit.name, corner, temp)
    folder = out / "run" / final.stem
    try:
        final.unlink(missing_ok=True)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        blocks = write_decks(kit, corner, temp, selection, folder)
    except OSError as error:
        raise LutError(f"{final.stem}: cannot write its decks: {error}") from None

    # run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as handle:
            status = subprocess.run([simulator, "-b", "set.sp"], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise LutError(f"{final.stem}: ngspice ran over {TIMEOUT} s, see {log}") from None
    except OSError as error:
        raise LutError(f"{final.stem}: cannot run {simulator}: {error}") from None
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower():
            raise LutError(f"{final.stem}: ngspice: {line.strip()[:120]} (see {log})")
    if status != 0:
        raise LutError(f"{final.stem}: ngspice exited with status {status}, see {log}")

    # read
    try:
        tables = {tag: read_block(folder, device, tag) for device, _, tag in blocks}
        aux = read_aux(folder, kit, blocks)
    except LutError as error:
        raise LutError(f"{final.stem}: {error}") from None
    arrays = assemble(kit, corner, temp, selection, blocks, tables, aux, version)

    # write, then rename
    try:
        handle = tempfile.NamedTemporaryFile(dir=out, prefix=f".{final.stem}.", suffix=".tmp",
                                             delete=False)
        try:
            with handle:
                np.savez_compressed(handle, **arrays)
            os.chmod(handle.name, 0o644)
            os.replace(handle.name, final)
        finally:
            Path(handle.name).unlink(missing_ok=True)
    except OSError as error:
        raise LutError(f"{final.stem}: cannot write the table: {error}") from None
    shutil.rmtree(folder, ignore_errors=True)
    return final


def write_decks(kit, corner, temp, selection, folder):
    library = folder / "kit.lib"
    library.write_text(kit.section(corner))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    blocks = []
    files = []
    for name, lengths in selection.items():
        device = kit.mos[name]
        for index, length in enumerate(lengths):
            tag = f"{name}_{index}"
            deck = folder / f"block_{tag}.cir"
            deck.write_text(block_deck(library, temp, device, length, tag))
            blocks.append((device, length, tag))
            files.append(deck.name)
    (folder / "aux.cir").write_text(aux_deck(library, temp, kit, blocks))
    files.append("aux.cir")
    (folder / "set.sp").write_text(main_deck(files))
    return blocks


def assemble(kit, corner, temp, selection, blocks, tables, aux, version):
    grid = {
        "vgs": VGS.tolist(), "vds": VDS.tolist(), "vsb": VSB.tolist(),
        "noise_vgs": NOISE_VGS.tolist(), "noise_vds": NOISE_VDS.tolist(),
        "frequency": FREQUENCY, "conductance_frequency": LOW,
        "lengths": {name: list(lengths) for name, lengths in selection.items()},
        "widths": {name: kit.mos[name].width for name in selection},
        "pnp": {"model": kit.pnp["model"], "cell": kit.pnp["cell"], "area_um2": kit.pnp["area"],
                "ie": PNP_CURRENT.tolist()},
        "resistors": {family: model for family, model in kit.resistors.items()},
        "res_width": kit.resistor_width, "res_bias": RES_BIAS, "res_length": RES_LENGTH.tolist(),
        "cap_model": kit.capacitor, "cap_side": CAP_SIDE.tolist(),
    }
    arrays = {
        "meta/kit":     np.array(kit.name),
        "meta/corner":  np.array(corner),
        "meta/temp":    np.array(float(temp)),
        "meta/ngspice": np.array(version),
        "meta/grid":    np.array(json.dumps(grid)),
    }

    sid = aux.get("sid")
    for name, lengths in selection.items():
        device = kit.mos[name]
        positions = [position for position, (block, _, _) in enumerate(blocks)
                     if block.name == name]
        tags = [blocks[position][2] for position in positions]
        arrays[f"{name}/l"] = np.array(lengths, dtype=float)
        arrays[f"{name}/w"] = np.array(device.width)
        arrays[f"{name}/finger"] = np.array(json.dumps(device.finger))
        arrays[f"{name}/vgs"] = VGS.copy()
        arrays[f"{name}/vds"] = VDS.copy()
        arrays[f"{name}/vsb"] = VSB.copy()
        for key in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd"):
            arrays[f"{name}/{key}"] = np.stack([tables[tag][key] for tag in tags])
        arrays[f"{name}/noise_vgs"] = NOISE_VGS.copy()
        arrays[f"{name}/noise_vds"] = NOISE_VDS.copy()
        arrays[f"{name}/sid"] = np.stack([sid[:, :, position, :] for position in positions])

    arrays["pnp_05v5/ie"] = PNP_CURRENT.copy()
    arrays["pnp_05v5/vbe"] = aux["vbe"]
    arrays["pnp_05v5/area"] = np.array(kit.pnp["area"])
    for row, family in enumerate(kit.resistors):
        arrays[f"{family}/l"] = RES_LENGTH.copy()
        arrays[f"{family}/r"] = aux["resistance"][row]
        arrays[f"{family}/c"] = aux["body"][row]
        arrays[f"{family}/w"] = np.array(kit.resistor_width)
    arrays["cap_mim_m3_1/side"] = CAP_SIDE.copy()
    arrays["cap_mim_m3_1/c"] = aux["capacitance"]
    return arrays


# ------------------------------------------------------------------------------
# Every corner and temperature
# ------------------------------------------------------------------------------

def build(kit_name="sky130", corners=("tt",), temps=(27.0,), out=Path("build/lut"), jobs=None,
          selection=None, simulator="ngspice"):
    """Write one table per corner and temperature; returns their paths.

    selection maps device names to lengths and defaults to the kit's grids.
    Every input is checked before the first run."""
    kit = kits.kit(kit_name)
    for corner in corners:
        kit.section(corner)
    selection = selection or {name: list(device.lengths) for name, device in kit.mos.items()}
    kit.check_lengths(selection)
    temps = parse_temps(",".join(f"{temp:g}" for temp in temps))
    if jobs is not None and jobs < 1:
        raise ValueError(f"jobs must be at least 1, not {jobs}")

    # ngspice runs in each set's folder, so every path in a deck is absolute
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    version = ngspice_version(simulator)
    sets = [(corner, temp) for corner in corners for temp in temps]
    workers = max(1, min(len(os.sched_getaffinity(0)), jobs or len(sets), len(sets)))

    paths = []
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_set, kit, corner, temp, selection, out, simulator, version)
                   for corner, temp in sets]
        for future in futures:
            try:
                paths.append(future.result())
            except CancelledError:
                continue
            except LutError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
    try:
        (out / "run").rmdir()
    except OSError:
        pass
    if failures:
        more = f" ({len(failures) - 1} more sets failed)" if len(failures) > 1 else ""
        raise LutError(failures[0] + more)
    return paths
