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
    "DAMP":  [(INPUT, "DAMP")],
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
# P damper in the input cell
# ============================================================================

DAMPER_DEVICES = {"XCFF", "XCDA", "XQDA", "XMPDA", "XCDB", "XQDB", "XMPDB", "XMSDB",
                  "XMIDP", "XMIDN"}


def cell_elements(text, cell):
    """Instances of one cell, by name."""
    found, outside = subcircuits(text)
    return {words[0]: instance(words) for words in found[cell][1]}


def test_damper_wiring():
    elements = cell_elements(fresh(), INPUT)
    assert DAMPER_DEVICES <= set(elements)
    # Feed-forward capacitor from Y to the follower bases on m2
    assert elements["XCFF"][1:3] == (["Y", "m2"], "cap_cmim")
    assert "m2" in elements["XQ3_1"][1] and "m2" in elements["XQF_1"][1]
    # Each snubber: cap_cmim from Y into a diode fed from the IB mirror
    for capacitor, diode, leg, node in (("XCDA", "XQDA", "XMPDA", "da"),
                                        ("XCDB", "XQDB", "XMPDB", "db")):
        assert elements[capacitor][1:3] == (["Y", node], "cap_cmim")
        assert elements[diode][1:3] == ([node, node, "VSS", "VSS"], "npn13G2")
        assert elements[leg][2] == "sg13_hv_pmos"
        assert elements[leg][1][:2] == [node, "pbias"]
    # First leg from VDD; second leg through the switch, gated by DAMP inverted
    assert elements["XMPDA"][1][2] == "VDD"
    assert elements["XMPDB"][1][2] == "dbs"
    assert elements["XMSDB"][1][:3] == ["dbs", "dampn", "VDD"]
    assert elements["XMIDP"][1][:3] == ["dampn", "DAMP", "VDD"]
    assert elements["XMIDN"][1][:3] == ["dampn", "DAMP", "VSS"]
    # the inner nodes touch the damper only
    for node in ("da", "db", "dbs", "dampn"):
        users = {name for name, (_, nodes, _, _) in elements.items() if node in nodes}
        assert users <= DAMPER_DEVICES, node


def test_damper_port_reaches_damp():
    found, outside = subcircuits(fresh())
    assert "DAMP" in found[INPUT][0]
    assert "DAMP" not in found[LOOP][0] and "DAMP" not in found[BAND_PASS][0]


def test_no_damper_without_its_table(tmp_path):
    path = top_copy(tmp_path)
    cell = path.parent / f"{INPUT}.toml"
    cell.write_text(without_table("damper")(cell.read_text()))
    text = netlist.render_top(path)
    found, outside = subcircuits(text)
    assert "DAMP" not in found[INPUT][0]
    assert not DAMPER_DEVICES & set(cell_elements(text, INPUT))
    assert "DAMP" not in top_elements(text)["XIN"][1]


@pytest.mark.parametrize("change, message", [
    (in_table("damper", "switch_length", None),                         r"\[damper\] switch_length is missing"),
    (in_table("damper", "switch_length", 'switch_length = "0.45u"\nfingers = 2'), r"\[damper\] fingers is not a known key"),
    (in_table("damper", "capacitor_width", 'capacitor_width = "23"'),   r"\[damper\] capacitor_width: '23' is not a length"),
], ids=["missing_key", "extra_key", "unitless_capacitor"])
def test_faulty_damper_fails(tmp_path, change, message):
    path = top_copy(tmp_path)
    cell = path.parent / f"{INPUT}.toml"
    cell.write_text(change(cell.read_text()))
    with pytest.raises(netlist.SizesError, match=message):
        netlist.render_top(path)


def top_elements(text):
    """Instances of the top, by name."""
    found, outside = subcircuits(text)
    return {words[0]: instance(words) for words in found["biquad"][1]}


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
    (in_table("stand_in", "resistor_width", "resistor_width = 2"), r"\[stand_in\] resistor_width: '2' is not a length"),
    (in_table("cell", "band_pass", 'band_pass = "ccccta_bp"\nfingres = 1'), r"\[cell\] fingres is not a known key"),
    (in_table("capacitor", "columns", "colums   = 10"),           r"\[capacitor\] columns is missing.*\[capacitor\] colums is not"),
    (lambda text: text + '\n[snubber]\nresistor_length = "30u"\n',   r"\[snubber\] is not a known table"),
    (in_table("codes", "k3", "k3 = 1.0\nk2 = 1.0"),               r"\[codes\] k2 is not a known key"),
    (in_table("stand_in", "resistor_ohm", "resistor_ohms = 2619.5"), r"\[stand_in\] resistor_ohm is missing.*\[stand_in\] resistor_ohms is not"),
    (lambda text: text + "\n[bias]\nunit_current = 1e-6\n",        r"\[bias\] is not a known table"),
    (in_table("cell", "loop", None),                               r"\[cell\] loop is missing"),
    (in_table("capacitor", "rows", None),                          r"\[capacitor\] rows is missing"),
    (in_table("codes", "k3", None),                                r"\[codes\] k3 is missing"),
    (without_table("stand_in"),                                    r"no \[stand_in\] table"),
    (in_table("codes", "ib1_exponent", "ib1_exponent = 0"),       r"\[codes\] ib1_exponent must lie above 0 and at most 1"),
    (in_table("codes", "ib3_exponent", "ib3_exponent = 1.2"),     r"\[codes\] ib3_exponent must lie above 0 and at most 1"),
    (in_table("codes", "ib1_exponent", 'ib1_exponent = "0.35"'),  r"\[codes\] ib1_exponent must lie above 0 and at most 1"),
    (in_table("codes", "q_factors_high", None),                    r"\[codes\] q_factors_high is missing"),
    (in_table("codes", "q_factors_high", "q_factors_high = [1.0, 1.0, 0.9]"),
                                                                   r"\[codes\] q_factors_high must hold four numbers"),
], ids=["unitless_capacitor", "number_stand_in", "cell_key", "capacitor_colums",
        "old_snubber_table", "codes_key", "stand_in_ohms", "top_table", "no_loop",
        "no_rows", "no_k3", "no_stand_in", "exponent_zero", "exponent_above_1",
        "exponent_text", "no_high_factors", "three_high_factors"])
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
LEAST_INSTANCES     = 8         # the least that sizes/search.toml offers


@pytest.mark.parametrize("position", GAIN_CELL_POSITIONS)
def test_gain_cell_instances_in_the_committed_netlist(position):
    if not COMMITTED.is_file():
        pytest.fail("no committed netlist/biquad.spice")
    block = re.search(rf"(?ms)^\.subckt {INPUT} .*?^\.ends {INPUT}", COMMITTED.read_text())
    assert block, f"no {INPUT} in netlist/biquad.spice"
    lines = [line.split() for line in block[0].splitlines()
             if re.match(rf"{position}(_\d+)?\s", line)]
    assert len(lines) >= LEAST_INSTANCES, position
    sizes = tomllib.loads((ROOT / "sizes" / f"{INPUT}.toml").read_text())
    role = "follower" if position in ("XQ3", "XQF") else "gain"
    assert len(lines) == sizes["npn"]["instances"][role], position
    # repeated instances on the same nodes, never one with m=
    assert len({tuple(words[1:5]) for words in lines}) == 1, position
    assert all(words[5] == "npn13G2" for words in lines), position
    assert not [words for words in lines if re.search(r"(?i)(^|\s)m\s*=", " ".join(words))], position
    assert sorted(words[0] for words in lines) == sorted(
        f"{position}_{index}" for index in range(1, len(lines) + 1))
