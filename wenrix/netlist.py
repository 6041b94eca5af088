# ==============================================================================
# wenrix/netlist.py        TIA schematics rendered from sizing.json
# ==============================================================================

import json
import os
import sys
import tempfile
from pathlib import Path

import jinja2

from wenrix.layout.mos import STRIP

TEMPLATES = Path(__file__).parent / "templates"

DECODER_NFET = "sky130_fd_pr__nfet_01v8"
DECODER_PFET = "sky130_fd_pr__pfet_01v8"
LEG_COUNT    = 3
FINGER_UNIT  = 4      # ABBA units of the matched rows

# Drain and source of one finger take half of a contacted diffusion strip of
# the layout's rows; the kit's default of zero drops the junction capacitance
# altogether.
DIFFUSION_STRIP = STRIP

# key path, expected type; "number" is a positive int or float
SCHEMA = [
    ("generator",                "text"),
    ("core.nfet.model",          "text"),
    ("core.nfet.w",              "number"),
    ("core.nfet.l",              "number"),
    ("core.nfet.fingers",        "count"),
    ("core.pfet.model",          "text"),
    ("core.pfet.w",              "number"),
    ("core.pfet.l",              "number"),
    ("core.pfet.fingers",        "count"),
    ("feedback.model",           "text"),
    ("feedback.w",               "number"),
    ("feedback.rf3.l",           "number"),
    ("feedback.rf3.segments",    "count"),
    ("feedback.legs",            "legs"),
    ("switch.model",             "text"),
    ("switch.w",                 "number"),
    ("switch.l",                 "number"),
    ("decoder.nfet.w",           "number"),
    ("decoder.nfet.l",           "number"),
    ("decoder.pfet.w",           "number"),
    ("decoder.pfet.l",           "number"),
    ("replica_cap.model",        "text"),
    ("replica_cap.w",            "number"),
    ("replica_cap.l",            "number"),
]

# the regulated rail, under the key rail
RAIL_SCHEMA = [
    ("rail.n",                     "number"),
    ("rail.mirror.model",          "text"),
    ("rail.mirror.w",              "number"),
    ("rail.mirror.l",              "number"),
    ("rail.mirror.input",          "count"),
    ("rail.mirror.reference",      "count"),
    ("rail.mirror.tail",           "count"),
    ("rail.mirror.sink",           "count"),
    ("rail.source.model",          "text"),
    ("rail.source.w",              "number"),
    ("rail.source.l",              "number"),
    ("rail.source.reference",      "count"),
    ("rail.source.output",         "count"),
    ("rail.bias.nfet.w",           "number"),
    ("rail.bias.nfet.l",           "number"),
    ("rail.bias.nfet.fingers",     "count"),
    ("rail.bias.pfet.w",           "number"),
    ("rail.bias.pfet.l",           "number"),
    ("rail.bias.pfet.fingers",     "count"),
    ("rail.filter.resistor.w",     "number"),
    ("rail.filter.resistor.l",     "number"),
    ("rail.filter.cap.w",          "number"),
    ("rail.filter.cap.l",          "number"),
    ("rail.filter.cap.fingers",    "count"),
    ("rail.pair.model",            "text"),
    ("rail.pair.w",                "number"),
    ("rail.pair.l",                "number"),
    ("rail.pair.fingers",          "count"),
    ("rail.load.model",            "text"),
    ("rail.load.w",                "number"),
    ("rail.load.l",                "number"),
    ("rail.load.fingers",          "count"),
    ("rail.stage2.model",          "text"),
    ("rail.stage2.w",              "number"),
    ("rail.stage2.l",              "number"),
    ("rail.stage2.fingers",        "count"),
    ("rail.miller.w",              "number"),
    ("rail.miller.l",              "number"),
    ("rail.zero.l",                "number"),
    ("rail.zero.segments",         "count"),
    ("rail.keeper.w",              "number"),
    ("rail.keeper.l",              "number"),
    ("rail.pass.model",            "text"),
    ("rail.pass.w",                "number"),
    ("rail.pass.l",                "number"),
    ("rail.pass.fingers",          "count"),
    ("rail.decoupling.mim.w",      "number"),
    ("rail.decoupling.mim.l",      "number"),
    ("rail.decoupling.mim.count",  "count"),
    ("rail.decoupling.mos.w",      "number"),
    ("rail.decoupling.mos.l",      "number"),
    ("rail.decoupling.mos.fingers", "count"),
]

LEG_SCHEMA = [("l", "number"), ("segments", "count"), ("switch_fingers", "count")]
CAP_SCHEMA = [("w", "number"), ("l", "number")]


# ------------------------------------------------------------------------------
# Loading and checking
# ------------------------------------------------------------------------------

def lookup(sizing, key, source):
    node = sizing
    walked = []
    for part in key.split("."):
        walked.append(part)
        if not isinstance(node, dict) or part not in node:
            raise ValueError(f"{source}: key '{'.'.join(walked)}' is missing")
        node = node[part]
    return node


def check_fields(value, schema, key, shape, source):
    if not isinstance(value, dict):
        raise ValueError(f"{source}: key '{key}' must be {shape}")
    for name, kind in schema:
        if name not in value:
            raise ValueError(f"{source}: key '{key}.{name}' is missing")
        check_value(value[name], kind, f"{key}.{name}", source)


def check_value(value, kind, key, source):
    if kind == "text":
        if not isinstance(value, str) or not value:
            raise ValueError(f"{source}: key '{key}' must be a non-empty string, not {value!r}")
    elif kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{source}: key '{key}' must be a positive number, not {value!r}")
    elif kind == "count":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{source}: key '{key}' must be a positive integer, not {value!r}")
    elif kind == "legs":
        if not isinstance(value, list) or len(value) != LEG_COUNT:
            raise ValueError(f"{source}: key '{key}' must be a list of {LEG_COUNT} legs")
        for index, leg in enumerate(value):
            check_fields(leg, LEG_SCHEMA, f"{key}[{index}]", "an object", source)
    elif kind == "cap":
        check_fields(value, CAP_SCHEMA, key, "an object with w and l", source)


def check_sizing(sizing, source="sizing"):
    """Raise ValueError naming the source and key of the first bad entry."""
    if not isinstance(sizing, dict):
        raise ValueError(f"{source}: top level must be a JSON object")
    for key, kind in SCHEMA + RAIL_SCHEMA:
        check_value(lookup(sizing, key, source), kind, key, source)

    # feedback capacitors are optional, one per R_F value
    feedback = sizing["feedback"]
    capacitors = [("feedback.rf3.cf", feedback["rf3"])]
    capacitors += [(f"feedback.legs[{index}].cf", leg) for index, leg in enumerate(feedback["legs"])]
    for key, owner in capacitors:
        if "cf" in owner:
            check_value(owner["cf"], "cap", key, source)
            check_value(lookup(sizing, "feedback.cf_model", source), "text", "feedback.cf_model", source)

    for device in ("nfet", "pfet"):
        fingers = sizing["core"][device]["fingers"]
        if fingers % FINGER_UNIT:
            raise ValueError(f"{source}: key 'core.{device}.fingers' must be a multiple of "
                             f"{FINGER_UNIT}, not {fingers}")

    # The fixed-width resistor subcircuit carries its width in its name.
    model = sizing["feedback"]["model"]
    width = sizing["feedback"]["w"]
    suffix = model.rsplit("_", 1)[-1]
    if suffix[:1].isdigit() and "p" in suffix:
        if abs(float(suffix.replace("p", ".")) - width) > 1e-9:
            raise ValueError(f"{source}: key 'feedback.w' is {width}, but {model} is {suffix} um wide")


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sizing file not found")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    check_sizing(sizing, str(path))
    return sizing


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def number(value):
    return f"{round(value, 6):g}"


def chain(prefix, start, end, length, segments):
    """Series resistor segments from start to end, one instance each."""
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, segments)] + [end]
    return [{"a": nodes[index], "b": nodes[index + 1], "l": number(length)} for index in range(segments)]


def inverter(name, drain, gate, source, device):
    width = device["w"]
    return {
        "name":      name,
        "drain":     drain,
        "gate":      gate,
        "source":    source,
        "model":     device["model"],
        "w":         number(width),
        "l":         number(device["l"]),
        "fingers":   device["fingers"],
        "area":      number(width * DIFFUSION_STRIP / 2),
        "perimeter": number(width + DIFFUSION_STRIP),
    }


def feedback_cap(name, top, bottom, size):
    return {"name": name, "top": top, "bottom": bottom, "w": number(size["w"]), "l": number(size["l"])}


def render_tia_core(sizing: dict) -> str:
    check_sizing(sizing)
    core = sizing["core"]
    feedback = sizing["feedback"]

    inverters = [
        inverter("xmn",  "OUTN", "IN",  "VSS",  core["nfet"]),
        inverter("xmp",  "OUTN", "IN",  "VDDA", core["pfet"]),
        inverter("xmnr", "OUTP", "INR", "VSS",  core["nfet"]),
        inverter("xmpr", "OUTP", "INR", "VDDA", core["pfet"]),
    ]

    switch_w = sizing["switch"]["w"]
    switch_area = number(switch_w * DIFFUSION_STRIP / 2)
    switch_perimeter = number(switch_w + DIFFUSION_STRIP)

    # main half first, then the replica with its own node names
    halves = [("", "IN", "OUTN", ""), ("r", "INR", "OUTP", "R")]
    resistors = []
    capacitors = []
    switches = []
    for tag, input_node, output, prefix in halves:
        rf3 = feedback["rf3"]
        for index, segment in enumerate(chain(f"{prefix}RF3", input_node, output, rf3["l"], rf3["segments"]), 1):
            resistors.append({"name": f"xrf3{tag}_{index}", **segment})
        if "cf" in rf3:
            capacitors.append(feedback_cap(f"xcf3{tag}", input_node, output, rf3["cf"]))
        for leg_index, leg in enumerate(feedback["legs"], 1):
            leg_node = f"{prefix}LEG{leg_index}"
            for index, segment in enumerate(chain(leg_node, input_node, leg_node, leg["l"], leg["segments"]), 1):
                resistors.append({"name": f"xrl{leg_index}{tag}_{index}", **segment})
            if "cf" in leg:
                capacitors.append(feedback_cap(f"xcl{leg_index}{tag}", input_node, leg_node, leg["cf"]))
            switches.append({
                "name":      f"xs{leg_index}{tag}",
                "leg":       leg_node,
                "enable":    f"EN{leg_index}",
                "out":       output,
                "fingers":   leg["switch_fingers"],
                "area":      switch_area,
                "perimeter": switch_perimeter,
            })

    decoder_n = sizing["decoder"]["nfet"]
    decoder_p = sizing["decoder"]["pfet"]
    pmos = {"model": DECODER_PFET, "w": number(decoder_p["w"]), "l": number(decoder_p["l"]), "bulk": "VDD"}
    nmos = {"model": DECODER_NFET, "w": number(decoder_n["w"]), "l": number(decoder_n["l"]), "bulk": "VSS"}
    decoder = [
        {"name": "xdp1a", "drain": "EN1",  "gate": "G1", "source": "VDD",  **pmos},
        {"name": "xdp1b", "drain": "EN1",  "gate": "G0", "source": "VDD",  **pmos},
        {"name": "xdn1a", "drain": "EN1",  "gate": "G1", "source": "DEC1", **nmos},
        {"name": "xdn1b", "drain": "DEC1", "gate": "G0", "source": "VSS",  **nmos},
        {"name": "xdp2",  "drain": "EN2",  "gate": "G1", "source": "VDD",  **pmos},
        {"name": "xdn2",  "drain": "EN2",  "gate": "G1", "source": "VSS",  **nmos},
        {"name": "xdp3a", "drain": "DEC3", "gate": "G1", "source": "VDD",  **pmos},
        {"name": "xdp3b", "drain": "EN3",  "gate": "G0", "source": "DEC3", **pmos},
        {"name": "xdn3a", "drain": "EN3",  "gate": "G1", "source": "VSS",  **nmos},
        {"name": "xdn3b", "drain": "EN3",  "gate": "G0", "source": "VSS",  **nmos},
    ]

    replica_cap = sizing["replica_cap"]
    template = environment().get_template("tia_core.spice.j2")
    return template.render(
        generator=sizing["generator"],
        inverters=inverters,
        resistors=resistors,
        feedback_model=feedback["model"],
        capacitors=capacitors,
        cf_model=feedback.get("cf_model", ""),
        switches=switches,
        switch_model=sizing["switch"]["model"],
        switch_w=number(switch_w),
        switch_l=number(sizing["switch"]["l"]),
        cap={"model": replica_cap["model"], "w": number(replica_cap["w"]), "l": number(replica_cap["l"])},
        decoder=decoder,
    )


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
        autoescape=False,
    )


def mos_line(name, drain, gate, source, bulk, model, w, l, fingers=1):
    """One MOS instance; multi-finger devices carry the junctions of the
    layout's shared strips, as the core does, and mult as well as m, since the
    kit's mismatch divides by sqrt(w l mult)."""
    text = f"{name:<6} {drain:<5} {gate:<5} {source:<5} {bulk:<4} {model} w={number(w)} l={number(l)}"
    if fingers > 1:
        text += (f" m={fingers} mult={fingers} ad={number(w * DIFFUSION_STRIP / 2)} as={number(w * DIFFUSION_STRIP / 2)}"
                 f" pd={number(w + DIFFUSION_STRIP)} ps={number(w + DIFFUSION_STRIP)}")
    return text


def render_tia_rail(sizing: dict) -> str:
    check_sizing(sizing)
    rail = sizing["rail"]
    core = sizing["core"]
    resistor = sizing["feedback"]["model"]
    capacitor = sizing["replica_cap"]["model"]
    mirror, source = rail["mirror"], rail["source"]

    def copy(name, drain, fingers):
        return mos_line(name, drain, "IREF", "VSS", "VSS", mirror["model"], mirror["w"], mirror["l"], fingers)

    def fet(name, drain, gate, src, bulk, device, model=None):
        return mos_line(name, drain, gate, src, bulk, model or device["model"], device["w"], device["l"],
                        device.get("fingers", 1))

    zero = rail["zero"]
    zero_nodes = ["CZ"] + [f"CZ_{index}" for index in range(1, zero["segments"])] + ["PG"]
    decoupling = rail["decoupling"]
    mim = decoupling["mim"]
    groups = [
        ("bias mirror, IREF in", [
            copy("xmi", "IREF", rail["mirror"]["input"]),
            copy("xmr", "NP", rail["mirror"]["reference"]),
            copy("xmt", "TAIL", rail["mirror"]["tail"]),
            copy("xms", "PG", rail["mirror"]["sink"]),
        ]),
        ("PMOS reference and bias source", [
            fet("xpr", "NP", "NP", "VDD", "VDD", {**source, "fingers": source["reference"]}),
            fet("xps", "VY", "NP", "VDD", "VDD", {**source, "fingers": source["output"]}),
        ]),
        (f"bias inverter, 1/{number(rail['n'])} of the core inverter", [
            fet("xbn", "VB", "VB", "VSS", "VSS", rail["bias"]["nfet"], core["nfet"]["model"]),
            fet("xbp", "VB", "VB", "VY", "VY", rail["bias"]["pfet"], core["pfet"]["model"]),
        ]),
        ("reference filter", [
            fet("xfr", "VYF", "VSS", "VY", "VDD", rail["filter"]["resistor"], DECODER_PFET),
            fet("xfc", "VSS", "VYF", "VSS", "VSS", rail["filter"]["cap"], DECODER_NFET),
        ]),
        ("error amplifier, first stage", [
            fet("xa1", "D1", "VYF", "TAIL", "VSS", rail["pair"]),
            fet("xa2", "O1", "FB", "TAIL", "VSS", rail["pair"]),
            fet("xl1", "D1", "D1", "VDD", "VDD", rail["load"]),
            fet("xl2", "O1", "D1", "VDD", "VDD", rail["load"]),
        ]),
        ("second stage, its Miller capacitor and zero resistor", [
            fet("xo", "PG", "O1", "VDD", "VDD", rail["stage2"]),
            f"xcc    O1    CZ    {capacitor} w={number(rail['miller']['w'])} l={number(rail['miller']['l'])}",
        ] + [f"xrz_{index:<2} {a:<5} {b:<5} VSS   {resistor} l={number(zero['l'])}"
             for index, (a, b) in enumerate(zip(zero_nodes, zero_nodes[1:]), 1)]),
        ("keeper, holds the pass device off until the mirror sinks current", [
            fet("xk", "PG", "VSS", "VDD", "VDD", rail["keeper"], DECODER_PFET),
        ]),
        ("pass device", [
            fet("xpass", "VDDA", "PG", "VDD", "VDD", rail["pass"]),
        ]),
        ("decoupling, MIM top plates on VDDA", [
            f"xcd_{index:<2} VDDA  VSS   {capacitor} w={number(mim['w'])} l={number(mim['l'])}"
            for index in range(1, mim["count"] + 1)
        ] + [fet("xcm", "VSS", "VDDA", "VSS", "VSS", decoupling["mos"], DECODER_NFET)]),
    ]
    template = environment().get_template("tia_rail.spice.j2")
    return template.render(generator=sizing["generator"],
                           groups=[{"label": label, "devices": devices} for label, devices in groups])


def render_tia(sizing: dict) -> str:
    check_sizing(sizing)
    return environment().get_template("tia.spice.j2").render(generator=sizing["generator"])


# cell name -> renderer, in the order the top cell needs them
VIEWS = {"tia_core": render_tia_core, "tia_rail": render_tia_rail, "tia": render_tia}


def write_atomic(path, text):
    write_all([(path, text)])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_all(files):
    """Writes every (path, content) or none: each to a temporary name in its
    own folder first, then all renamed. Content is text, or a function that
    writes the file at the path it is given."""
    staged = []
    try:
        for path, content in files:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=path.suffix, dir=path.parent)
            staged.append((temporary, path))
            if callable(content):
                os.close(handle)
                content(temporary)
            else:
                with os.fdopen(handle, "w") as stream:
                    stream.write(content)
            os.chmod(temporary, 0o644)
        for temporary, path in staged:
            os.replace(temporary, path)
    except BaseException:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
        raise


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m wenrix.netlist SIZING.json OUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    if folder.exists() and not folder.is_dir():
        print(f"wenrix.netlist: error: {folder} is not a folder", file=sys.stderr)
        return 1
    try:
        sizing = load_sizing(argv[0])
        files = [(folder / f"{cell}.spice", render(sizing)) for cell, render in VIEWS.items()]
    except (ValueError, FileNotFoundError) as error:
        print(f"wenrix.netlist: error: {error}", file=sys.stderr)
        return 1
    write_all(files)
    for path, _ in files:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
