# ============================================================================
# layout.py
# Kit-device layouts from a flat subcircuit
# ============================================================================

"""Draw a flat subcircuit of IHP SG13G2 devices as a routed GDS.

    python -m gurnard_sizer.layout NETLIST SUBCKT OUT.gds [--ring NAME=X1,X2,...]...

The subcircuit may hold only sg13_hv_nmos, sg13_hv_pmos and npn13G2 instances.
Each device is the kit's SG13_dev PCell with a little routing of its own that
brings every terminal to one side. Devices stand in rows: substrate rows
(nmosHV, npn13G2) face up, well rows (pmosHV) face down. Each row has a routing
channel on its terminal side, with a Metal2 stub from each terminal to its
net's Metal3 track; tracks are packed left-edge first. A net on more than one
track or rail, and every port, has a Metal4 spine, the only shapes on Metal4.
A ptap rail runs under each substrate row, an ntap rail over each well row, and
each --ring group of npn13G2 devices sits in a ptap guard ring standing on its
row's rail. Each port's spine reaches the top edge, where it carries its pin
and label on Metal4.
"""

import argparse
import dataclasses
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# ============================================================================
# Kit
# ============================================================================

KIT          = "ihp-sg13g2"
TECHNOLOGY   = "sg13g2"
LIBRARY      = "SG13_dev"
DBU          = 0.001                 # um per database unit

# Model name: (PCell, terminals in netlist order)
MODELS = {
    "sg13_hv_nmos": ("nmosHV",  ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("pmosHV",  ("d", "g", "s", "b")),
    "npn13g2":      ("npn13G2", ("c", "b", "e", "bn")),
}

# Name: (GDS layer, datatype)
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Metal4.text": (50, 25),
}

# ============================================================================
# Layout rules (nm)
# ============================================================================

# Wires: every width stays at or under the wide-metal limits (0.3 um on
# Metal1, 0.39 um above), so only the plain spacing rules apply.
WIRE         = 300                   # Metal1 to Metal4 wire and pad width
PAD          = 400                   # Metal2 and Metal3 pads of a via stack (area rule 0.144 um2)
CUT          = 190                   # Via1 to Via3
CONTACT      = 160                   # Cont
CONTACT_STEP = 400                   # Cont pitch along a tie
PITCH        = 800                   # track and spine pitch
TRACK_MIN    = 600                   # shortest track (Metal3 area rule)

# Device routing
BAR_GAP      = 300                   # Activ edge to a source or drain bar
SIDE_GAP     = 600                   # outer diffusion column to a side terminal's Metal1
NPN_SIDE     = 700                   # emitter plate to the base and collector columns
TERMINAL_GAP = 900                   # between the terminal columns of one device
RISE         = 500                   # last bar to the top of the terminal pads
POLY_BAR     = 400                   # gate poly bar and pad height
POLY_GAP     = 350                   # source bar to gate poly bar

# Placement
DEVICE_GAP   = 1000                  # between device outlines in a row
RING_GAP     = 600                   # npn13G2 outline to the inner edge of its guard ring
RING_WIDTH   = 400                   # guard ring and rail Activ width
SELECT_OVER  = 200                   # pSD beyond tie Activ
WELL_OVER    = 1000                  # NWell beyond the well row and its ntap rail
ROW_GAP      = 600                   # rail to its row
CHANNEL_GAP  = 600                   # row edge to the first track
CHANNELS_GAP = 1000                  # between two facing channels
BAND_GAP     = 1500                  # NWell edge to the next band's ptap rail
EDGE_GAP     = 1000                  # topmost shape to the port pins
ASPECT       = 2.0                   # longest side over shortest, when the row width is free
EMITTER_STUBS = 8                    # most parallel stubs from one emitter plate

# Route resistance: the kit's high-end values from Magic's extraction rules
SHEET_OHMS   = {"Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103}   # per square
VIA_OHMS     = 20.0                  # one Via2 or Via3 cut


class LayoutError(Exception):
    """A netlist, kit or device that cannot be drawn."""


# ============================================================================
# Netlist
# ============================================================================

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)


@dataclasses.dataclass
class Device:
    name:   str
    model:  str                      # lower case
    nets:   dict                     # terminal: net
    params: dict                     # lower-case key: value in SI units
    line:   int


@dataclasses.dataclass
class Subcircuit:
    name:    str
    ports:   list
    devices: list


def spice_number(text):
    """A SPICE value such as 2u, 0.6u, 1e-6 or 10meg as a float."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path):
    """(line number, text) of each statement, with '+' continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise LayoutError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def read_device(path, number, words):
    """One X line as a Device, or a LayoutError naming the line."""
    where = f"{path}:{number}"
    if len(words) < 2:
        raise LayoutError(f"{where}: '{' '.join(words)}' is not a device line")
    nodes, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise LayoutError(f"{where}: '{word}' is not a parameter such as w=2u")
            try:
                params[key.lower()] = spice_number(value)
            except ValueError:
                raise LayoutError(f"{where}: the value of {key} ('{value}') is not a number such as 2u") from None
        elif params:
            raise LayoutError(f"{where}: '{word}' follows the parameters")
        else:
            nodes.append(word)
    if not nodes:
        raise LayoutError(f"{where}: {words[0]} names no model")
    model = nodes.pop()
    if model.lower() not in MODELS:
        raise LayoutError(f"{where}: {words[0]} is a {model}; only {', '.join(MODELS)} can be drawn")
    terminals = MODELS[model.lower()][1]
    if len(nodes) != len(terminals):
        raise LayoutError(f"{where}: {words[0]} ({model}) has {len(nodes)} nodes, not the {len(terminals)} of {' '.join(terminals)}")
    return Device(words[0], model.lower(), dict(zip(terminals, nodes)), params, number)


def read_subcircuit(path, name):
    """The .subckt called name in the SPICE file at path."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    found, inside = None, None
    for number, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise LayoutError(f"{path}:{number}: .subckt inside .subckt {inside.name}")
            if len(words) < 2:
                raise LayoutError(f"{path}:{number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if len({port.lower() for port in ports}) != len(ports):
                raise LayoutError(f"{path}:{number}: .subckt {words[1]} names a port twice")
            inside = Subcircuit(words[1], ports, [])
            # SPICE names are blind to case: each net keeps its first spelling
            spelling = {port.lower(): port for port in ports}
        elif keyword == ".ends":
            if not inside:
                raise LayoutError(f"{path}:{number}: .ends without .subckt")
            if inside.name.lower() == name.lower():
                found = inside
            inside = None
        elif inside and inside.name.lower() == name.lower():
            if keyword[0] != "x":
                raise LayoutError(f"{path}:{number}: '{text[:60]}' is no X instance of a kit device")
            device = read_device(path, number, words)
            device.nets = {terminal: spelling.setdefault(net.lower(), net) for terminal, net in device.nets.items()}
            inside.devices.append(device)
    if inside:
        raise LayoutError(f"{path}: .subckt {inside.name} has no .ends")
    if not found:
        raise LayoutError(f"{path}: no .subckt {name}")
    if not found.devices:
        raise LayoutError(f"{path}: .subckt {name} holds no device")
    names = [device.name.lower() for device in found.devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"{path}: .subckt {name} names an instance twice")
    return found


# ============================================================================
# Kit library
# ============================================================================

def load_kit(kit):
    """Register the kit's PCell library and return klayout.db."""
    if kit != KIT:
        raise LayoutError(f"kit '{kit}' is not supported; the layout generator draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    klayout_tech = Path(root) / KIT / "libs.tech" / "klayout"
    python = klayout_tech / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"{python} holds no sg13g2_pycell_lib")
    os.environ.setdefault("KLAYOUT_PATH", str(klayout_tech))
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name(LIBRARY) is None:
        raise LayoutError(f"importing sg13g2_pycell_lib registered no {LIBRARY} library")
    return db


# ============================================================================
# Device drawings
# ============================================================================

@dataclasses.dataclass
class Exit:
    """A terminal brought to the top of its drawing: a Metal2 stub starts at (x, y)."""
    net:  str
    x:    int
    y:    int                        # centre of the Via1, or of the stub's start on the emitter plate
    terminal: str = ""               # d, g, s or c, b, e


@dataclasses.dataclass
class Drawing:
    """One device in its own frame, terminals at the top."""
    device: Device
    cell:   object                   # PCell variant
    shapes: list                     # (layer name, Box)
    exits:  list
    box:    object                   # outline of everything drawn
    kind:   str                      # nmos, pmos or npn


def um(value):
    """Metres to database units."""
    return int(round(value * 1e6 / DBU))


def midpoint(low, high):
    """Middle of two coordinates on the 5 nm drawing grid."""
    return (low + high) // 10 * 5


def micron_text(dbu):
    """Database units as a PCell parameter such as '2u' or '0.45u'."""
    return f"{dbu * DBU:.3f}".rstrip("0").rstrip(".") + "u"


def region_boxes(db, cell, layer):
    """Merged boxes of one layer of a cell, left to right."""
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def via1_pad(db, shapes, x, y):
    """Metal1 pad and Via1 centred at (x, y)."""
    shapes.append(("Metal1", db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)))
    shapes.append(("Via1", db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)))


def parameter(device, key, default=None):
    if key in device.params:
        return device.params[key]
    if default is None:
        raise LayoutError(f"{device.name} ({device.model}) has no {key}")
    return default


def check_multiplier(device):
    if parameter(device, "m", 1.0) != 1.0:
        raise LayoutError(f"{device.name}: m other than 1 is not drawn; give ng or Nx instead")


def draw_mos(db, layout, device):
    """nmosHV or pmosHV: sources below, drains above, gate poly bar below the sources."""
    check_multiplier(device)
    pcell = MODELS[device.model][0]
    width, length = um(parameter(device, "w")), um(parameter(device, "l"))
    fingers = parameter(device, "ng", 1.0)
    if fingers != int(fingers) or fingers < 1:
        raise LayoutError(f"{device.name}: ng={fingers:g} is no whole number of gates")
    fingers = int(fingers)
    finger = width / fingers
    # Refuse fingers off the 10 nm grid or under 0.3 um: the PCell draws them silently wrong.
    if finger != int(finger) or int(finger) % 10 or finger < 300:
        raise LayoutError(f"{device.name}: a finger of {finger * DBU:.4g} um (w/ng) must be a multiple of 10 nm and at least 0.3 um")
    if length % 5:
        raise LayoutError(f"{device.name}: l={length * DBU:g} um is off the 5 nm grid")
    finger = int(finger)
    cell = layout.create_cell(pcell, LIBRARY, {"w": micron_text(width), "l": micron_text(length), "ng": fingers})
    if cell is None:
        raise LayoutError(f"{device.name}: the {LIBRARY} library has no {pcell}")
    layer = lambda name: layout.layer(*LAYERS[name])
    active = region_boxes(db, cell, layer("Activ"))
    channel = [box for box in active if box.left == 0 and box.bottom == 0]
    columns = [box for box in region_boxes(db, cell, layer("Metal1")) if box.bottom >= 0 and box.top <= finger]
    gates = [box for box in region_boxes(db, cell, layer("GatPoly"))]
    contacts = db.Region(cell.begin_shapes_rec(layer("Cont")))
    if (len(channel) != 1 or channel[0].height() != finger or len(columns) != fingers + 1 or len(gates) != fingers
            or any(gate.width() != length for gate in gates)
            or any(contacts.interacting(db.Region(column)).is_empty() for column in columns)):
        raise LayoutError(f"{device.name}: {pcell} w={micron_text(width)} l={micron_text(length)} ng={fingers} "
                          "was not drawn as asked (check w/ng and l)")
    shapes = []
    sources, drains = columns[0::2], columns[1::2]
    left = columns[0].left
    right = max(columns[-1].right, channel[0].right)
    x_source = left - SIDE_GAP - WIRE // 2
    x_gate = x_source - TERMINAL_GAP
    x_drain = right + SIDE_GAP + WIRE // 2
    top = finger + BAR_GAP + WIRE + RISE + WIRE
    pad_y = top - WIRE // 2

    # Drain bar
    drain_bar = (finger + BAR_GAP, finger + BAR_GAP + WIRE)
    for column in drains:
        shapes.append(("Metal1", db.Box(column.left, column.bottom, column.right, drain_bar[1])))
    shapes.append(("Metal1", db.Box(drains[0].left, drain_bar[0], x_drain + WIRE // 2, drain_bar[1])))
    shapes.append(("Metal1", db.Box(x_drain - WIRE // 2, drain_bar[0], x_drain + WIRE // 2, top)))
    via1_pad(db, shapes, x_drain, pad_y)

    # Source bar
    source_bar = (-BAR_GAP - WIRE, -BAR_GAP)
    for column in sources:
        shapes.append(("Metal1", db.Box(column.left, source_bar[0], column.right, column.top)))
    shapes.append(("Metal1", db.Box(x_source - WIRE // 2, source_bar[0], sources[-1].right, source_bar[1])))
    shapes.append(("Metal1", db.Box(x_source - WIRE // 2, source_bar[0], x_source + WIRE // 2, top)))
    via1_pad(db, shapes, x_source, pad_y)

    # Gate poly bar and contact
    poly_top = source_bar[0] - POLY_GAP
    poly_bottom = poly_top - POLY_BAR
    for gate in gates:
        shapes.append(("GatPoly", db.Box(gate.left, poly_bottom, gate.right, gate.bottom)))
    shapes.append(("GatPoly", db.Box(x_gate - POLY_BAR // 2, poly_bottom, gates[-1].right, poly_top)))
    y_contact = midpoint(poly_top, poly_bottom)
    shapes.append(("Cont", db.Box(x_gate - CONTACT // 2, y_contact - CONTACT // 2, x_gate + CONTACT // 2, y_contact + CONTACT // 2)))
    shapes.append(("Metal1", db.Box(x_gate - WIRE // 2, y_contact - WIRE // 2, x_gate + WIRE // 2, top)))
    via1_pad(db, shapes, x_gate, pad_y)

    exits = [Exit(device.nets["g"], x_gate, pad_y, "g"),
             Exit(device.nets["s"], x_source, pad_y, "s"),
             Exit(device.nets["d"], x_drain, pad_y, "d")]
    box = cell.bbox()
    for _, shape in shapes:
        box += shape
    # Thick gate oxide over the whole drawing, so that its poly and ties stay clear of the TGO edges.
    shapes.append(("ThickGateOx", box))
    return Drawing(device, cell, shapes, exits, box, "pmos" if pcell == "pmosHV" else "nmos")


def draw_npn(db, layout, device):
    """npn13G2: emitter plate straight up on Metal2, collector and base beside it on Metal1."""
    check_multiplier(device)
    emitters = parameter(device, "nx", 1.0)
    if emitters != int(emitters) or not 1 <= emitters <= 10:
        raise LayoutError(f"{device.name}: Nx={emitters:g} must be a whole number from 1 to 10")
    params = {"Nx": int(emitters)}
    for key in ("le", "we"):
        if key in device.params:
            params[key] = micron_text(um(device.params[key]))
    cell = layout.create_cell("npn13G2", LIBRARY, params)
    layer = lambda name: layout.layer(*LAYERS[name])
    plates = region_boxes(db, cell, layer("Metal2"))
    if len(plates) != 1:
        raise LayoutError(f"{device.name}: npn13G2 {params} has {len(plates)} emitter plates on Metal2, not one")
    plate = plates[0]
    strips = region_boxes(db, cell, layer("Metal1"))
    collectors = [box for box in strips if box.bottom >= plate.top]
    bases = [box for box in strips if box.top <= plate.bottom]
    if len(collectors) != 1 or len(bases) != 1:
        raise LayoutError(f"{device.name}: npn13G2 {params} has no single collector and base strip on Metal1")
    collector, base = collectors[0], bases[0]
    shapes = []
    top = max(collector.top, plate.top) + NPN_SIDE + WIRE // 2
    pad_y = top - WIRE // 2

    # Collector: strip extended right, then up
    x_collector = max(plate.right, collector.right) + NPN_SIDE
    shapes.append(("Metal1", db.Box(collector.right - 100, collector.bottom, x_collector + WIRE // 2, collector.top)))
    shapes.append(("Metal1", db.Box(x_collector - WIRE // 2, collector.bottom, x_collector + WIRE // 2, top)))
    via1_pad(db, shapes, x_collector, pad_y)

    # Base: strip extended left, then up
    x_base = min(plate.left, base.left) - NPN_SIDE
    shapes.append(("Metal1", db.Box(x_base - WIRE // 2, base.bottom, base.left + 100, base.top)))
    shapes.append(("Metal1", db.Box(x_base - WIRE // 2, base.bottom, x_base + WIRE // 2, top)))
    via1_pad(db, shapes, x_base, pad_y)

    # Emitter: the plate itself starts its stubs, as many as fit on the pitch, in parallel
    stubs = max(1, min(EMITTER_STUBS, (plate.width() - WIRE) // PITCH + 1))
    first = midpoint(plate.left, plate.right) - (stubs - 1) * PITCH // 2
    exits = [Exit(device.nets["b"], x_base, pad_y, "b"),
             *(Exit(device.nets["e"], first + index * PITCH, plate.top - WIRE // 2, "e") for index in range(stubs)),
             Exit(device.nets["c"], x_collector, pad_y, "c")]
    box = cell.bbox()
    for _, shape in shapes:
        box += shape
    return Drawing(device, cell, shapes, exits, box, "npn")


# ============================================================================
# Placement
# ============================================================================

@dataclasses.dataclass
class Unit:
    """What a row places as one: a device, or an npn13G2 group in its guard ring."""
    drawings: list
    ring:     str = ""
    width:    int = 0
    height:   int = 0
    offsets:  list = dataclasses.field(default_factory=list)   # each drawing's outline left edge, from the unit's left


@dataclasses.dataclass
class Row:
    """One row of units and its channel. x is fixed by fill_rows, y by Builder."""
    well:    bool
    units:   list = dataclasses.field(default_factory=list)
    width:   int = 0
    origins: list = dataclasses.field(default_factory=list)   # (drawing, x of its frame origin)
    rings:   list = dataclasses.field(default_factory=list)   # (left, right, height of the tallest drawing)
    stubs:   dict = dataclasses.field(default_factory=dict)   # net: [x of each stub]
    tracks:  dict = dataclasses.field(default_factory=dict)   # net: [(track, left, right)]
    count:   int = 0                                          # tracks in the channel


def make_unit(drawings, ring=""):
    height = max(drawing.box.height() for drawing in drawings)
    if not ring:
        return Unit(drawings, "", drawings[0].box.width(), height, [0])
    offsets, x = [], RING_GAP + RING_WIDTH
    for drawing in drawings:
        offsets.append(x)
        x += drawing.box.width() + DEVICE_GAP
    width = x - DEVICE_GAP + RING_GAP + RING_WIDTH
    return Unit(drawings, ring, width, height + RING_GAP + RING_WIDTH, offsets)


def fill_rows(units, well, row_width):
    """Units left to right into rows no wider than row_width (a wider unit has a row of its own)."""
    rows = []
    for unit in units:
        if not rows or rows[-1].units and rows[-1].width + DEVICE_GAP + unit.width > row_width:
            rows.append(Row(well))
        row = rows[-1]
        row.width += (DEVICE_GAP if row.units else 0) + unit.width
        row.units.append(unit)
    for row in rows:
        x = 0
        for unit in row.units:
            if unit.ring:
                row.rings.append((x, x + unit.width, unit.height - RING_GAP - RING_WIDTH))
            for drawing, offset in zip(unit.drawings, unit.offsets):
                origin = x + offset - drawing.box.left
                row.origins.append((drawing, origin))
                for terminal in drawing.exits:
                    row.stubs.setdefault(terminal.net, []).append(origin + terminal.x)
            x += unit.width + DEVICE_GAP
    return rows


# ============================================================================
# Routing plan
# ============================================================================

def plan_spines(rows, ports, substrate, well, straps=None):
    """{net: [x]} of the Metal4 spines of each net on two or more tracks and rails, and of each port.

    Metal4 carries nothing but spines, so a spine may cross any row or channel: each takes the free
    slot on the PITCH grid nearest the middle of its stubs. A strapped net takes as many slots.
    """
    straps = straps or {}
    pieces, xs, rails = defaultdict(int), defaultdict(list), defaultdict(list)
    for row in rows:
        for net, stubs in row.stubs.items():
            pieces[net] += 1
            xs[net] += stubs
        net = well if row.well else substrate
        pieces[net] += 1
        rails[net].append(row.width // 2)
    for port in ports:
        if port not in pieces:
            raise LayoutError(f"port {port} reaches no device terminal, rail or ring")
    wanted = [net for net in pieces if pieces[net] > 1 or net in ports]
    spines, taken = {}, set()
    for net in sorted(wanted, key=lambda net: (-len(xs[net]), net)):
        middle = sorted(xs[net] or rails[net])[len(xs[net] or rails[net]) // 2]
        slot = int(round(middle / PITCH))
        spines[net] = []
        for _ in range(straps.get(net, 1)):
            for step in range(10000):
                candidate = slot + (step + 1) // 2 * (1 if step % 2 else -1)
                if candidate not in taken:
                    break
            taken.add(candidate)
            spines[net].append(candidate * PITCH)
        spines[net].sort()
    return spines


def plan_tracks(row, spines, straps=None):
    """Left-edge packing of the row's nets onto channel tracks: one piece of each net in a channel,
    or as many parallel pieces as a strapped net has spines."""
    pieces = []
    for net, stubs in row.stubs.items():
        xs = stubs + spines.get(net, [])
        left, right = min(xs), max(xs)
        if right - left < TRACK_MIN - WIRE:
            middle = midpoint(left, right)
            left, right = middle - (TRACK_MIN - WIRE) // 2, middle + (TRACK_MIN - WIRE) // 2
        pieces += [(left, right, net)] * (straps or {}).get(net, 1)
    ends = []
    for left, right, net in sorted(pieces):
        for track, end in enumerate(ends):
            if left - end >= PITCH:
                break
        else:
            track = len(ends)
            ends.append(None)
        ends[track] = right
        row.tracks.setdefault(net, []).append((track, left, right))
    row.count = len(ends)


# ============================================================================
# Geometry collection
# ============================================================================

class Canvas:
    """Shapes for the top cell, by layer name."""

    def __init__(self, db):
        self.db = db
        self.shapes = defaultdict(list)

    def box(self, layer, left, bottom, right, top):
        self.shapes[layer].append(self.db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def contacts_along(self, left, right, y):
        """Cont centred on y from left to right at CONTACT_STEP."""
        count = max(1, (right - left - CONTACT) // CONTACT_STEP + 1)
        start = midpoint(left, right) - (count - 1) * CONTACT_STEP // 2
        for index in range(count):
            self.square("Cont", start + index * CONTACT_STEP, y, CONTACT)

    def contacts_up(self, x, bottom, top):
        count = max(1, (top - bottom - CONTACT) // CONTACT_STEP + 1)
        start = midpoint(bottom, top) - (count - 1) * CONTACT_STEP // 2
        for index in range(count):
            self.square("Cont", x, start + index * CONTACT_STEP, CONTACT)

    def tie(self, left, bottom, right, top, p_type):
        """A horizontal tie strip: Activ, Cont and Metal1, with pSD for a ptap."""
        self.box("Activ", left, bottom, right, top)
        y = midpoint(bottom, top)
        self.box("Metal1", left, y - WIRE // 2, right, y + WIRE // 2)
        self.contacts_along(left + 100, right - 100, y)
        if p_type:
            self.box("pSD", left - SELECT_OVER, bottom - SELECT_OVER, right + SELECT_OVER, top + SELECT_OVER)

    def ring(self, left, bottom, right, top):
        """A closed ptap guard ring whose outer edge is the given box; its bottom side lies on a ptap rail."""
        side = RING_WIDTH
        for box in ((left, bottom, right, bottom + side), (left, top - side, right, top),
                    (left, bottom, left + side, top), (right - side, bottom, right, top)):
            self.box("Activ", *box)
        self.box("pSD", left - SELECT_OVER, bottom - SELECT_OVER, right + SELECT_OVER, bottom + side + SELECT_OVER)
        self.box("pSD", left - SELECT_OVER, top - side - SELECT_OVER, right + SELECT_OVER, top + SELECT_OVER)
        self.box("pSD", left - SELECT_OVER, bottom - SELECT_OVER, left + side + SELECT_OVER, top + SELECT_OVER)
        self.box("pSD", right - side - SELECT_OVER, bottom - SELECT_OVER, right + SELECT_OVER, top + SELECT_OVER)
        half = side // 2
        x0, x1, y0, y1 = left + half, right - half, bottom + half, top - half
        for box in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
            self.box("Metal1", box[0] - WIRE // 2, box[1] - WIRE // 2, box[2] + WIRE // 2, box[3] + WIRE // 2)
        # Contacts: the rail's serve the bottom side; top side whole, left and right sides between
        self.contacts_along(x0 - CONTACT // 2, x1 + CONTACT // 2, y1)
        self.contacts_up(x0, y0 + CONTACT_STEP - CONTACT // 2, y1 - CONTACT_STEP + CONTACT // 2)
        self.contacts_up(x1, y0 + CONTACT_STEP - CONTACT // 2, y1 - CONTACT_STEP + CONTACT // 2)


# ============================================================================
# Drawing the cell
# ============================================================================

def parse_rings(rings, subcircuit):
    """{instance name (lower case): ring name}, checked against the subcircuit."""
    by_name = {device.name.lower(): device for device in subcircuit.devices}
    member = {}
    for ring, names in (rings or {}).items():
        if not names:
            raise LayoutError(f"ring {ring} names no instance")
        for name in names:
            key = name.lower()
            device = by_name.get(key) or by_name.get("x" + key)
            if device is None:
                raise LayoutError(f"ring {ring}: no instance {name} in .subckt {subcircuit.name}")
            if device.model != "npn13g2":
                raise LayoutError(f"ring {ring}: {device.name} is a {device.model}; a guard ring holds npn13G2 devices only")
            if device.name.lower() in member:
                raise LayoutError(f"{device.name} is in rings {member[device.name.lower()]} and {ring}")
            member[device.name.lower()] = ring
    return member


def supply_nets(subcircuit):
    """(substrate net or None, well net or None) from the bulk terminals."""
    substrate = {device.nets["b"] for device in subcircuit.devices if device.model == "sg13_hv_nmos"}
    substrate |= {device.nets["bn"] for device in subcircuit.devices if device.model == "npn13g2"}
    well = {device.nets["b"] for device in subcircuit.devices if device.model == "sg13_hv_pmos"}
    if len(substrate) > 1:
        raise LayoutError(f"the nmosHV bulks and npn13G2 bn are on {len(substrate)} nets ({', '.join(sorted(substrate))}); "
                          "all sit in the one substrate")
    if len(well) > 1:
        raise LayoutError(f"the pmosHV bulks are on {len(well)} nets ({', '.join(sorted(well))}); they share one NWell")
    substrate, well = next(iter(substrate), None), next(iter(well), None)
    if substrate and substrate == well:
        raise LayoutError(f"the substrate and the NWell are both on {substrate}")
    return substrate, well


class Builder:
    """Rows, rails, rings, channels and spines, laid from the bottom up into a Canvas."""

    def __init__(self, db, subcircuit, substrate, well, units_substrate, units_well, row_width, straps=None):
        self.db = db
        self.ports = subcircuit.ports
        self.substrate = substrate
        self.well = well
        self.canvas = Canvas(db)
        self.placed = []                                 # (drawing, Trans)
        self.pieces = defaultdict(list)                  # net: y of each track and rail on its spine
        self.stubs = []                                  # port terminals: (net, device, terminal, x, y, track ys)
        rows_substrate = fill_rows(units_substrate, False, row_width)
        rows_well = fill_rows(units_well, True, row_width)
        self.rows = rows_substrate + rows_well
        self.spines = plan_spines(self.rows, self.ports, substrate, well, straps)
        for row in self.rows:
            plan_tracks(row, self.spines, straps)
        # Bands from the bottom up, last ones first, so the first devices of the netlist lie
        # nearest the port pins on the top edge
        y = 0
        for band in reversed(range(max(len(rows_substrate), len(rows_well)))):
            if band < len(rows_substrate):
                y = self.substrate_row(rows_substrate[band], y)
                y += CHANNELS_GAP if band < len(rows_well) else BAND_GAP
            if band < len(rows_well):
                y = self.well_row(rows_well[band], y)
        self.spines_and_ports()

    def channel(self, row, track_y):
        """Stubs, vias and tracks of a row whose placed drawings are the last ones."""
        canvas = self.canvas
        for drawing, trans in self.placed[-len(row.origins):]:
            for terminal in drawing.exits:
                point = trans * self.db.Point(terminal.x, terminal.y)
                ys = [track_y(track) for track, _, _ in row.tracks[terminal.net]]
                far = max(ys, key=lambda y: abs(y - point.y))
                low, high = sorted((point.y, far))
                canvas.box("Metal2", point.x - WIRE // 2, low - WIRE // 2, point.x + WIRE // 2, high + WIRE // 2)
                for y in ys:
                    canvas.square("Via2", point.x, y, CUT)
                if terminal.net in self.ports:
                    self.stubs.append((terminal.net, drawing.device.name, terminal.terminal, point.x, point.y, ys))
        for net, pieces in row.tracks.items():
            for track, left, right in pieces:
                y = track_y(track)
                canvas.box("Metal3", left - WIRE // 2, y - WIRE // 2, right + WIRE // 2, y + WIRE // 2)
                if net in self.spines:
                    self.pieces[net].append(y)

    def rail(self, row, net, bottom, p_type):
        """A tie strip under or over the row, reaching its net's spine."""
        top = bottom + RING_WIDTH
        left, right = -ROW_GAP, row.width + ROW_GAP
        self.canvas.tie(left, bottom, right, top, p_type)
        y = midpoint(bottom, top)
        for x in self.spines.get(net, []):
            self.canvas.box("Metal1", min(x - WIRE // 2, left), y - WIRE // 2, max(x + WIRE // 2, right), y + WIRE // 2)
            self.canvas.square("Via1", x, y, CUT)
            self.canvas.square("Metal2", x, y, PAD)
            self.canvas.square("Via2", x, y, CUT)
            self.canvas.square("Metal3", x, y, PAD)
        if net in self.spines:
            self.pieces[net].append(y)
        return top

    def substrate_row(self, row, y):
        """ptap rail at y, devices facing up, channel above. Returns the channel's top."""
        db = self.db
        rail_top = self.rail(row, self.substrate, y, True)
        base = rail_top + ROW_GAP
        row_top = base + max(unit.height for unit in row.units)
        for left, right, height in row.rings:
            self.canvas.ring(left, y, right, base + height + RING_GAP + RING_WIDTH)
        for drawing, origin in row.origins:
            self.placed.append((drawing, db.Trans(origin, base - drawing.box.bottom)))
        start = row_top + CHANNEL_GAP
        self.channel(row, lambda track: start + track * PITCH)
        return start + (row.count - 1) * PITCH + CHANNEL_GAP

    def well_row(self, row, y):
        """Channel at y, devices facing down above it, ntap rail and NWell. Returns the next band's bottom."""
        db = self.db
        edge = y + CHANNEL_GAP + (row.count - 1) * PITCH + CHANNEL_GAP
        for drawing, origin in row.origins:
            # Mirrored, so the terminal side meets the channel below
            self.placed.append((drawing, db.Trans(db.Trans.M0, origin, edge + drawing.box.top)))
        self.channel(row, lambda track: edge - CHANNEL_GAP - track * PITCH)
        row_top = edge + max(unit.height for unit in row.units)
        rail_top = self.rail(row, self.well, row_top + ROW_GAP, False)
        self.canvas.box("NWell", -ROW_GAP - WELL_OVER, edge, row.width + ROW_GAP + WELL_OVER, rail_top + WELL_OVER)
        return rail_top + WELL_OVER + BAND_GAP

    def spines_and_ports(self):
        """Metal4 spines with a Via3 on each piece; port spines run up to the top edge and carry the pin."""
        canvas = self.canvas
        outline = self.outline()
        self.top_edge = outline.top + EDGE_GAP
        self.labels = []
        for net, xs in self.spines.items():
            ys = self.pieces[net]
            for x in xs:
                for y in ys:
                    canvas.square("Via3", x, y, CUT)
                low, high = min(ys), max(ys)
                if net in self.ports:
                    high = self.top_edge - WIRE // 2
                    canvas.box("Metal4.pin", x - WIRE // 2, high - PITCH, x + WIRE // 2, high + WIRE // 2)
                canvas.box("Metal4", x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)
            if net in self.ports:
                # one label, on the middle spine of a strapped port
                self.labels.append((net, xs[len(xs) // 2], self.top_edge - WIRE // 2 - PITCH // 2))

    def routes(self):
        """[(net, device, terminal, ohms)]: a high estimate of each port terminal's route to its pin.

        The path is taken as the Metal2 stub to the farthest of its tracks, a track to the farthest
        spine, and a spine to the pin, each at its longest over the terminal's stubs. Parallel stubs,
        tracks and spines divide their own wires and cuts; cuts are counted one Via2 and one Via3 deep.
        """
        grouped = defaultdict(list)
        for net, device, terminal, x, y, ys in self.stubs:
            grouped[net, device, terminal].append((x, y, ys))
        found = []
        for (net, device, terminal), stubs in grouped.items():
            count = len(self.spines[net])
            parallel = len(stubs)
            stub = track = spine = 0.0
            for x, y, ys in stubs:
                far = max(ys, key=lambda level: abs(level - y))
                stub = max(stub, SHEET_OHMS["Metal2"] * abs(far - y) / WIRE + VIA_OHMS / len(ys))
                track = max(track, SHEET_OHMS["Metal3"] * max(abs(one - x) for one in self.spines[net]) / WIRE / len(ys))
                spine = max(spine, SHEET_OHMS["Metal4"] * (self.top_edge - min(ys)) / WIRE / count + VIA_OHMS / count)
            found.append((net, device, terminal, round(stub / parallel + track + spine, 3)))
        return found

    def outline(self):
        box = self.db.Box()
        for drawing, trans in self.placed:
            box += drawing.box.transformed(trans)
        for shapes in self.canvas.shapes.values():
            for shape in shapes:
                box += shape
        return box

    def aspect(self):
        box = self.outline()
        return max(box.width(), box.height()) / max(min(box.width(), box.height()), 1)


def draw(netlist_path, subckt, gds_path, rings=None, kit=KIT, row_width=None, straps=None):
    """Draw .subckt subckt of netlist_path into gds_path; rings maps a ring name to npn13G2 instance names.

    row_width (nm) bounds the rows; by default the width that gives the least area is taken. straps
    maps a net to a count of parallel tracks and spines, which divides its route resistance.
    Returns {"cell", "devices": {PCell: count}, "width_um", "height_um"}. Nothing is written on an error.
    """
    db = load_kit(kit)
    subcircuit = read_subcircuit(netlist_path, subckt)
    member = parse_rings(rings, subcircuit)
    substrate, well = supply_nets(subcircuit)
    straps = dict(straps or {})
    nets = {net for device in subcircuit.devices for net in device.nets.values()}
    for net, count in straps.items():
        if net not in nets:
            raise LayoutError(f"strap {net}: no such net in .subckt {subcircuit.name}")
        if not isinstance(count, int) or not 1 <= count <= 16:
            raise LayoutError(f"strap {net}: the count must be 1 to 16")

    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(subcircuit.name)

    # Device drawings
    drawings = []
    for device in subcircuit.devices:
        drawer = draw_npn if device.model == "npn13g2" else draw_mos
        drawings.append(drawer(db, layout, device))

    # Units: ring groups stand where their first member stands
    groups, units_substrate, units_well = {}, [], []
    for drawing in drawings:
        ring = member.get(drawing.device.name.lower())
        if ring:
            if ring not in groups:
                groups[ring] = []
                units_substrate.append(ring)
            groups[ring].append(drawing)
        elif drawing.kind == "pmos":
            units_well.append(make_unit([drawing]))
        else:
            units_substrate.append(make_unit([drawing]))
    units_substrate = [make_unit(groups[unit], unit) if isinstance(unit, str) else unit for unit in units_substrate]

    # Row width: given, or the least area over a sweep
    units = units_substrate + units_well
    if row_width:
        widths = [row_width]
    else:
        widest = max(unit.width for unit in units)
        total = sum(unit.width + DEVICE_GAP for unit in units)
        widths = range(widest, max(widest, total) + 1, um(2e-6))
    builders = [Builder(db, subcircuit, substrate, well, units_substrate, units_well, width, straps) for width in widths]
    squarish = [one for one in builders if one.aspect() <= ASPECT] or builders
    builder = min(squarish, key=lambda one: (one.outline().area(), one.aspect()))
    return finish(db, layout, top, builder, gds_path)


def finish(db, layout, top, builder, gds_path):
    """Devices, shapes and labels into the top cell; then write the GDS."""
    static, counts = {}, defaultdict(int)
    canvas = builder.canvas
    for drawing, trans in builder.placed:
        cell = drawing.cell
        if cell.cell_index() not in static:
            pcell = cell.pcell_declaration().name()
            name = f"{pcell}_{sum(1 for _, kind in static.values() if kind == pcell)}"
            index = layout.convert_cell_to_static(cell.cell_index())
            layout.cell(index).name = name
            static[cell.cell_index()] = (index, pcell)
        index, pcell = static[cell.cell_index()]
        top.insert(db.CellInstArray(index, trans))
        counts[pcell] += 1
        for name, box in drawing.shapes:
            canvas.shapes[name].append(box.transformed(trans))
    for proxy in static:
        layout.delete_cell(proxy)

    # Shapes merged by layer; cuts stay single
    for name, boxes in canvas.shapes.items():
        region = db.Region()
        for box in boxes:
            region.insert(box)
        if name not in ("Cont", "Via1", "Via2", "Via3"):
            region.merge()
        top.shapes(layout.layer(*LAYERS[name])).insert(region)
    for net, x, y in builder.labels:
        top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.Text(net, db.Trans(x, y)))

    bbox = top.bbox()
    path = Path(gds_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    routes = builder.routes()
    lines = ["net,device,terminal,ohms"] + [f"{net},{device},{terminal},{ohms}" for net, device, terminal, ohms in routes]
    path.with_suffix(".routes.csv").write_text("\n".join(lines) + "\n")
    return {"cell": top.name, "devices": dict(counts), "width_um": bbox.width() * DBU, "height_um": bbox.height() * DBU,
            "routes": routes}


# ============================================================================
# Command line
# ============================================================================

def ring_option(text):
    name, equals, members = text.partition("=")
    names = [member for member in members.split(",") if member]
    if not equals or not name or not names:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=inst1,inst2,...")
    return name, names


def strap_option(text):
    net, equals, count = text.partition("=")
    if not equals or not net or not count.isdigit():
        raise argparse.ArgumentTypeError(f"'{text}' is not NET=COUNT")
    return net, int(count)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.layout", description="Draw a flat subcircuit of kit devices as a GDS.")
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("gds")
    parser.add_argument("--ring", action="append", type=ring_option, default=[], metavar="NAME=inst1,inst2,...",
                        help="npn13G2 instances inside one ptap guard ring (repeatable)")
    parser.add_argument("--strap", action="append", type=strap_option, default=[], metavar="NET=COUNT",
                        help="parallel tracks and spines of a net, to lower its route resistance (repeatable)")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--row-width", type=float, help="widest row in um (default: the width of least area)")
    args = parser.parse_args(argv)
    rings = {}
    for name, names in args.ring:
        if name in rings:
            parser.error(f"ring {name} is given twice")
        rings[name] = names
    try:
        summary = draw(args.netlist, args.subckt, args.gds, rings, args.kit, args.row_width and um(args.row_width * 1e-6),
                       dict(args.strap))
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    kinds = ", ".join(f"{count} {name}" for name, count in sorted(summary["devices"].items()))
    print(f"{args.gds}: {summary['cell']}, {kinds}, {summary['width_um']:.1f} x {summary['height_um']:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
