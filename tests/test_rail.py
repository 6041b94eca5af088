# ==============================================================================
# tests/test_rail.py        rail model: states, pass fingers and the schematic
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from wenrix import rail, simulate, size, tia
from wenrix.netlist import load_sizing

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "specs/tia.toml"
SIZING = ROOT / "views/tia/sizing.json"
DECK   = ROOT / "benches/op.sp"

# The committed bias inverter is made of the core's own 5 um fingers, as the
# tables are, and the model reads the bias source's triode from the tables'
# V_DS grid. Against op.sp, its V_Y and VDDA are held to this much and its
# supply current to this share. op.sp draws the bandgap's budget from VDD
# (IBGR), which supply_ma adds as bandgap_ma, so both count the same currents;
# the model's supply came within 1.7 % at ss -40 C and 0.2 % at tt 27 C. The
# hand-sized rail of 356cac0 had a narrow single-finger bias inverter in
# another model bin, and takes the wider tolerance.
RAIL_TOLERANCE   = 0.006     # V
SUPPLY_TOLERANCE = 0.05
HAND_TOLERANCE   = 0.015     # V


@pytest.fixture(scope="module")
def search():
    return size.Search(size.load_spec(SPEC, root=ROOT), log=lambda line: None)


@pytest.fixture(scope="module")
def chosen():
    sizing = load_sizing(SIZING)
    return tia.design_of(sizing), rail.sizes_of(sizing)


def operate(search, design, sizes, point, scale=1.0):
    return search.model(design, sizes, point).operate(scale)


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("saturated, headroom, state", [
    (False, 0.2001, rail.REGULATING),
    (False, 0.1999, rail.TRIODE),
    (True, 0.2001, rail.SATURATED),
    (True, 0.1999, rail.SATURATED),
])
def test_state_just_past_the_headroom_limit(saturated, headroom, state):
    assert rail.state_of(saturated, headroom, 0.2) == state


@pytest.mark.parametrize("shift, state", [(-1e-4, rail.REGULATING), (1e-4, rail.TRIODE)])
def test_model_state_just_past_its_own_headroom(search, chosen, shift, state):
    design, sizes = chosen
    condition = search.points[("tt", 27.0)]
    law = condition.params["iref_ua"] * 1e-6
    judged = rail.Model(condition, design, sizes, law, 0.2, 1.1).operate(1.1).headroom
    model = rail.Model(condition, design, sizes, law, judged + shift, 1.1)
    assert model.operate(1.0).state == state


def test_regulating_point_copies_iref_into_the_inverters(search, chosen):
    """ff 125 C: the source is saturated, so the bias inverter carries IREF
    times the source's ratio (mirror 2 : 2) and each core inverter N times it."""
    design, sizes = chosen
    point = operate(search, design, sizes, ("ff", 125.0))
    print(f"ff 125 C: V_Y {point.v_y:.4f} V, bias {point.bias * 1e6:.2f} uA, IREF {point.iref * 1e6:.2f} uA, "
          f"inverter {point.inverter * 1e6:.1f} uA")
    assert point.state == rail.REGULATING
    assert point.vdda == point.v_y
    ratio = sizes.source.output / sizes.source.reference
    assert point.bias == pytest.approx(ratio * point.iref, rel=0.05)
    assert point.inverter == pytest.approx(sizes.n * point.bias, rel=0.01)


def test_triode_point_starves_the_source(search, chosen):
    design, sizes = chosen
    point = operate(search, design, sizes, ("ss", -40.0))
    print(f"ss -40 C: V_Y {point.v_y:.4f} V, headroom {point.headroom * 1e3:.1f} mV, "
          f"bias {point.bias * 1e6:.2f} uA, IREF {point.iref * 1e6:.2f} uA")
    assert point.state == rail.TRIODE
    assert point.vdda == point.v_y
    assert point.headroom < 0.2
    assert point.bias < 0.95 * point.iref * sizes.source.output / sizes.source.reference


def test_saturated_point_sits_at_the_pass_drop(search, chosen):
    """One pass finger cannot carry the ss -40 C load within VDD - V_Y, so
    VDDA falls below V_Y to where the pass current meets the load."""
    design, sizes = chosen
    narrow = replace(sizes, pass_device=replace(sizes.pass_device, fingers=1))
    point = operate(search, design, narrow, ("ss", -40.0))
    condition = search.points[("ss", -40.0)]
    assert point.state == rail.SATURATED
    assert point.vdda < point.v_y
    assert rail.pass_current(condition, narrow, condition.vdd - point.vdda) == \
        pytest.approx(rail.load(condition, design, point.vdda), rel=1e-5)


def test_bias_source_that_cannot_feed_its_inverter_names_the_point(search, chosen):
    design, sizes = chosen
    whole = replace(sizes, bias=rail.Inverter(l=design.l, wn=8 * design.wn, wp=8 * design.wp))
    with pytest.raises(tia.ModelError, match=r"ff 125 C, IREF 1 x law"):
        operate(search, design, whole, ("ff", 125.0))


@pytest.mark.parametrize("nfet, pfet, widths", [(12, 8, (15.0, 10.0)), (4, 8, (5.0, 10.0)), (6, 8, None)])
def test_bias_inverter_takes_the_core_fingers(search, nfet, pfet, widths):
    core = search.blank(0.15, nfet, pfet)
    sizes = search.sizes(core, 16)
    if widths is None:
        assert sizes is None
    else:
        assert (sizes.bias.wn, sizes.bias.wp) == widths
        assert sizes.n == 4 and sizes.source.output == 16


def test_supply_counts_both_inverters_the_bias_and_the_mirror():
    point = rail.Operating(scale=1.0, iref=20e-6, v_y=1.56, vdda=1.56, headroom=0.24, state=rail.REGULATING,
                           inverter=150e-6, bias=40e-6, mirror=7e-6)
    assert point.supply == pytest.approx(2 * 150e-6 + 40e-6 + 7e-6, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_settle_finds_the_root_from_either_side(rising):
    sign = 1 if rising else -1

    def cubic(x):
        return sign * (x ** 3 - 0.125), sign * 3 * x ** 2

    for start in (0.01, 0.99):
        assert rail.settle(cubic, 0.0, 1.0, start, rising, "x") == pytest.approx(0.5, abs=1e-7)


def test_sizes_of_refuses_two_bias_lengths():
    sizing = load_sizing(SIZING)
    sizing["rail"]["bias"]["pfet"]["l"] = 0.25
    with pytest.raises(rail.ModelError, match="bias inverter"):
        rail.sizes_of(sizing)


# ------------------------------------------------------------------------------
# Zero resistor
# ------------------------------------------------------------------------------

def test_zero_resistor_gives_its_ohms_in_the_fewest_segments(search):
    typical = search.points[("tt", 27.0)].tables
    zero = size.zero_resistor(search.spec, typical)
    ohm = search.spec.rail["zero"]["ohm"]
    assert zero["l"] <= search.spec.grid["segment_max"]
    assert zero["segments"] * typical.resistance(tia.RESISTOR, zero["l"]) == pytest.approx(ohm, rel=0.002)


@pytest.mark.parametrize("shift, segments", [(-0.01, 1), (0.01, 2)])
def test_zero_resistor_just_past_the_longest_segment(search, shift, segments):
    typical = search.points[("tt", 27.0)].tables
    longest = search.spec.grid["segment_max"]
    ohm = typical.resistance(tia.RESISTOR, longest + shift)
    spec = replace(search.spec, rail={**search.spec.rail, "zero": {"ohm": ohm}})
    assert size.zero_resistor(spec, typical)["segments"] == segments


# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------

def drop_of(condition, design, sizes, fingers):
    trial = replace(sizes, pass_device=replace(sizes.pass_device, fingers=fingers))
    return condition.vdd - rail.saturated_rail(condition, design, trial)


def test_pass_fingers_are_the_fewest_within_the_drop(search, chosen):
    design, sizes = chosen
    condition = search.drop_point
    fingers, drop = rail.pass_fingers(condition, design, sizes, 0.020, 64)
    fewer = drop_of(condition, design, sizes, fingers - 1)
    print(f"ss -40 C: {fingers} fingers drop {drop * 1e3:.2f} mV, {fingers - 1} drop {fewer * 1e3:.2f} mV")
    assert drop <= 0.020 < fewer
    assert fingers == sizes.pass_device.fingers


@pytest.mark.parametrize("shift, more", [(-1e-6, True), (1e-6, False)])
def test_pass_fingers_just_past_the_drop_limit(search, chosen, shift, more):
    design, sizes = chosen
    condition = search.drop_point
    drop = drop_of(condition, design, sizes, sizes.pass_device.fingers)
    fingers, _ = rail.pass_fingers(condition, design, sizes, drop + shift, 64)
    assert (fingers > sizes.pass_device.fingers) is more
    assert fingers >= sizes.pass_device.fingers


def test_pass_drop_out_of_reach_names_the_point(search, chosen):
    design, sizes = chosen
    with pytest.raises(rail.ModelError, match=r"ss -40 C: 2 pass fingers drop"):
        rail.pass_fingers(search.drop_point, design, sizes, 0.020, 2)


# ------------------------------------------------------------------------------
# Against the schematic
# ------------------------------------------------------------------------------

# ngspice op of the hand-sized rail of commit 356cac0 (12 + 8 core fingers,
# N = 20, 20 pass fingers), V_Y and VDDA in V
HAND = {("tt", 27.0): (1.6241, 1.6239), ("ss", -40.0): (1.7564, 1.7555)}


@pytest.mark.parametrize("point", sorted(HAND))
def test_hand_sized_rail_against_its_schematic(search, point):
    core = search.blank(0.15, 12, 8)
    sizes = replace(search.parts, n=20, bias=rail.Inverter(l=0.15, wn=3.0, wp=2.0),
                    source=replace(search.parts.source, output=8),
                    pass_device=replace(search.parts.pass_device, fingers=20))
    model = operate(search, core, sizes, point)
    v_y, vdda = HAND[point]
    print(f"{point[0]} {point[1]:g} C: V_Y {model.v_y:.4f} / {v_y:.4f} V, "
          f"VDDA {model.vdda:.4f} / {vdda:.4f} V (model / ngspice)")
    assert abs(model.v_y - v_y) < HAND_TOLERANCE
    assert abs(model.vdda - vdda) < HAND_TOLERANCE


@pytest.fixture(scope="module")
def schematic(search, tmp_path_factory):
    """benches/op.sp on the committed tia at tt 27 C and ss -40 C, IREF at 1
    and 1.1 times the law."""
    folder = tmp_path_factory.mktemp("rail")
    cells = [ROOT / "views/tia" / f"{cell}.spice" for cell in ("tia_core", "tia_rail", "tia")]
    netlist = "\n".join(path.read_text() for path in cells)
    runs = [(corner, temp, scale) for corner, temp in sorted(HAND) for scale in (1.0, 1.1)]

    def one(run):
        corner, temp, scale = run
        entry = search.spec.corners[corner]
        text = simulate.deck(search.spec.kit, corner, temp, entry["vdd"], entry["params"], netlist, DECK,
                             {"gain": 3, "iref_k": scale})
        return simulate.run(text, folder / f"{corner}_{temp:g}_{scale:g}", root=ROOT)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(runs, pool.map(one, runs)))


@pytest.mark.parametrize("point", sorted(HAND))
def test_rail_state_and_vdda_against_the_schematic(search, chosen, schematic, point):
    design, sizes = chosen
    model = operate(search, design, sizes, point)
    measured = schematic[(*point, 1.0)]
    judged = schematic[(*point, 1.1)]
    state = rail.REGULATING if judged["headroom_mv"] >= 200 else rail.TRIODE
    idd = size.supply_ma(search.spec, model)
    print(f"{point[0]} {point[1]:g} C: V_Y {model.v_y:.4f} / {measured['vy_v']:.4f} V, "
          f"VDDA {model.vdda:.4f} / {measured['vdda_v']:.4f} V, idd {idd:.4f} / {measured['idd_ma']:.4f} mA, "
          f"{model.state} / {state} (model / op.sp)")
    assert abs(model.v_y - measured["vy_v"]) < RAIL_TOLERANCE
    assert abs(model.vdda - measured["vdda_v"]) < RAIL_TOLERANCE
    assert abs(idd - measured["idd_ma"]) < SUPPLY_TOLERANCE * measured["idd_ma"]
    assert model.state == state


# ------------------------------------------------------------------------------
# Loop crossover by hand
# ------------------------------------------------------------------------------

# The loop gain between the amplifier's dominant pole and its crossover is
# gm_pair / (2 pi f C_c) through the Miller-compensated amplifier, times the
# pass device as a common-source stage into the core's supply conductance and
# the decoupling: gm_pass / |g_out + j 2 pi f C_dec|. The MOS capacitor is
# taken at the gate capacitance per area of the tables' longest nfet finger at
# VDDA. Its crossover is held against loop.sp on the schematic to this share.
CROSSOVER_TOLERANCE = 0.2


def crossover(gm_pair, gm_pass, g_out, miller, decoupling):
    def gain(f):
        return gm_pair / (2 * math.pi * f * miller) * gm_pass / abs(complex(g_out, 2 * math.pi * f * decoupling))

    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return low


def test_crossover_helper_on_a_single_pole():
    """With no decoupling the crossover is gm_pair gm_pass / (g_out 2 pi C_c)."""
    f = crossover(1e-4, 2e-3, 2e-3, 1e-12, 0.0)
    assert f == pytest.approx(1e-4 / (2 * math.pi * 1e-12), rel=1e-6)


@pytest.mark.parametrize("point", [("tt", 27.0), ("ff", 125.0)])
def test_loop_crossover_against_a_hand_estimate(search, chosen, tmp_path, point):
    design, sizes = chosen
    sizing = load_sizing(SIZING)
    corner, temp = point
    entry = search.spec.corners[corner]
    netlist = "\n".join((ROOT / "views/tia" / f"{cell}.spice").read_text() for cell in ("tia_core", "tia_rail"))
    figures = {}
    for deck in ("tests/cases/rail_loop_op.sp", "benches/loop.sp"):
        text = simulate.deck(search.spec.kit, corner, temp, entry["vdd"], entry["params"], netlist, ROOT / deck,
                             {"iref_k": 1.0})
        figures.update(simulate.run(text, tmp_path / Path(deck).stem, root=ROOT))

    condition = search.points[point]
    tables = condition.tables
    _, slope = rail.inverter_draw(condition, design, figures["vdda_v"])
    g_out = 2 * slope + figures["gds_pass"]
    nfet = tables.device("nfet_01v8")
    longest = nfet.l[-1]
    per_area = nfet.quantities(longest, figures["vdda_v"], 0.05, 0.0)["cgg"] / (nfet.w * longest)
    mos = sizing["rail"]["decoupling"]["mos"]
    mim = sizing["rail"]["decoupling"]["mim"]
    decoupling = mim["count"] * tables.mim(mim["w"]) + per_area * mos["w"] * mos["l"] * mos["fingers"]
    miller = tables.mim(sizing["rail"]["miller"]["w"])
    hand = crossover(figures["gm_pair"], figures["gm_pass"], g_out, miller, decoupling) / 1e6
    print(f"{corner} {temp:g} C: crossover {hand:.2f} MHz by hand, {figures['fc_mhz']:.2f} MHz in loop.sp")
    assert hand == pytest.approx(figures["fc_mhz"], rel=CROSSOVER_TOLERANCE)
