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


def nearest_point(device, target, noise=False):
    """The grid bias nearest to a target, on the noise grid if asked."""
    vgs, vds = (device.noise_vgs, device.noise_vds) if noise else (device.vgs, device.vds)
    return {"l":   nearest(device.l, target["l"]),
            "vgs": nearest(vgs, target["vgs"]),
            "vds": nearest(vds, target["vds"]),
            "vsb": nearest(device.vsb, target["vsb"])}


def grid_point(device, vsb=0.0):
    """The grid bias nearest to L 0.15, V_GS 0.9, V_DS 0.9."""
    return nearest_point(device, {"l": 0.15, "vgs": 0.9, "vds": 0.9, "vsb": vsb})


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


def polarity(name):
    return 1 if name.startswith("nfet") else -1


def mos(tag, table, name, l, vgs, vds, vsb, copies=1, drive=None):
    """One device at a magnitude bias; its drain meter reads a positive I_D."""
    device = table.device(name)
    sign = polarity(name)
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


# nfet_01v8 between the grid lengths 0.15, 0.25, 0.5 and 1 um
BETWEEN_LENGTHS = (0.2, 0.35, 0.7)
BETWEEN_VGS     = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
BETWEEN_VDS     = 0.95

# The kit's threshold bends with L, so a blend in log L misses I_D and gds by
# this much at most between grid lengths; the sizing keeps to grid lengths.
LENGTH_LIMIT = {"id": 0.25, "gds": 0.35}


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

    # Between grid lengths the kit's threshold bends too much for a tight
    # limit (see LENGTH_LIMIT), so this bias sits between grid values of
    # V_GS, V_DS and V_SB only.
    between = {"l":   target["l"],
               "vgs": float(nmos.vgs[32] + nmos.vgs[33]) / 2,
               "vds": float(nmos.vds[8] + nmos.vds[9]) / 2,
               "vsb": float(nmos.vsb[0] + nmos.vsb[1]) / 2}
    biases["i"] = between
    lines += mos("i", typical, NMOS, between["l"], between["vgs"], between["vds"], between["vsb"])
    control += derivatives("i", between["vgs"], between["vds"])

    # between grid lengths, on the V_GS and V_DS grid
    for l_index, l in enumerate(BETWEEN_LENGTHS):
        for v_index, vgs in enumerate(BETWEEN_VGS):
            tag = f"l{l_index}v{v_index}"
            biases[tag] = {"l": l, "vgs": vgs, "vds": BETWEEN_VDS, "vsb": 0.0}
            lines += mos(tag, typical, NMOS, l, vgs, BETWEEN_VDS, 0.0)
            control += derivatives(tag, vgs, BETWEEN_VDS)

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


def test_point_between_grid_lengths_stays_within_its_limit(typical, direct):
    figures, biases = direct
    worst = {quantity: (0.0, None) for quantity in LENGTH_LIMIT}
    for tag, bias in biases.items():
        if not tag.startswith("l"):
            continue
        table = typical.point(NMOS, bias["l"], bias["vgs"], bias["vds"], bias["vsb"])
        for quantity in LENGTH_LIMIT:
            error = relative(table[quantity], figures[f"{quantity}_{tag}"])
            if error > worst[quantity][0]:
                worst[quantity] = (error, (bias["l"], bias["vgs"]))
    for quantity, (error, (l, vgs)) in worst.items():
        print(f"nfet_01v8 between grid lengths: {quantity} off by at most {error:.1%} "
              f"(L {l:g} um, V_GS {vgs:g} V)")
        assert error < LENGTH_LIMIT[quantity], quantity


def test_resistors_match_kit(typical, direct):
    figures, _ = direct
    for name in tables.RESISTORS:
        assert relative(typical.resistance(name, 6.0), figures[f"r_{name}"]) < 0.01, name


# The kit hangs (l + 2.08 um) x w_eff of poly over field oxide at 0.106 fF/um^2
# on the heads, half on each; w_eff is 1.41 - 0.001 um at the typical corner.
def test_resistor_body_matches_hand_calculation(typical):
    hand = 0.106e-15 * (1.41 - 0.001) * (8.0 + 2.08)
    assert relative(typical.body("res_high_po", 8.0), hand) < 0.01


def test_pnp_matches_kit(typical, direct):
    figures, _ = direct
    assert typical.vbe(1e-6) == pytest.approx(figures["vbe"], abs=2e-3)


# ------------------------------------------------------------------------------
# Capacitances and drain noise of each device (one ngspice run each)
# ------------------------------------------------------------------------------

FINGERS  = 4
MIM_SIDE = 7.0

# tag: device, bias near which the grid point is taken. The core devices sit
# at the inverter's trip point; the switch is on, in triode at V_SB 0.8 V.
CHECKED = {
    "n": (NMOS,            {"l": 0.15, "vgs": 0.9, "vds": 0.9,  "vsb": 0.0}),
    "p": ("pfet_01v8",     {"l": 0.15, "vgs": 0.9, "vds": 0.9,  "vsb": 0.0}),
    "s": ("nfet_01v8_lvt", {"l": 0.15, "vgs": 1.0, "vds": 0.05, "vsb": 0.8}),
}


@pytest.fixture(scope="module")
def admittances(typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("admittances")
    lines, control, biases = [], ["ac lin 1 1e8 1e8"], {}

    # Copies driven on the gate, the drain and the source. Gate and drain are
    # driven through E sources of the device's sign, and the gate current
    # leaves the E source, so the gate readings carry that sign and the
    # drain readings, taken by a meter of the same polarity, do not.
    for tag, (name, target) in CHECKED.items():
        bias = nearest_point(typical.device(name), target)
        biases[tag] = bias
        args = (typical, name, bias["l"], bias["vgs"], bias["vds"], bias["vsb"], FINGERS)
        # copies 1, 2 and 3 (a letter could spell the node gnd)
        lines += [*mos(f"{tag}1", *args, drive="gate"),
                  *mos(f"{tag}2", *args, drive="drain"),
                  *mos(f"{tag}3", *args, drive="source")]
        sign = polarity(name)
        control += [f"let cgg_{tag} = {-sign} * imag(eg{tag}1#branch) / {spice(OMEGA)}",
                    f"let cdg_{tag} = -imag(vm{tag}1#branch) / {spice(OMEGA)}",
                    f"let cgd_{tag} = {sign} * imag(eg{tag}2#branch) / {spice(OMEGA)}",
                    f"let cdd_{tag} = imag(vm{tag}2#branch) / {spice(OMEGA)}",
                    f"let cgs_{tag} = imag(eg{tag}3#branch) / {spice(OMEGA)}",
                    f"print cgg_{tag} cdg_{tag} cgd_{tag} cdd_{tag} cgs_{tag}"]

    lines += ["vc top 0 dc 0 ac 1",
              f"xc top 0 {PREFIX}cap_mim_m3_1 w={MIM_SIDE} l={MIM_SIDE}"]
    control += [f"let mim = -imag(vc#branch) / {spice(OMEGA)}", "print mim"]
    return simulate(folder, "four-finger admittances", lines, control, typical), biases


@pytest.mark.parametrize("tag", list(CHECKED))
def test_capacitances_match_four_finger_device(typical, admittances, tag):
    figures, biases = admittances
    bias = biases[tag]
    device = typical.device(CHECKED[tag][0])
    table = device.point(bias["l"], bias["vgs"], bias["vds"], bias["vsb"], w=FINGERS * device.w)
    for quantity in ("cgg", "cgd", "cdd", "cgs", "cdg"):
        simulated = figures[f"{quantity}_{tag}"]
        print(f"{device.name} {quantity}: table {table[quantity] * 1e15:.3f} fF, "
              f"run {simulated * 1e15:.3f} fF, {relative(table[quantity], simulated):.2%}")
        assert relative(table[quantity], simulated) < 0.05, quantity


def test_mim_matches_kit(typical, admittances):
    figures, _ = admittances
    assert relative(typical.mim(MIM_SIDE), figures["mim"]) < 0.01


@pytest.fixture(scope="module")
def drain_noise(typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    lines, control, biases = [], ["ac lin 1 1e8 1e8"], {}

    # Each drain ends in an AC short whose current a 1 ohm transresistance
    # turns into an output. gm is the terminal one from the admittance; the
    # model's operating-point gm leaves out the diffusion resistances and
    # reads about 3 % high. The gate is driven in phase for both kinds, and
    # the current into the drain rises with the gate voltage for both, so gm
    # reads positive without a sign.
    for tag, (name, target) in CHECKED.items():
        device = typical.device(name)
        bias = nearest_point(device, target, noise=True)
        biases[tag] = bias
        sign = polarity(name)
        lines += [f"vg{tag} g{tag} 0 dc {spice(sign * bias['vgs'])} ac 1",
                  f"vd{tag} d{tag} 0 dc {spice(sign * bias['vds'])}",
                  f"vb{tag} b{tag} 0 dc {spice(-sign * bias['vsb'])}",
                  f"vm{tag} d{tag} dm{tag} dc 0",
                  f"x{tag} dm{tag} g{tag} 0 b{tag} {PREFIX}{name} w={spice(device.w)} "
                  f"l={spice(bias['l'])} {junctions(device)}",
                  f"hout{tag} out{tag} 0 vm{tag} 1"]
        control += [f"let gm_{tag} = real(vm{tag}#branch)", f"print gm_{tag}"]

    # Flicker noise is still large at 100 MHz, and the tables hold the thermal
    # part, so each device's 1/f contribution is taken out.
    for tag, (name, _) in CHECKED.items():
        control += [f"noise v(out{tag}) vg{tag} lin 1 1e8 1e8 1",
                    f"let flicker_{tag} = onoise.m.x{tag}.m{PREFIX}{name}.1overf",
                    f"let total_{tag} = onoise_spectrum",
                    f"print total_{tag} flicker_{tag}"]
    return simulate(folder, "drain noise", lines, control, typical), biases


# S_id sits on the noise grid, but gamma divides it by a gm that the V_DS grid
# interpolates, exactly enough in saturation and to about 2 % for the switch
# in triode between V_DS 0.25 and 0.35 V.
GAMMA_LIMIT = {"n": 0.01, "p": 0.01, "s": 0.03}


@pytest.mark.parametrize("tag", list(CHECKED))
def test_drain_noise_and_gamma_match_noise_run(typical, drain_noise, tag):
    figures, biases = drain_noise
    bias = biases[tag]
    device = typical.device(CHECKED[tag][0])
    table = device.point(bias["l"], bias["vgs"], bias["vds"], bias["vsb"])

    kelvin = typical.temp + tables.KELVIN
    thermal = figures[f"total_{tag}"] ** 2 - figures[f"flicker_{tag}"] ** 2
    gamma = thermal / (4 * tables.BOLTZMANN * kelvin * figures[f"gm_{tag}"])
    print(f"{device.name} S_id: table {table['sid']:.4e}, run {thermal:.4e} A^2/Hz, "
          f"{relative(table['sid'], thermal):.2%}; gamma: table {table['gamma']:.4f}, run {gamma:.4f}, "
          f"{relative(table['gamma'], gamma):.2%}; flicker / thermal at 100 MHz "
          f"{figures[f'flicker_{tag}'] ** 2 / thermal:.2f}")
    assert thermal > 0 and gamma > 0
    assert relative(table["sid"], thermal) < 0.01
    assert relative(table["gamma"], gamma) < GAMMA_LIMIT[tag]


# ------------------------------------------------------------------------------
# Sense of V_SB and of the pnp
# ------------------------------------------------------------------------------

def test_lvt_threshold_rises_with_source_body_voltage(typical):
    device = typical.device("nfet_01v8_lvt")
    bias = grid_point(device)
    shift = (vgs_at_density(device, 1e-6, bias["l"], bias["vds"], 0.8)
             - vgs_at_density(device, 1e-6, bias["l"], bias["vds"], 0.0))
    print(f"nfet_01v8_lvt V_GS at 1 uA/um rises {shift * 1e3:.1f} mV from V_SB 0 to 0.8 V")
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


def test_by_gm_id_takes_the_highest_crossing(typical):
    # Short pfets flatten in weak inversion, so gm/ID = 14.5 falls through
    # the target once near V_SG 0.3 V and again above threshold.
    device = typical.device("pfet_01v8")
    target, l, vds = 14.5, 0.15, 0.9
    curve = device.gm_id_curve(l, vds, 0.0)
    falling = [index for index in range(curve.size - 1) if curve[index] >= target >= curve[index + 1]]
    assert len(falling) >= 2

    chosen = device.by_gm_id(target, l, vds)
    assert device.vgs[falling[-1]] <= chosen["vgs"] <= device.vgs[falling[-1] + 1]
    assert chosen["vgs"] > device.vgs[falling[0] + 1]
    assert relative(chosen["gm_id"], target) < 0.01
    assert chosen["ft"] > 1e9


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
