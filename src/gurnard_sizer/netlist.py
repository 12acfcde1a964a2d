# ============================================================================
# netlist.py
# Renders cell netlists from sizes and Jinja2 templates
# ============================================================================

"""Render a cell netlist from its sizes file and its Jinja2 template.

    python -m gurnard_sizer.netlist sizes/ccccta.toml netlist/ccccta.spice
"""

import argparse
import pathlib
import re
import sys
import tomllib

import jinja2

from gurnard_sizer import model

# ============================================================================
# Constants
# ============================================================================

ROOT      = pathlib.Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
KIT       = "ihp-sg13g2"
COUNTS    = ("z", "z_inverted", "o_plus", "o_minus")
NMOS_ROLES = ("bias", "tail", "mirror", "inverted", "cascode", "collector")
PMOS_ROLES = ("x", "pair", "bias", "cascode")
NPN_ROLES  = ("loop", "follower", "pair")
TRANSCONDUCTORS = {             # extra roles that each transconductor needs
    "pair":      {"npn": (), "nmos": (), "pmos": ()},
    "gain_cell": {"npn": ("gain",), "nmos": ("half",), "pmos": ("reference",)},
}
RATIOS    = ("sink_diode",)                  # current cuts, each a copy over its diode
DAMPER    = ("feedforward_width", "feedforward_length", "capacitor_width", "capacitor_length",
             "switched_capacitor_width", "switched_capacitor_length", "switch_width",
             "switch_length")
SUFFIX    = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


class SizesError(ValueError):
    """A sizes file that is missing, unreadable or incomplete."""


# ============================================================================
# Values
# ============================================================================

def length(text, where):
    """Metres from a string such as '2u' or '0.45u'; the unit is required."""
    # Refuse a bare number: "5" would be 5 m, and 2e-6 is not the form of the sizes
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)([mun])", str(text).strip())
    if not match:
        raise SizesError(f"{where}: '{text}' is not a length; give a number and its unit "
                         f"u, n or m, as 2u (plain metres such as 2e-6 are refused)")
    value = float(match.group(1)) * SUFFIX[match.group(2)]
    if value <= 0:
        raise SizesError(f"{where}: '{text}' must be above zero")
    return value


def micron(value):
    """A length in metres as a string in um, on the 5 nm grid."""
    um = round(value * 1e6 / 0.005) * 0.005
    return f"{um:.3f}".rstrip("0").rstrip(".") + "u"


# ============================================================================
# Keys of each table
# ============================================================================

class Table:
    """Keys of one sizes table: each maps to its own Table, or None for a value."""

    def __init__(self, required, optional=None, noun=None):
        self.required = required
        self.optional = optional or {}
        self.noun     = noun        # what an unknown key is not, in errors


def holds(keys, scope):
    """The keys a table takes, as one clause."""
    required, optional = ", ".join(keys.required), ", ".join(keys.optional)
    if not keys.optional:
        return f"{scope} must hold exactly {required}"
    if not keys.required:
        return f"{scope} may hold {optional}"
    return f"{scope} must hold {required} and may hold {optional}"


def check_keys(path, table, keys, name=""):
    """Refuse a missing or unknown key in a table or any table below it."""
    known = {**keys.required, **keys.optional}

    def label(key):
        if known.get(key) is not None or (key not in known and isinstance(table[key], dict)):
            return f"[{name}.{key}]" if name else f"[{key}]"
        return f"[{name}] {key}" if name else key

    faults = []
    missing = [key for key in keys.required if key not in table]
    unknown = [key for key in table if key not in known]
    if missing:
        faults.append(f"{label(missing[0])} is missing" if name else f"no {label(missing[0])} table")
    if unknown:
        kind = "table" if isinstance(table[unknown[0]], dict) else "key"
        faults.append(f"{label(unknown[0])} is not {keys.noun or 'a known ' + kind}")
    if faults:
        scope = f"[{name}]" if name else "the file"
        raise SizesError(f"{path}: {'; '.join(faults)}; {holds(keys, scope)}")
    for key, below in known.items():
        if key not in table:
            continue
        if below is None and isinstance(table[key], dict):
            raise SizesError(f"{path}: {label(key)} must be a value, not a table")
        if below is not None and not isinstance(table[key], dict):
            raise SizesError(f"{path}: {label(key)} must be a table")
        if below is not None:
            check_keys(path, table[key], below, f"{name}.{key}" if name else key)


def values(*keys):
    """Plain values of a table, by key."""
    return {key: None for key in keys}


MOS_UNIT = Table(values("width", "length"), values("fingers"))


def cell_keys(transconductor):
    """Tables and keys of the sizes of a cell with this transconductor."""
    extra = TRANSCONDUCTORS[transconductor]
    npn_roles = NPN_ROLES + extra["npn"]
    npn_noun = "an npn role of this cell"
    return Table({
        "cell": Table(values("name", *COUNTS), values("kit", "transconductor", "sink_cascode")),
        "npn":  Table(values(*npn_roles),
                      {"instances": Table({}, values(*npn_roles), npn_noun)}, npn_noun),
        "nmos": Table({role: MOS_UNIT for role in NMOS_ROLES + extra["nmos"]},
                      noun="an nmos role of this cell"),
        "pmos": Table({role: MOS_UNIT for role in PMOS_ROLES + extra["pmos"]},
                      noun="a pmos role of this cell"),
    }, {"ratios": Table({}, values(*RATIOS), "a ratio of this cell"),
        "damper": Table(values(*DAMPER))})


# ============================================================================
# Sizes
# ============================================================================

def read_sizes(path):
    """Sizes and [cell] table of a sizes file of this kit; raise SizesError otherwise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        sizes = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not readable as TOML ({error})") from error
    cell = sizes.get("cell")
    if not isinstance(cell, dict):
        raise SizesError(f"{path}: no [cell] table")
    kit = cell.get("kit", KIT)
    if kit != KIT:
        raise SizesError(f"{path}: kit '{kit}' is not served; only {KIT} is")
    return sizes, cell


def load_sizes(path):
    """Read and check a sizes file; raise SizesError on any fault."""
    path = pathlib.Path(path)
    sizes, cell = read_sizes(path)
    # Keys first: the transconductor names the roles that the cell takes
    transconductor = cell.setdefault("transconductor", "pair")
    if not isinstance(transconductor, str) or transconductor not in TRANSCONDUCTORS:
        raise SizesError(f"{path}: [cell] transconductor '{transconductor}' is not one of "
                         f"{', '.join(TRANSCONDUCTORS)}")
    check_keys(path, sizes, cell_keys(transconductor))
    if not re.fullmatch(r"[a-z][a-z0-9_]*", str(cell.get("name", ""))):
        raise SizesError(f"{path}: [cell] name is missing or not a plain name")
    for key in COUNTS:
        value = cell.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 4:
            raise SizesError(f"{path}: [cell] {key} must be a whole count of 0 to 4")
    if not isinstance(cell.setdefault("sink_cascode", False), bool):
        raise SizesError(f"{path}: [cell] sink_cascode must be true or false")
    if cell["z"] + cell["z_inverted"] == 0:
        raise SizesError(f"{path}: the cell needs at least one Z copy for gm to sense")
    # Values: check_keys has held every key and table to the cell's roles
    extra = TRANSCONDUCTORS[transconductor]
    for role in NPN_ROLES + extra["npn"]:
        value = sizes["npn"][role]
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= 10:
            raise SizesError(f"{path}: [npn] {role} must be an Nx of 1 to 10")
    for role, value in sizes["npn"].setdefault("instances", {}).items():
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= 32:
            raise SizesError(f"{path}: [npn.instances] {role} must be a count of 1 to 32")
    for key, value in sizes.setdefault("ratios", {}).items():
        if not isinstance(value, int) or isinstance(value, bool) or value not in (1, 2, 4):
            raise SizesError(f"{path}: [ratios] {key} must be 1, 2 or 4")
    for kind, roles in (("nmos", NMOS_ROLES + extra["nmos"]), ("pmos", PMOS_ROLES + extra["pmos"])):
        for role in roles:
            unit = sizes[kind][role]
            where = f"{path}: [{kind}.{role}]"
            length(unit["width"], f"{where} width")
            length(unit["length"], f"{where} length")
            fingers = unit.get("fingers", 1)
            if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
                raise SizesError(f"{where} fingers must be a whole count of 1 or more")
    if "damper" in sizes:
        for key in DAMPER:
            length(sizes["damper"][key], f"{path}: [damper] {key}")
    return sizes


def damper(sizes, symbols=None):
    """Sizes of the optional P damper, as rendered lengths; None without one.

    symbols maps a key, as "damper.feedforward_width", to a parameter
    name, rendered {name} in its place (gurnard_sizer.optimise).
    """
    table = sizes.get("damper")
    if table is None:
        return None
    symbols = symbols or {}
    return {key: ("{" + symbols[f"damper.{key}"] + "}" if f"damper.{key}" in symbols
                  else micron(length(table[key], f"[damper] {key}")))
            for key in DAMPER}


def has_size(sizes, key):
    """True for a key of render's symbols that names a size of these sizes."""
    parts = key.split(".")
    if parts[0] == "damper":
        return len(parts) == 2 and "damper" in sizes and parts[1] in DAMPER
    return (len(parts) == 3 and parts[0] in ("nmos", "pmos") and parts[1] in sizes[parts[0]]
            and parts[2] in ("width", "length"))


def ports(cell, damped=False):
    """Port names of a variant, in subcircuit order; DAMP with a damper."""
    z_ports = ["Z" if index == 1 else f"Z{index}" for index in range(1, cell["z"] + 1)]
    z_inverted_ports = ["ZN" if index == 1 else f"ZN{index}"
                        for index in range(1, cell["z_inverted"] + 1)]
    o_plus_ports = [f"OP{index}" for index in range(1, cell["o_plus"] + 1)]
    o_minus_ports = [f"ON{index}" for index in range(1, cell["o_minus"] + 1)]
    return {
        "z_ports": z_ports,
        "z_inverted_ports": z_inverted_ports,
        "o_plus_ports": o_plus_ports,
        "o_minus_ports": o_minus_ports,
        "ports": ["Y", "X", *z_ports, *z_inverted_ports, *o_plus_ports, *o_minus_ports,
                  "IB", "IS", *(["DAMP"] if damped else []),
                  "VCASN", "VCASP", "VCASC", "AGND", "VDD", "VSS"],
        # gm senses the first Z copy, inverted or not
        "sense": (z_ports or z_inverted_ports)[0],
    }


# ============================================================================
# Rendering
# ============================================================================

def align(text):
    """Align the first five fields of each device line in columns."""
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            count = next((index for index, field in enumerate(fields) if "=" in field),
                         len(fields))
            count = min(5, count - 1) if count > 1 else count
            head = "".join(f"{field:<8}" if len(field) < 8 else field + " "
                           for field in fields[:count])
            line = head + " ".join(fields[count:])
        lines.append(line.rstrip())
    return "\n".join(lines) + "\n"


def render(sizes_path, template_name=None, symbols=None):
    """Netlist text of the cell that a sizes file describes.

    symbols maps a size, as "pmos.x.width" or "damper.capacitor_width", to
    a parameter name: the netlist then gives that size as an expression of
    the parameter, in metres, which alterparam can change
    (gurnard_sizer.optimise). Its value in the sizes is still checked.
    """
    sizes = load_sizes(sizes_path)
    symbols = symbols or {}
    unknown = [key for key in symbols if not has_size(sizes, key)]
    if unknown:
        raise SizesError(f"{sizes_path}: no size {unknown[0]} to give as a parameter")
    cell = sizes["cell"]
    template_name = template_name or "ccccta.spice.j2"

    def mos(kind):
        # A ratio repeats the role's unit of fingers; w is the total width.
        # A ratio under 1 (a diode of a cut) must leave whole fingers.
        def unit(role, ratio=1):
            table = sizes[kind][role]
            fingers = table.get("fingers", 1) * ratio
            count = round(fingers)
            if count < 1 or abs(fingers - count) > 1e-9:
                raise SizesError(f"{sizes_path}: [{kind}.{role}] {table.get('fingers', 1)} "
                                 f"fingers cannot take a ratio of {ratio:g}")
            width = length(table["width"], role) * count
            drawn = length(table["length"], role)
            width_name = symbols.get(f"{kind}.{role}.width")
            length_name = symbols.get(f"{kind}.{role}.length")
            width_text = f"{{{width_name}*{count}}}" if width_name else micron(width)
            length_text = f"{{{length_name}}}" if length_name else micron(drawn)
            return f"w={width_text} l={length_text} ng={count}"
        return unit

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(template_name)
    try:
        sizes_name = pathlib.Path(sizes_path).resolve().relative_to(ROOT)
    except ValueError:
        sizes_name = pathlib.Path(sizes_path).name
    text = template.render(
        name=cell["name"],
        generator="python -m gurnard_sizer.netlist",
        sizes=sizes_name,
        template=f"templates/{template_name}",
        npn=sizes["npn"],
        instances=lambda role: sizes["npn"]["instances"].get(role, 1),
        ratios={key: sizes["ratios"].get(key, 1) for key in RATIOS},
        nmos=mos("nmos"),
        pmos=mos("pmos"),
        transconductor=cell["transconductor"],
        sink_cascode=cell["sink_cascode"],
        damper=damper(sizes, symbols),
        **{key: cell[key] for key in COUNTS},
        **ports(cell, damped="damper" in sizes),
    )
    return align(text)


# ============================================================================
# Biquad top: cells, capacitors and their wiring
# ============================================================================

TOP_CELLS  = ("input", "loop", "band_pass")
TOP_PORTS  = ["IIN", "ILP", "IBP", "IBR", "IHP", "IAP", "DAMP", "IB1", "IS1", "IB2", "IS2", "IB3", "IS3",
              "AGND", "VCASN", "VCASP", "VCASC", "VDD", "VSS"]
CMIM_F_UM2 = 1.5e-15            # cap_cmim area capacitance at cap_typ
CMIM_F_UM  = 40e-18             # and its perimeter capacitance
CAPACITOR  = ("width", "length", "c1_units", "c2_units", "dummies", "rows", "columns")
CODES      = ("unit_current", "r2", "k1", "k3", "ap_factor", "trim_low", "trim_step")
EXPONENTS  = ("ib1_exponent", "ib3_exponent")   # share of a Q below 1, above 0 and at most 1
CODE_LISTS = ("q_values", "q_factors", "q_factors_high")
STAND_IN   = ("resistor_width", "resistor_length", "resistor_ohm", "bias_budget")
TOP_KEYS   = Table({
    "cell":      Table(values(*TOP_CELLS), values("name", "kit")),
    "capacitor": Table(values(*CAPACITOR)),
    "codes":     Table(values(*CODES, *EXPONENTS, *CODE_LISTS)),
    "stand_in":  Table(values(*STAND_IN)),
})


def number(value):
    """True for an int or float above zero, bool excluded."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def load_top(path):
    """Read and check the sizes of a top cell; raise SizesError on any fault."""
    path = pathlib.Path(path)
    sizes, cell = read_sizes(path)
    check_keys(path, sizes, TOP_KEYS)
    for key in TOP_CELLS:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", str(cell.get(key, ""))):
            raise SizesError(f"{path}: [cell] {key} is missing or not a plain name")
    capacitor = sizes["capacitor"]
    for key in ("width", "length"):
        length(capacitor.get(key, ""), f"{path}: [capacitor] {key}")
    for key in ("c1_units", "c2_units", "dummies", "rows", "columns"):
        value = capacitor.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizesError(f"{path}: [capacitor] {key} must be a whole count of 1 or more")
    used = capacitor["c1_units"] + capacitor["c2_units"] + capacitor["dummies"]
    if used != capacitor["rows"] * capacitor["columns"]:
        raise SizesError(f"{path}: [capacitor] c1_units + c2_units + dummies must fill rows by columns")
    codes, stand_in = sizes["codes"], sizes["stand_in"]
    for key in CODES:
        if not number(codes[key]):
            raise SizesError(f"{path}: [codes] {key} must be a number above zero")
    for key in EXPONENTS:
        if not number(codes[key]) or codes[key] > 1:
            raise SizesError(f"{path}: [codes] {key} must lie above 0 and at most 1")
    for key in CODE_LISTS:
        found = codes[key]
        if not isinstance(found, list) or len(found) != 4 or not all(map(number, found)):
            raise SizesError(f"{path}: [codes] {key} must hold four numbers above zero")
    for key in ("resistor_width", "resistor_length"):
        length(stand_in[key], f"{path}: [stand_in] {key}")
    for key in ("resistor_ohm", "bias_budget"):
        if not number(stand_in[key]):
            raise SizesError(f"{path}: [stand_in] {key} must be a number above zero")
    return sizes


def render_capacitors(capacitor):
    width = length(capacitor["width"], "capacitor width")
    height = length(capacitor["length"], "capacitor length")
    unit = CMIM_F_UM2 * width * height * 1e12 + CMIM_F_UM * 2 * (width + height) * 1e6
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, trim_blocks=False)
    return environment.get_template("capacitors.spice.j2").render(
        c1_units=capacitor["c1_units"], c2_units=capacitor["c2_units"], dummies=capacitor["dummies"], rows=capacitor["rows"],
        columns=capacitor["columns"], width=micron(width), length=micron(height),
        unit_pf=f"{unit * 1e12:.3f}", ground="VSS")


def render_top(sizes_path, symbols=None):
    """Netlist text of the biquad: each cell, the capacitors and the top.

    symbols maps a cell name to the symbols of render for that cell.
    """
    symbols = symbols or {}
    sizes = load_top(sizes_path)
    cell = sizes["cell"]
    folder = pathlib.Path(sizes_path).resolve().parent
    cells = []
    input_damped = "damper" in load_sizes(folder / f"{cell['input']}.toml")
    for key in TOP_CELLS:
        text = render(folder / f"{cell[key]}.toml", symbols=symbols.get(cell[key]))
        header = re.search(rf"(?m)^\.subckt (\S+)", text)
        if not header or header[1] != cell[key]:
            raise SizesError(f"{folder / cell[key]}.toml: names cell "
                             f"{header[1] if header else 'none'}, not {cell[key]}")
        cells.append(text)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        sizes_name = pathlib.Path(sizes_path).resolve().relative_to(ROOT)
    except ValueError:
        sizes_name = pathlib.Path(sizes_path).name
    text = environment.get_template("biquad.spice.j2").render(
        name=cell.get("name", "biquad"), generator="python -m gurnard_sizer.netlist",
        sizes=sizes_name, cells="\n".join(cells), capacitors=render_capacitors(sizes["capacitor"]),
        ports=TOP_PORTS, input_damped=input_damped,
        **{key: cell[key] for key in TOP_CELLS})
    return align(text)


def render_bias(sizes_path):
    """Bench bias stand-in of a top cell, from its codes and stand-in tables."""
    sizes = load_top(sizes_path)
    codes, stand_in = sizes["codes"], sizes["stand_in"]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        sizes_name = pathlib.Path(sizes_path).resolve().relative_to(ROOT)
    except ValueError:
        sizes_name = pathlib.Path(sizes_path).name
    return environment.get_template("biquad_bias.inc.j2").render(
        generator="python -m gurnard_sizer.netlist --bias", sizes=sizes_name,
        resistor_width=micron(length(stand_in["resistor_width"], "resistor_width")),
        resistor_length=micron(length(stand_in["resistor_length"], "resistor_length")),
        resistor_ohm=stand_in["resistor_ohm"], bias_budget=stand_in["bias_budget"],
        damp_fo_code=model.DAMP_FO_CODE, **codes)


def is_top(sizes_path):
    """True for the sizes of a top cell, which name their cells."""
    try:
        sizes = tomllib.loads(pathlib.Path(sizes_path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False
    cell = sizes.get("cell")
    return isinstance(cell, dict) and "input" in cell


def write(sizes_path, out_path, template_name=None, bias=False):
    """Render and write; nothing is written when rendering fails."""
    if bias:
        text = render_bias(sizes_path)
    elif is_top(sizes_path):
        text = render_top(sizes_path)
    else:
        text = render(sizes_path, template_name)
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.netlist",
                                     description="Render a cell netlist from its sizes.")
    parser.add_argument("sizes")
    parser.add_argument("out")
    parser.add_argument("--template", default=None)
    parser.add_argument("--bias", action="store_true",
                        help="write the bench bias stand-in of a top cell")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.sizes, arguments.out, arguments.template, arguments.bias)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
