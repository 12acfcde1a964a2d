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
SUFFIX    = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


class SizesError(ValueError):
    """A sizes file that is missing, unreadable or incomplete."""


# ============================================================================
# Values
# ============================================================================

def length(text, where):
    """Metres from a string such as '2u' or '0.45u'."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)([mun]?)", str(text).strip())
    if not match:
        raise SizesError(f"{where}: '{text}' is not a length such as 2u")
    value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if value <= 0:
        raise SizesError(f"{where}: '{text}' must be above zero")
    return value


def micron(value):
    """A length in metres as a string in um, on the 5 nm grid."""
    um = round(value * 1e6 / 0.005) * 0.005
    return f"{um:.3f}".rstrip("0").rstrip(".") + "u"


# ============================================================================
# Sizes
# ============================================================================

def load_sizes(path):
    """Read and check a sizes file; raise SizesError on any fault."""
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
    if not re.fullmatch(r"[a-z][a-z0-9_]*", str(cell.get("name", ""))):
        raise SizesError(f"{path}: [cell] name is missing or not a plain name")
    for key in COUNTS:
        value = cell.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 4:
            raise SizesError(f"{path}: [cell] {key} must be a whole count of 0 to 4")
    if cell["z"] + cell["z_inverted"] == 0:
        raise SizesError(f"{path}: the cell needs at least one Z copy for gm to sense")
    for role in NPN_ROLES:
        value = sizes.get("npn", {}).get(role)
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= 10:
            raise SizesError(f"{path}: [npn] {role} must be an Nx of 1 to 10")
    for kind, roles in (("nmos", NMOS_ROLES), ("pmos", PMOS_ROLES)):
        for role in roles:
            unit = sizes.get(kind, {}).get(role)
            where = f"{path}: [{kind}.{role}]"
            if not isinstance(unit, dict):
                raise SizesError(f"{where} is missing")
            length(unit.get("width", ""), f"{where} width")
            length(unit.get("length", ""), f"{where} length")
            fingers = unit.get("fingers", 1)
            if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
                raise SizesError(f"{where} fingers must be a whole count of 1 or more")
    return sizes


def ports(cell):
    """Port names of a variant, in subcircuit order."""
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
                  "IB", "IS", "VCASN", "VCASP", "VCASC", "AGND", "VDD", "VSS"],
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
            head = "".join(f"{field:<8}" for field in fields[:5])
            line = head + " ".join(fields[5:])
        lines.append(line.rstrip())
    return "\n".join(lines) + "\n"


def render(sizes_path, template_name=None):
    """Netlist text of the cell that a sizes file describes."""
    sizes = load_sizes(sizes_path)
    cell = sizes["cell"]
    template_name = template_name or "ccccta.spice.j2"

    def mos(kind):
        # A ratio repeats the role's unit of fingers; w is the total width
        def unit(role, ratio=1):
            table = sizes[kind][role]
            count = table.get("fingers", 1) * ratio
            width = length(table["width"], role) * count
            return f"w={micron(width)} l={micron(length(table['length'], role))} ng={count}"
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
        nmos=mos("nmos"),
        pmos=mos("pmos"),
        **{key: cell[key] for key in COUNTS},
        **ports(cell),
    )
    return align(text)


def write(sizes_path, out_path, template_name=None):
    """Render and write; nothing is written when rendering fails."""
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
    arguments = parser.parse_args(argv)
    try:
        write(arguments.sizes, arguments.out, arguments.template)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
