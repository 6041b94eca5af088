# ==============================================================================
# tests/test_tables.py        device tables against independent ngspice runs
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wenrix import kits, tables

ROOT     = Path(__file__).resolve().parents[1]
LUT      = ROOT / "build/lut"
KIT      = "sky130"
COMBINED = kits.kit(KIT).root
PREFIX   = "sky130_fd_pr__"

NMOS     = "nfet_01v8"
OMEGA    = 2 * math.pi * 1e8
STEP     = 1e-3      # V, finite-difference step of gm and gds
GM_ID    = 12.0      # S/A, target of the by-gm/ID check
PNP_CELL = {0.68 ** 2: "pnp_05v5_W0p68L0p68", 3.40 ** 2: "pnp_05v5_W3p40L3p40"}    # um^2

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Tables and grid points
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    return tables.open_tables(LUT, KIT, "tt", 27)


def nearest(axis, value):
    return float(axis[np.argmin(np.abs(axis - value))])


def grid_point(device, vsb=0.0):
    """The grid bias nearest to L 0.15, V_GS 0.9, V_DS 0.9."""
    return {"l":   nearest(device.l, 0.15),
            "vgs": nearest(device.vgs, 0.9),
            "vds": nearest(device.vds, 0.9),
            "vsb": nearest(device.vsb, vsb)}


def vgs_at_density(device, density, l, vds, vsb):
    """V_GS where I_D / W reaches density (A/um), from the V_GS grid in log I_D."""
    currents = np.array([device.point(l, vgs, vds, vsb)["id"] for vgs in device.vgs]) / device.w
    assert np.all(np.diff(currents) > 0), f"{device.name}: I_D does not rise with V_GS"
    return float(np.interp(math.log(density), np.log(currents), device.vgs))


def spice(value):
    return f"{float(value):.10g}"


def relative(value, reference):
    return abs(value / reference - 1)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def simulate(folder, title, lines, control, table):
    deck = [title,
            f".lib {COMBINED / 'sky130.lib.spice'} {table.corner}",
            f".temp {table.temp:g}",
            *lines,
            ".control", *control, ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(COMBINED / "spinit", folder / ".spiceinit")

    # Loading the kit takes about 10 s; the time-out only catches a hung run.
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    (folder / "check.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'check.log'}"
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def junctions(device):
    return " ".join(f"{key}={spice(device.finger[key])}" for key in tables.FINGER_KEYS)


def mos(tag, table, name, l, vgs, vds, vsb, copies=1, drive=None):
    """One device at a magnitude bias; its drain meter reads a positive I_D."""
    device = table.device(name)
    sign = 1 if name.startswith("nfet") else -1
    ac = {terminal: " ac 1" if terminal == drive else "" for terminal in ("gate", "drain", "source")}
    meter = f"vm{tag} dd{tag} d{tag} dc 0" if sign > 0 else f"vm{tag} d{tag} dd{tag} dc 0"
    return [f"vgc{tag} gc{tag} 0 dc {spice(vgs)}{ac['gate']}",
            f"vdc{tag} dc{tag} 0 dc {spice(vds)}{ac['drain']}",
            f"eg{tag} g{tag} 0 gc{tag} 0 {sign}",
            f"ed{tag} dd{tag} 0 dc{tag} 0 {sign}",
            f"vs{tag} s{tag} 0 dc 0{ac['source']}",
            f"vb{tag} b{tag} 0 dc {spice(-sign * vsb)}",
            meter,
            f"x{tag} d{tag} g{tag} s{tag} b{tag} {PREFIX}{name} w={spice(device.w)} l={spice(l)}"
            f" m={copies} {junctions(device)}"]


def derivatives(tag, vgs, vds):
    return [f"dc vgc{tag} {spice(vgs - STEP)} {spice(vgs + STEP)} {spice(STEP)}",
            f"let current = vm{tag}#branch",
            f"let id_{tag} = current[1]",
            f"let gm_{tag} = (current[2] - current[0]) / {spice(2 * STEP)}",
            f"let points_{tag} = length(current)",
            f"print id_{tag} gm_{tag} points_{tag}",
            f"dc vdc{tag} {spice(vds - STEP)} {spice(vds + STEP)} {spice(STEP)}",
            f"let current = vm{tag}#branch",
            f"let gds_{tag} = (current[2] - current[0]) / {spice(2 * STEP)}",
            f"print gds_{tag}"]


def pnp_cell(area):
    for cell_area, cell in PNP_CELL.items():
        if relative(area, cell_area) < 0.01:
            return cell
    raise AssertionError(f"pnp_05v5/area {area} matches no kit cell")


# ------------------------------------------------------------------------------
# Direct operating points (one ngspice run)
# ------------------------------------------------------------------------------

# tag: device, V_SB or V_BS magnitude
DIRECT = {
    "n": (NMOS,            0.0),
    "p": ("pfet_01v8",     0.4),
    "s": ("nfet_01v8_lvt", 0.8),
}


@pytest.fixture(scope="module")
def direct(typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    lines, control, biases = [], [], {}

    for tag, (name, vsb) in DIRECT.items():
        bias = grid_point(typical.device(name), vsb)
        biases[tag] = bias
        lines += mos(tag, typical, name, bias["l"], bias["vgs"], bias["vds"], bias["vsb"])
        control += derivatives(tag, bias["vgs"], bias["vds"])

    # bias chosen by gm/ID, on the V_DS grid
    nmos = typical.device(NMOS)
    target = grid_point(nmos)
    chosen = nmos.by_gm_id(GM_ID, target["l"], target["vds"])
    biases["g"] = {"l": target["l"], "vgs": chosen["vgs"], "vds": target["vds"], "vsb": 0.0}
    lines += mos("g", typical, NMOS, target["l"], chosen["vgs"], target["vds"], 0.0)
    control += derivatives("g", chosen["vgs"], target["vds"])

    # Between grid lengths the kit's threshold bends too much for any blend
    # (up to 20 % in I_D), so this bias sits between grid values of V_GS,
    # V_DS and V_SB only.
    between = {"l":   target["l"],
               "vgs": float(nmos.vgs[32] + nmos.vgs[33]) / 2,
               "vds": float(nmos.vds[8] + nmos.vds[9]) / 2,
               "vsb": float(nmos.vsb[0] + nmos.vsb[1]) / 2}
    biases["i"] = between
    lines += mos("i", typical, NMOS, between["l"], between["vgs"], between["vds"], between["vsb"])
    control += derivatives("i", between["vgs"], between["vds"])

    # resistors at 0.1 V and the pnp at 1 uA
    for name in tables.RESISTORS:
        width = typical.resistor(name)["w"]
        lines += [f"vr_{name} r_{name} 0 dc 0.1",
                  f"x_{name} r_{name} 0 0 {PREFIX}{name} w={spice(width)} l=6"]
    lines += ["ie 0 e dc 1e-6",
              f"xq 0 0 e {PREFIX}{pnp_cell(typical.pnp_area)}"]
    control += ["op",
                *[f"let r_{name} = -0.1 / vr_{name}#branch" for name in tables.RESISTORS],
                "let vbe = v(e)",
                "print " + " ".join(f"r_{name}" for name in tables.RESISTORS) + " vbe"]

    figures = simulate(folder, "direct operating points", lines, control, typical)
    return figures, biases


@pytest.mark.parametrize("tag", list(DIRECT))
def test_point_matches_direct_operating_point(typical, direct, tag):
    figures, biases = direct
    bias = biases[tag]
    assert figures[f"points_{tag}"] == 3
    table = typical.point(DIRECT[tag][0], bias["l"], bias["vgs"], bias["vds"], bias["vsb"])
    for quantity in ("id", "gm", "gds"):
        assert relative(table[quantity], figures[f"{quantity}_{tag}"]) < 0.01, quantity


def test_gm_id_bias_simulates_to_target(direct):
    figures, _ = direct
    assert relative(figures["gm_g"] / figures["id_g"], GM_ID) < 0.01


def test_point_between_grid_values_matches_simulation(typical, direct):
    figures, biases = direct
    bias = biases["i"]
    table = typical.point(NMOS, bias["l"], bias["vgs"], bias["vds"], bias["vsb"])
    assert relative(table["id"], figures["id_i"]) < 0.02
    assert relative(table["gm"], figures["gm_i"]) < 0.02


def test_resistors_match_kit(typical, direct):
    figures, _ = direct
    for name in tables.RESISTORS:
        assert relative(typical.resistance(name, 6.0), figures[f"r_{name}"]) < 0.01, name


def test_pnp_matches_kit(typical, direct):
    figures, _ = direct
    assert typical.vbe(1e-6) == pytest.approx(figures["vbe"], abs=2e-3)


# ------------------------------------------------------------------------------
# Capacitances of a four-finger device at 100 MHz (one ngspice run)
# ------------------------------------------------------------------------------

FINGERS = 4
MIM_SIDE = 7.0


@pytest.fixture(scope="module")
def admittances(typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("admittances")
    bias = grid_point(typical.device(NMOS))
    args = (typical, NMOS, bias["l"], bias["vgs"], bias["vds"], bias["vsb"], FINGERS)

    # copies driven on the gate, the drain and the source
    lines = [*mos("a", *args, drive="gate"),
             *mos("b", *args, drive="drain"),
             *mos("c", *args, drive="source")]
    lines += ["vc top 0 dc 0 ac 1",
              f"xc top 0 {PREFIX}cap_mim_m3_1 w={MIM_SIDE} l={MIM_SIDE}"]

    # Gate current enters from the E source and drain current through the
    # meter, so the gate readings change sign and the drain readings do not.
    control = ["ac lin 1 1e8 1e8",
               f"let cgg = -imag(ega#branch) / {spice(OMEGA)}",
               f"let cdg = -imag(vma#branch) / {spice(OMEGA)}",
               f"let cgd = imag(egb#branch) / {spice(OMEGA)}",
               f"let cdd = imag(vmb#branch) / {spice(OMEGA)}",
               f"let cgs = imag(egc#branch) / {spice(OMEGA)}",
               f"let mim = -imag(vc#branch) / {spice(OMEGA)}",
               "print cgg cdg cgd cdd cgs mim"]
    return simulate(folder, "four-finger admittances", lines, control, typical), bias


def test_capacitances_match_four_finger_device(typical, admittances):
    figures, bias = admittances
    device = typical.device(NMOS)
    table = device.point(bias["l"], bias["vgs"], bias["vds"], bias["vsb"], w=FINGERS * device.w)
    for quantity in ("cgg", "cgd", "cdd", "cgs", "cdg"):
        assert relative(table[quantity], figures[quantity]) < 0.05, quantity


def test_mim_matches_kit(typical, admittances):
    figures, _ = admittances
    assert relative(typical.mim(MIM_SIDE), figures["mim"]) < 0.01


# ------------------------------------------------------------------------------
# Drain noise at 100 MHz (one ngspice run)
# ------------------------------------------------------------------------------

def test_gamma_matches_noise_run(typical, tmp_path):
    device = typical.device(NMOS)
    l   = nearest(device.l, 0.15)
    vgs = nearest(device.noise_vgs, 0.9)
    vds = nearest(device.noise_vds, 0.9)

    # The drain ends in an AC short whose current a 1 ohm transresistance turns
    # into the output. Flicker noise is still large at 100 MHz, and the tables
    # hold the thermal part, so the device's 1/f contribution is taken out. gm is
    # the terminal one from the admittance; the model's operating-point gm leaves
    # out the diffusion resistances and reads about 3 % high.
    lines = [f"vg g 0 dc {spice(vgs)} ac 1",
             f"vd d 0 dc {spice(vds)}",
             "vm d dm dc 0",
             f"xn dm g 0 0 {PREFIX}{NMOS} w={spice(device.w)} l={spice(l)} {junctions(device)}",
             "hout out 0 vm 1"]
    control = ["ac lin 1 1e8 1e8",
               "let gm = real(vm#branch)",
               "print gm",
               "noise v(out) vg lin 1 1e8 1e8 1",
               "setplot noise1",
               f"let flicker = onoise.m.xn.m{PREFIX}{NMOS}.1overf",
               "let total = onoise_spectrum",
               "print total flicker"]
    figures = simulate(tmp_path, "drain noise", lines, control, typical)

    kelvin = typical.temp + tables.KELVIN
    thermal = figures["total"] ** 2 - figures["flicker"] ** 2
    gamma = thermal / (4 * tables.BOLTZMANN * kelvin * figures["gm"])
    assert relative(device.point(l, vgs, vds)["gamma"], gamma) < 0.01


# ------------------------------------------------------------------------------
# Sense of V_SB and of the pnp
# ------------------------------------------------------------------------------

def test_lvt_threshold_rises_with_source_body_voltage(typical):
    device = typical.device("nfet_01v8_lvt")
    bias = grid_point(device)
    shift = (vgs_at_density(device, 1e-6, bias["l"], bias["vds"], 0.8)
             - vgs_at_density(device, 1e-6, bias["l"], bias["vds"], 0.0))
    assert 0.05 < shift < 0.4


def test_pnp_vbe_sense_and_units(typical):
    cold = tables.open_tables(LUT, KIT, "tt", -40)
    hot = tables.open_tables(LUT, KIT, "tt", 125)
    assert 0.6 < typical.vbe(1e-6) < 0.75
    assert cold.vbe(1e-6) > typical.vbe(1e-6) > hot.vbe(1e-6)

    # one decade of current is U_T ln 10 for an ideal junction
    decade = typical.vbe(1e-5) - typical.vbe(1e-6)
    thermal = tables.BOLTZMANN * (typical.temp + tables.KELVIN) / 1.602176634e-19
    assert decade == pytest.approx(thermal * math.log(10), rel=0.15)


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["l", "vsb", "vgs", "vds"])
def test_point_between_grid_values_lies_between_neighbours(typical, axis):
    device = typical.device(NMOS)
    bias = grid_point(device)
    values = getattr(device, axis)
    index = int(np.searchsorted(values, bias[axis]))
    index = min(index, values.size - 2)
    low, high = float(values[index]), float(values[index + 1])
    middle = math.sqrt(low * high) if axis == "l" else (low + high) / 2

    below = device.point(**{**bias, axis: low})
    above = device.point(**{**bias, axis: high})
    inside = device.point(**{**bias, axis: middle})
    for quantity in ("id", "gm", "gds", "cgg", "cdd"):
        low, high = sorted((below[quantity], above[quantity]))
        assert low <= inside[quantity] <= high, quantity
    assert below["id"] != inside["id"] != above["id"]


def test_by_gm_id_matches_point(typical):
    device = typical.device(NMOS)
    chosen = device.by_gm_id(GM_ID, 0.15, 0.9, 0.2)
    assert relative(device.point(0.15, chosen["vgs"], 0.9, 0.2)["gm_id"], GM_ID) < 0.01


@pytest.mark.parametrize("gm_id", [0.5, 100.0])
def test_unreachable_gm_id_raises(typical, gm_id):
    with pytest.raises(tables.TableError, match="out of reach"):
        typical.device(NMOS).by_gm_id(gm_id, 0.15, 0.9)


@pytest.mark.parametrize("bias", [{"l": 0.1}, {"vgs": 1.85}, {"vds": 0.01}, {"vsb": 0.9}])
def test_point_outside_grid_raises(typical, bias):
    with pytest.raises(tables.TableError, match="outside"):
        typical.device(NMOS).point(**{"l": 0.15, "vgs": 0.9, "vds": 0.9, "vsb": 0.0, **bias})


def test_length_without_model_raises(typical):
    with pytest.raises(tables.TableError, match="L = 0.15"):
        typical.device("pfet_01v8_lvt").point(0.15, 0.9, 0.9)


def test_width_scales_currents_and_capacitances(typical):
    device = typical.device(NMOS)
    single = device.point(0.15, 0.9, 0.9, w=device.w)
    double = device.point(0.15, 0.9, 0.9, w=2 * device.w)
    for quantity in ("id", "gm", "gds", "gmb", "cgg", "cdd", "sid"):
        assert double[quantity] == pytest.approx(2 * single[quantity], rel=1e-12)
    for quantity in ("gm_id", "ft", "gamma", "gain"):
        assert double[quantity] == pytest.approx(single[quantity], rel=1e-12)


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

def test_missing_table_names_path_and_command(tmp_path):
    with pytest.raises(tables.TableError, match="wenrix lut") as error:
        tables.open_tables(tmp_path, KIT, "tt", 27)
    assert str(tmp_path / "sky130_tt_27.npz") in str(error.value)


def test_garbled_table_raises(tmp_path):
    garbled = tmp_path / "sky130_tt_27.npz"
    garbled.write_bytes(np.random.default_rng(3).bytes(4096))
    with pytest.raises(tables.TableError, match="sky130_tt_27.npz"):
        tables.load(garbled)


@pytest.mark.parametrize("change", ["remove", "reshape"])
def test_damaged_key_is_named(tmp_path, change):
    with np.load(LUT / "sky130_tt_27.npz") as archive:
        arrays = {key: archive[key] for key in archive.files}
    key = f"{NMOS}/cgd"
    if change == "remove":
        del arrays[key]
    else:
        arrays[key] = arrays[key][:, :, :-1]
    damaged = tmp_path / "sky130_tt_27.npz"
    np.savez(damaged, **arrays)
    with pytest.raises(tables.TableError, match=f"sky130_tt_27.npz: key '{key}'"):
        tables.load(damaged)
