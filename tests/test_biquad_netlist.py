# ============================================================================
# test_biquad_netlist.py
# Biquad top: node map, capacitors, kit devices, sizes errors
# ============================================================================

import collections
import functools
import re
import shutil
import tomllib

import pytest

from gurnard_sizer import netlist

from sizes_text import in_table, with_table, without_table

ROOT          = netlist.ROOT
SIZES         = ROOT / "sizes/biquad.toml"
COMMITTED     = ROOT / "netlist/biquad.spice"
UNITS         = 20              # cap_cmim units of each of C1 and C2, section 4.3
IDEAL         = "RCLVIEFGHB"    # first letters of ideal elements
KIT_DEVICES   = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "cap_cmim", "rppd"}

# Cells by subcircuit name
INPUT         = "ccccta_in"
LOOP          = "ccccta_loop"
BAND_PASS     = "ccccta_bp"
CAPACITORS    = "capacitors"
PROJECT_CELLS = {INPUT, LOOP, BAND_PASS, CAPACITORS}

# ============================================================================
# Node map of doc/design.md section 2
# ============================================================================

# Each node holds these (cell, port class) pairs and nothing else. A cell's
# "Z" is the Z port its pair senses; "Z copy" is any other Z port. P is the
# top port IIN.
NODE_MAP = {
    "IIN":   [(INPUT, "Y"), (INPUT, "-Z"), (LOOP, "Z copy")],
    "B":     [(CAPACITORS, "C1"), (INPUT, "-O"), (LOOP, "-O"), (LOOP, "Y")],
    "A":     [(CAPACITORS, "C2"), (LOOP, "Z")],
    "N3":    [(BAND_PASS, "X"), (BAND_PASS, "Z"), (LOOP, "Z copy")],
    "AGND":  [(INPUT, "X"), (LOOP, "X"), (BAND_PASS, "Y"),
              (INPUT, "AGND"), (LOOP, "AGND"), (BAND_PASS, "AGND")],
    "ILP":   [(LOOP, "-O")],
    "IBP":   [(BAND_PASS, "-O")],
    "IBR":   [(INPUT, "+O")],
    "IHP":   [(INPUT, "+O"), (LOOP, "+O")],
    "IAP":   [(INPUT, "+O"), (BAND_PASS, "+O")],
    "IB1":   [(INPUT, "IB")],
    "IS1":   [(INPUT, "IS")],
    "IB2":   [(LOOP, "IB")],
    "IS2":   [(LOOP, "IS")],
    "IB3":   [(BAND_PASS, "IB")],
    "IS3":   [(BAND_PASS, "IS")],
    "VCASN": [(INPUT, "VCASN"), (LOOP, "VCASN"), (BAND_PASS, "VCASN")],
    "VCASP": [(INPUT, "VCASP"), (LOOP, "VCASP"), (BAND_PASS, "VCASP")],
    "VCASC": [(INPUT, "VCASC"), (LOOP, "VCASC"), (BAND_PASS, "VCASC")],
    "VDD":   [(INPUT, "VDD"), (LOOP, "VDD"), (BAND_PASS, "VDD")],
    "VSS":   [(INPUT, "VSS"), (LOOP, "VSS"), (BAND_PASS, "VSS"), (CAPACITORS, "VSS")],
}
# Port classes by name, first match wins
CLASSES = (
    (r"ZN\d*", "-Z"),
    (r"Z\d*",  "Z copy"),
    (r"OP\d+", "+O"),
    (r"ON\d+", "-O"),
)

# ============================================================================
# Parsing
# ============================================================================


def statements(text):
    """Words of each statement, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [statement.split() for statement in joined]


def subcircuits(text):
    """Ports and element statements of each subcircuit; statements outside any."""
    found, outside, current = {}, [], None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is None:
            outside.append(words)
        elif not keyword.startswith("."):
            found[current][1].append(words)
    return found, outside


def instance(words):
    """(name, nodes, model, parameters) of an X statement."""
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    rest = [word for word in words[1:] if "=" not in word]
    return words[0], rest[:-1], rest[-1], parameters


@functools.cache
def fresh():
    return netlist.render_top(SIZES)


def netlist_text(source):
    """A fresh render, or the committed netlist when present."""
    if source == "fresh":
        return fresh()
    if not COMMITTED.is_file():
        pytest.fail("no committed netlist/biquad.spice")
    return COMMITTED.read_text()


def sensed(elements):
    """The port that a cell's pair senses: the base of XQA."""
    pair = [instance(words)[1] for words in elements if words[0] == "XQA"]
    return pair[0][1] if pair else None


def node_map(text):
    """(cell, port class) pairs on each node of the top; kit devices left out."""
    found, outside = subcircuits(text)
    top_ports, elements = found["biquad"]
    held = collections.defaultdict(list)
    for words in elements:
        name, nodes, model, parameters = instance(words)
        # Skip the P snubber: its own tests below hold its nodes
        if model in KIT_DEVICES and name in SNUBBER_DEVICES:
            continue
        assert model in found, name
        cell_ports, cell_elements = found[model]
        assert len(nodes) == len(cell_ports), name
        main = sensed(cell_elements)
        for port, node in zip(cell_ports, nodes):
            label = "Z" if port == main else next(
                (label for pattern, label in CLASSES if re.fullmatch(pattern, port)), port)
            held[node].append((model, label))
    return held


# ============================================================================
# Committed netlist and command line
# ============================================================================

def test_committed_netlist_is_the_render():
    if not COMMITTED.is_file():
        pytest.fail("no committed netlist/biquad.spice")
    assert COMMITTED.read_text() == fresh()


def test_command_line_writes_the_render(tmp_path):
    out = tmp_path / "biquad.spice"
    assert netlist.main([str(SIZES), str(out)]) == 0
    assert out.read_text() == fresh()


# ============================================================================
# Kit devices and project cells only
# ============================================================================

@pytest.mark.parametrize("source", ["fresh", "committed"])
def test_no_multiplier_on_any_instance(source):
    found, outside = subcircuits(netlist_text(source))
    project = set()
    for name, (ports, elements) in found.items():
        for words in elements:
            assert not re.search(r"(?i)(^|\s)m\s*=", " ".join(words[1:])), (name, words[0])
            if words[0][0].upper() == "X" and instance(words)[2] in PROJECT_CELLS:
                project.add(instance(words)[2])
    assert project == PROJECT_CELLS


@pytest.mark.parametrize("source", ["fresh", "committed"])
def test_no_ideal_element(source):
    found, outside = subcircuits(netlist_text(source))
    assert set(found) == PROJECT_CELLS | {"biquad"}
    assert outside == []
    for name, (ports, elements) in found.items():
        for words in elements:
            assert words[0][0].upper() not in IDEAL, (name, words[0])
            assert words[0][0].upper() == "X", (name, words[0])
            assert instance(words)[2] in KIT_DEVICES | PROJECT_CELLS, (name, words[0])


# ============================================================================
# Top: node map
# ============================================================================

def test_top_ports():
    found, outside = subcircuits(fresh())
    ports = found["biquad"][0]
    assert len(ports) == len(set(ports))
    assert set(NODE_MAP) - set(ports) == {"B", "A", "N3"}


def test_top_holds_only_mapped_nodes():
    assert set(node_map(fresh())) == set(NODE_MAP)


@pytest.mark.parametrize("node", NODE_MAP)
def test_node_map(node):
    assert sorted(node_map(fresh())[node]) == sorted(NODE_MAP[node])


def test_loop_senses_its_main_z_copy():
    found, outside = subcircuits(fresh())
    assert sensed(found[LOOP][1]) == "Z"
    assert sensed(found[BAND_PASS][1]) == "Z"
    assert sensed(found[INPUT][1]) is None


# ============================================================================
# Capacitors
# ============================================================================

def test_capacitor_units():
    capacitor = netlist.load_top(SIZES)["capacitor"]
    found, outside = subcircuits(fresh())
    ports, elements = found[CAPACITORS]
    assert ports == ["C1", "C2", "VSS"]
    plates = collections.Counter()
    for words in elements:
        name, nodes, model, parameters = instance(words)
        assert model == "cap_cmim", name
        assert set(parameters) == {"w", "l"}, name
        assert netlist.length(parameters["w"], name) == pytest.approx(
            netlist.length(capacitor["width"], "width"))
        assert netlist.length(parameters["l"], name) == pytest.approx(
            netlist.length(capacitor["length"], "length"))
        plates[tuple(nodes)] += 1
    # Expect the top plate (PLUS) first, the pin order of cap_cmim
    dummies = plates[("VSS", "VSS")]
    assert plates == {("C1", "VSS"): UNITS, ("C2", "VSS"): UNITS, ("VSS", "VSS"): dummies}
    assert capacitor["c1_units"] == capacitor["c2_units"] == UNITS
    assert dummies == capacitor["dummies"]
    assert 2 * UNITS + dummies == capacitor["rows"] * capacitor["columns"]


# ============================================================================
# Faulty sizes: a clear error, nothing written
# ============================================================================

def kit(name):
    return lambda text: re.sub(r'(?m)^kit(\s*)=\s*"[^"]*"', rf'kit\1= "{name}"', text, count=1)


def unclosed(table):
    return lambda text: text.replace(f"[{table}]", f"[{table}", 1)


def instances(table):
    return with_table("npn.instances", table)


@pytest.mark.parametrize("file, garble, message", [
    ("biquad.toml",      kit("nokit"),            "nokit"),
    ("ccccta_loop.toml", kit("nokit"),            "nokit"),
    ("biquad.toml",      unclosed("capacitor"),   "not readable as TOML"),
    ("ccccta_bp.toml",   unclosed("cell"),        "not readable as TOML"),
    ("ccccta_bp.toml",   None,                    "no such sizes file"),
    ("ccccta_in.toml",   instances("gain = 33"),  "count of 1 to 32"),
])
def test_faulty_sizes_fail(tmp_path, capsys, file, garble, message):
    folder = tmp_path / "sizes"
    folder.mkdir()
    for path in (ROOT / "sizes").glob("*.toml"):
        shutil.copy(path, folder)
    # Delete the file for no garble: biquad.toml names a missing cell
    if garble is None:
        (folder / file).unlink()
    else:
        (folder / file).write_text(garble((folder / file).read_text()))
    with pytest.raises(netlist.SizesError, match=message):
        netlist.render_top(folder / "biquad.toml")
    out = tmp_path / "out.spice"
    assert netlist.main([str(folder / "biquad.toml"), str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


# ============================================================================
# Optional P snubber
# ============================================================================

SNUBBER = {
    "resistor_width":            "1u",
    "resistor_length":           "4u",
    "capacitor_width":           "6u",
    "capacitor_length":          "6u",
    "switched_length":           "3u",
    "switched_capacitor_width":  "5u",
    "switched_capacitor_length": "4u",
    "switch_width":              "2u",
    "switch_length":             "0.5u",
    "switch_fingers":            3,
    "keeper_width":              "1.5u",
}
SNUBBER_DEVICES = {"XRSN", "XCSN", "XRSW", "XMSW", "XCSW", "XMINP", "XMINN", "XMKP"}


def without_snubber(text):
    """Sizes text with any [snubber] table dropped."""
    text = re.sub(r"(?ms)^\[snubber\][^\n]*\n.*?(?=^\[|\Z)", "", text)
    assert "snubber" not in tomllib.loads(text)
    return text


def snubber_sizes(tmp_path, table):
    """A biquad sizes copy with this [snubber] table, or none, and its cells beside it."""
    folder = tmp_path / "sizes"
    folder.mkdir()
    cell = tomllib.loads(SIZES.read_text())["cell"]
    for key in netlist.TOP_CELLS:
        shutil.copy(ROOT / "sizes" / f"{cell[key]}.toml", folder)
    # Set the table here: the committed sizes may hold one while it is tuned
    text = without_snubber(SIZES.read_text())
    if table is not None:
        text += "\n[snubber]\n" + "".join(
            f"{key} = {value}\n" if isinstance(value, int) else f'{key} = "{value}"\n'
            for key, value in table.items())
    path = folder / "biquad.toml"
    path.write_text(text)
    return path


def top_elements(text):
    """Instances of the top, by name."""
    found, outside = subcircuits(text)
    return {words[0]: instance(words) for words in found["biquad"][1]}


def test_snubber_renders_rppd_and_cap_cmim(tmp_path):
    elements = top_elements(netlist.render_top(snubber_sizes(tmp_path, SNUBBER)))
    name, resistor_nodes, model, parameters = elements["XRSN"]
    assert model == "rppd"
    assert resistor_nodes[0] == "IIN" and resistor_nodes[2] == "VSS"
    assert netlist.length(parameters["w"], name) == pytest.approx(1e-6)
    assert netlist.length(parameters["l"], name) == pytest.approx(4e-6)
    name, capacitor_nodes, model, parameters = elements["XCSN"]
    assert model == "cap_cmim"
    # Expect the resistor's far end on the top plate (PLUS), the bottom on VSS
    assert capacitor_nodes == [resistor_nodes[1], "VSS"]
    assert netlist.length(parameters["w"], name) == pytest.approx(6e-6)
    assert netlist.length(parameters["l"], name) == pytest.approx(6e-6)
    # The inner node touches the snubber only
    inner = [element for element in elements.values() if resistor_nodes[1] in element[1]]
    assert sorted(element[0] for element in inner) == ["XCSN", "XRSN"]


def test_switched_branch_and_keeper(tmp_path):
    elements = top_elements(netlist.render_top(snubber_sizes(tmp_path, SNUBBER)))
    # IIN, rppd, the DAMP switch, cap_cmim to VSS
    name, (near, far, body), model, parameters = elements["XRSW"]
    assert (model, near, body) == ("rppd", "IIN", "VSS")
    assert netlist.length(parameters["l"], name) == pytest.approx(3e-6)
    name, (drain, gate, source, bulk), model, parameters = elements["XMSW"]
    assert (model, drain, gate, bulk) == ("sg13_hv_nmos", far, "DAMP", "VSS")
    assert netlist.length(parameters["w"], name) == pytest.approx(6e-6)   # 3 fingers of 2u
    assert parameters["ng"] == "3"
    name, plates, model, parameters = elements["XCSW"]
    assert (model, plates) == ("cap_cmim", [source, "VSS"])
    assert netlist.length(parameters["l"], name) == pytest.approx(4e-6)
    # DAMP inverted, and the keeper holds the switched plate at VSS
    inverted = elements["XMINN"][1][0]
    assert elements["XMINP"][1][:3] == [inverted, "DAMP", "VDD"]
    assert elements["XMINN"][1][:3] == [inverted, "DAMP", "VSS"]
    assert elements["XMKP"][1] == [source, inverted, "VSS", "VSS"]
    for device in ("XMINP", "XMINN", "XMKP"):
        assert netlist.length(elements[device][3]["w"], device) == pytest.approx(1.5e-6)
    # the inner nodes touch the snubber only
    for node in (far, source, inverted):
        touching = {element[0] for element in elements.values() if node in element[1]}
        assert touching <= SNUBBER_DEVICES, node


def test_no_snubber_without_its_table(tmp_path):
    elements = top_elements(netlist.render_top(snubber_sizes(tmp_path, None)))
    assert not SNUBBER_DEVICES & set(elements)
    assert not {"rppd", "cap_cmim"} & {model for name, nodes, model, parameters
                                       in elements.values()}


@pytest.mark.parametrize("table, message", [
    ({key: SNUBBER[key] for key in list(SNUBBER)[:3]},   "must hold exactly"),
    (dict(SNUBBER, resistor_fingers="2u"),               "must hold exactly"),
    (dict(SNUBBER, resistor_length="4 um"),              "resistor_length.*not a length"),
    (dict(SNUBBER, capacitor_width="0u"),                "capacitor_width.*above zero"),
    (dict(SNUBBER, switch_fingers=0),                    "switch_fingers must be a whole count"),
    (dict(SNUBBER, keeper_width="1"),                    "keeper_width.*not a length"),
], ids=["missing_key", "extra_key", "garbled_length", "zero_length", "no_fingers", "unitless_keeper"])
def test_faulty_snubber_fails(tmp_path, capsys, table, message):
    path = snubber_sizes(tmp_path, table)
    with pytest.raises(netlist.SizesError, match=message):
        netlist.render_top(path)
    out = tmp_path / "out.spice"
    assert netlist.main([str(path), str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


# ============================================================================
# Keys and units of the top's sizes: each fault named, nothing written
# ============================================================================

KEPT = "* kept from before\n"


def top_copy(tmp_path, change=None):
    """A copy of the biquad sizes, with one change, and its cells beside it."""
    folder = tmp_path / "sizes"
    folder.mkdir(parents=True)
    cell = tomllib.loads(SIZES.read_text())["cell"]
    for key in netlist.TOP_CELLS:
        shutil.copy(ROOT / "sizes" / f"{cell[key]}.toml", folder)
    text = SIZES.read_text() if change is None else change(SIZES.read_text())
    path = folder / "biquad.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    (in_table("capacitor", "width", 'width    = "18.2"'),         r"\[capacitor\] width: '18\.2' is not a length"),
    (in_table("snubber", "resistor_length", 'resistor_length = "7.6"'), r"\[snubber\] resistor_length: '7\.6' is not a length"),
    (in_table("stand_in", "resistor_width", "resistor_width = 2"), r"\[stand_in\] resistor_width: '2' is not a length"),
    (in_table("cell", "band_pass", 'band_pass = "ccccta_bp"\nfingres = 1'), r"\[cell\] fingres is not a known key"),
    (in_table("capacitor", "columns", "colums   = 10"),           r"\[capacitor\] columns is missing.*\[capacitor\] colums is not"),
    (in_table("snubber", "capacitor_length", 'capacitor_length = "16u"\nfingres = 2'), r"\[snubber\] fingres is not a known key"),
    (in_table("codes", "k3", "k3 = 1.0\nk2 = 1.0"),               r"\[codes\] k2 is not a known key"),
    (in_table("stand_in", "resistor_ohm", "resistor_ohms = 2619.5"), r"\[stand_in\] resistor_ohm is missing.*\[stand_in\] resistor_ohms is not"),
    (lambda text: text + "\n[bias]\nunit_current = 1e-6\n",        r"\[bias\] is not a known table"),
    (in_table("cell", "loop", None),                               r"\[cell\] loop is missing"),
    (in_table("capacitor", "rows", None),                          r"\[capacitor\] rows is missing"),
    (in_table("snubber", "capacitor_length", None),                r"\[snubber\] capacitor_length is missing"),
    (in_table("codes", "k3", None),                                r"\[codes\] k3 is missing"),
    (without_table("stand_in"),                                    r"no \[stand_in\] table"),
], ids=["unitless_capacitor", "unitless_snubber", "number_stand_in", "cell_key",
        "capacitor_colums", "snubber_key", "codes_key", "stand_in_ohms", "top_table",
        "no_loop", "no_rows", "no_snubber_length", "no_k3", "no_stand_in"])
def test_top_keys_and_units_refused(tmp_path, capsys, change, message):
    path = top_copy(tmp_path, change)
    assert path.read_text() != SIZES.read_text()
    with pytest.raises(netlist.SizesError, match=message) as error:
        netlist.render_top(path)
    assert str(error.value).startswith(f"{path}: ")
    assert "\n" not in str(error.value)
    # Both outputs of the top: its netlist and the bench bias stand-in
    for option in ([], ["--bias"]):
        out, kept = tmp_path / "out", tmp_path / "kept"
        kept.write_text(KEPT)
        for target in (out, kept):
            assert netlist.main([*option, str(path), str(target)]) == 1
            error = capsys.readouterr().err
            assert error.startswith(f"error: {path}: ") and error.count("\n") == 1, error
            assert re.search(message, error), error
        assert not out.exists()
        assert kept.read_text() == KEPT


@pytest.mark.parametrize("suffix, scale", [("u", 1), ("n", 1e3), ("m", 1e-3)])
def test_top_length_with_each_suffix_renders(tmp_path, suffix, scale):
    # Capacitor units of 18.2u and a stand-in resistor 20u long in the sizes
    base = top_copy(tmp_path / "base")
    path = top_copy(tmp_path / "suffix", lambda text: text.replace(
        '"18.2u"', f'"{18.2 * scale:g}{suffix}"').replace(
        'resistor_length = "20u"', f'resistor_length = "{20 * scale:g}{suffix}"'))
    assert path.read_text().count(f'{18.2 * scale:g}{suffix}"') == 2
    assert f'"{20 * scale:g}{suffix}"' in path.read_text()
    assert netlist.render_top(path) == netlist.render_top(base)
    assert netlist.render_bias(path) == netlist.render_bias(base)


# ============================================================================
# Gain cell: independent npn13G2 instances at each position
# ============================================================================

# The kit draws each instance's area with 10 % sigma whatever its Nx, so only
# independent instances average it down (review finding S3)
GAIN_CELL_POSITIONS = ("XQ3", "XQF", "XQD", "XQO")
LEAST_INSTANCES     = 16


@pytest.mark.parametrize("position", GAIN_CELL_POSITIONS)
def test_gain_cell_instances_in_the_committed_netlist(position):
    if not COMMITTED.is_file():
        pytest.fail("no committed netlist/biquad.spice")
    block = re.search(rf"(?ms)^\.subckt {INPUT} .*?^\.ends {INPUT}", COMMITTED.read_text())
    assert block, f"no {INPUT} in netlist/biquad.spice"
    lines = [line.split() for line in block[0].splitlines()
             if re.match(rf"{position}(_\d+)?\s", line)]
    assert len(lines) >= LEAST_INSTANCES, position
    # repeated instances on the same nodes, never one with m=
    assert len({tuple(words[1:5]) for words in lines}) == 1, position
    assert all(words[5] == "npn13G2" for words in lines), position
    assert not [words for words in lines if re.search(r"(?i)(^|\s)m\s*=", " ".join(words))], position
    assert sorted(words[0] for words in lines) == sorted(
        f"{position}_{index}" for index in range(1, len(lines) + 1))
