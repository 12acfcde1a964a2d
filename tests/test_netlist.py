# ============================================================================
# test_netlist.py
# Variant rendering, kit devices only, sizes errors
# ============================================================================

import re

import pytest

from gurnard_sizer import netlist

from sizes_text import in_table, renamed, appended, with_table

ROOT = netlist.ROOT
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13G2"}

# ============================================================================
# Variants of section 4.1: Z, inverted Z, +O, -O
# ============================================================================

VARIANTS = {
    "ccccta":      (2, 0, 2, 2),
    "ccccta_in":   (0, 1, 3, 1),
    "ccccta_loop": (3, 0, 1, 2),
    "ccccta_bp":   (1, 0, 1, 1),
}
TRANSCONDUCTORS = {
    "ccccta":      "pair",
    "ccccta_in":   "gain_cell",
    "ccccta_loop": "pair",
    "ccccta_bp":   "pair",
}
COPIES = {                      # port of a copy, its four devices by copy index
    "z":          (r"Z\d*",  r"XM(P|PC|NC|N)Z(\d+)"),
    "z_inverted": (r"ZN\d*", r"XM(N|NC|PC|P)ZN(\d+)"),
    "o_plus":     (r"OP\d+", r"XM(P|PC|NC|N)OP(\d+)"),
    "o_minus":    (r"ON\d+", r"XM(P|PC|NC|N)ON(\d+)"),
}
PAIR      = {"XMNT", "XQA", "XQB"}
GAIN_CELL = {"XQF", "XQD", "XQO", "XMNH1", "XMNH2", "XMPG"}


def sizes_with(tmp_path, name, counts, kit=None):
    """The reference sizes with another variant's name and copy counts."""
    text = (ROOT / "sizes/ccccta.toml").read_text()
    for key, value in zip(netlist.COUNTS, counts):
        text = re.sub(rf"(?m)^{key}\s*=\s*\d+", f"{key} = {value}", text)
    text = re.sub(r'(?m)^name\s*=\s*"ccccta"', f'name = "{name}"', text)
    if kit:
        text = re.sub(r'(?m)^kit\s*=\s*"[^"]*"', f'kit = "{kit}"', text)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def stem(instance):
    """Instance name without the _N of a repeated npn13G2 instance."""
    return re.sub(r"_\d+$", "", instance)


def with_instances(tmp_path, name, table):
    """The sizes file of a variant with its [npn.instances] table set to table."""
    path = tmp_path / f"{name}.toml"
    path.write_text(with_table("npn.instances", table)((ROOT / f"sizes/{name}.toml").read_text()))
    return path


def devices(text):
    """(instance, nodes, model, parameters) of each device line."""
    found = []
    for line in text.splitlines():
        if line and line[0] not in "*.+" and line.strip():
            words = line.split()
            split = next(index for index, word in enumerate(words) if "=" in word)
            found.append((words[0], words[1:split - 1], words[split - 1], words[split:]))
    return found


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_copy_counts(tmp_path, name):
    z, z_inverted, o_plus, o_minus = VARIANTS[name]
    text = netlist.render(sizes_with(tmp_path, name, VARIANTS[name]))
    header = re.search(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert header[1] == name
    ports = header[2].split()
    assert len([port for port in ports if re.fullmatch(r"Z\d*", port)]) == z
    assert len([port for port in ports if re.fullmatch(r"ZN\d*", port)]) == z_inverted
    assert len([port for port in ports if port.startswith("OP")]) == o_plus
    assert len([port for port in ports if port.startswith("ON")]) == o_minus
    names = [device[0] for device in devices(text)]
    assert len([n for n in names if re.fullmatch(r"XMPZ\d+", n)]) == z
    assert len([n for n in names if re.fullmatch(r"XMNZN\d+", n)]) == z_inverted
    assert len([n for n in names if re.fullmatch(r"XMPOP\d+", n)]) == o_plus
    assert len([n for n in names if re.fullmatch(r"XMPON\d+", n)]) == o_minus
    # each output port is driven by one source and one sink device
    for port in ports[2:-8]:
        drivers = [device for device in devices(text) if device[1][0] == port]
        assert len(drivers) == 2, port


@pytest.mark.parametrize("name", VARIANTS)
def test_sizes_file_renders_its_variant(name):
    sizes = netlist.load_sizes(ROOT / f"sizes/{name}.toml")
    assert tuple(sizes["cell"][key] for key in netlist.COUNTS) == VARIANTS[name]
    assert sizes["cell"]["transconductor"] == TRANSCONDUCTORS[name]
    text = netlist.render(ROOT / f"sizes/{name}.toml")
    ports = re.search(rf"(?m)^\.subckt {name} (.*)$", text)[1].split()
    found = devices(text)
    for key, count in zip(netlist.COUNTS, VARIANTS[name]):
        port_pattern, device_pattern = COPIES[key]
        copy_ports = [port for port in ports if re.fullmatch(port_pattern, port)]
        assert len(copy_ports) == count, key
        # Four devices a copy, cascodes on its port
        copies = [(re.fullmatch(device_pattern, instance), nodes)
                  for instance, nodes, model, parameters in found]
        copies = [(int(match[2]), match[1], nodes) for match, nodes in copies if match]
        indices = sorted(index for index, role, nodes in copies)
        assert indices == sorted(list(range(1, count + 1)) * 4), key
        for index, role, nodes in copies:
            if role in ("PC", "NC"):
                assert nodes[0] == copy_ports[index - 1], (key, index, role)
    stems = {stem(device[0]) for device in found}
    own, other = (PAIR, GAIN_CELL) if TRANSCONDUCTORS[name] == "pair" else (GAIN_CELL, PAIR)
    assert own <= stems
    assert not other & stems


def test_inverted_variant_senses_its_inverted_copy():
    # Expect the gain cell, not a pair on ZN: its loop runs through the base
    # of XQ3, whose current 2*IB + Ix the ZN copy mirrors
    text = netlist.render(ROOT / "sizes/ccccta_in.toml")
    nodes = {stem(device[0]): device[1] for device in devices(text)}
    assert nodes["XQF"][1] == nodes["XQ3"][1]
    assert nodes["XQF"][2] == nodes["XQD"][2]
    assert nodes["XQO"][1] == nodes["XQD"][1] == nodes["XQD"][0]
    assert nodes["XQO"][2] == "AGND"
    assert "XQA" not in nodes and "XQB" not in nodes
    assert not [name for name, pins in nodes.items() if name.startswith("XQ") and pins[1] == "ZN"]


@pytest.mark.parametrize("count", [1, 2, 32])
def test_repeated_npn_instances(tmp_path, count):
    single = {stem(device[0]): device[1] for device in
              devices(netlist.render(ROOT / "sizes/ccccta_in.toml"))}
    text = netlist.render(with_instances(tmp_path, "ccccta_in", f"gain = {count}"))
    for role in ("XQD", "XQO"):
        names = [instance for instance, nodes, model, parameters in devices(text)
                 if stem(instance) == role]
        expected = [role] if count == 1 else [f"{role}_{index}" for index in range(1, count + 1)]
        assert names == expected
        assert all(nodes == single[role] for instance, nodes, model, parameters
                   in devices(text) if stem(instance) == role)


@pytest.mark.parametrize("name", VARIANTS)
def test_only_kit_devices_no_multiplier(tmp_path, name):
    text = netlist.render(sizes_with(tmp_path, name, VARIANTS[name]))
    own = set(re.findall(r"(?m)^\.subckt (\S+)", text))
    for instance, nodes, model, parameters in devices(text):
        # no ideal source, controlled source or passive: X lines of kit devices only
        assert instance[0] == "X", instance
        assert model in KIT_DEVICES, (instance, model)
        assert model not in own
        assert not any(word.lower().startswith("m=") for word in parameters), instance


def test_committed_netlist_is_the_render():
    assert (ROOT / "netlist/ccccta.spice").read_text() == netlist.render(ROOT / "sizes/ccccta.toml")


def test_header_names_generator():
    text = netlist.render(ROOT / "sizes/ccccta.toml")
    assert "Generated by python -m gurnard_sizer.netlist" in "\n".join(text.splitlines()[:8])


# ============================================================================
# Faulty sizes: a clear error, nothing written
# ============================================================================

def test_nokit_fails(tmp_path):
    path = sizes_with(tmp_path, "ccccta", VARIANTS["ccccta"], kit="nokit")
    out = tmp_path / "out.spice"
    with pytest.raises(netlist.SizesError, match="nokit"):
        netlist.write(path, out)
    assert not out.exists()


def test_missing_sizes_fails(tmp_path):
    out = tmp_path / "out.spice"
    with pytest.raises(netlist.SizesError, match="no such sizes file"):
        netlist.write(tmp_path / "absent.toml", out)
    assert not out.exists()


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("[cell]", "[cell"), "not readable as TOML"),
    (lambda text: re.sub(r'(?m)^width\s*=\s*"5u"', 'width  = "five"', text, count=1), "not a length"),
    (lambda text: re.sub(r"(?m)^follower\s*=\s*4", "follower = 11", text), "Nx of 1 to 10"),
    (lambda text: re.sub(r"(?m)^z\s*=\s*2", "z = -1", text), "whole count"),
    (lambda text: re.sub(r"(?ms)^\[pmos\.cascode\].*", "", text), r"\[pmos.cascode\] is missing"),
    (lambda text: re.sub(r'(?m)^length\s*=\s*"2u"', 'length = "0u"', text, count=1), "above zero"),
])
def test_garbled_sizes_fail(tmp_path, garble, message):
    path = tmp_path / "garbled.toml"
    path.write_text(garble((ROOT / "sizes/ccccta.toml").read_text()))
    out = tmp_path / "out.spice"
    with pytest.raises(netlist.SizesError, match=message):
        netlist.write(path, out)
    assert not out.exists()


@pytest.mark.parametrize("name, table, message", [
    ("ccccta_in",   "emitter = 2", "not an npn role"),
    ("ccccta_loop", "gain = 2",    "not an npn role"),
    ("ccccta_in",   "gain = 0",    "count of 1 to 32"),
    ("ccccta_in",   "gain = 33",   "count of 1 to 32"),
    ("ccccta_in",   "gain = 2.5",  "count of 1 to 32"),
    ("ccccta_in",   'gain = "2"',  "count of 1 to 32"),
    ("ccccta_in",   "gain = true", "count of 1 to 32"),
])
def test_bad_npn_instances_fail(tmp_path, name, table, message):
    path = with_instances(tmp_path, name, table)
    out = tmp_path / "out.spice"
    with pytest.raises(netlist.SizesError, match=message):
        netlist.write(path, out)
    assert not out.exists()


def test_no_z_copy_fails(tmp_path):
    path = sizes_with(tmp_path, "ccccta", (0, 0, 1, 1))
    with pytest.raises(netlist.SizesError, match="at least one Z copy"):
        netlist.render(path)


# ============================================================================
# Keys and units: each fault named with its file and key, nothing written
# ============================================================================

CELL_SIZES = ROOT / "sizes/ccccta_in.toml"
KEPT       = "* kept from before\n"


def cell_copy(tmp_path, change):
    """A copy of the ccccta_in sizes in tmp_path with one change."""
    text = CELL_SIZES.read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "ccccta_in.toml"
    path.write_text(changed)
    return path


def refused(tmp_path, capsys, arguments, message):
    """The command line fails with message, creates no file and changes none."""
    out, kept = tmp_path / "out.spice", tmp_path / "kept.spice"
    kept.write_text(KEPT)
    for path in (out, kept):
        assert netlist.main([*arguments, str(path)]) == 1
        error = capsys.readouterr().err
        assert error.startswith("error: ") and error.count("\n") == 1, error
        assert re.search(message, error), error
    assert not out.exists()
    assert kept.read_text() == KEPT


@pytest.mark.parametrize("change, message", [
    (in_table("nmos.bias", "width", 'width   = "5"'),         r"\[nmos\.bias\] width: '5' is not a length"),
    (in_table("pmos.cascode", "length", 'length  = "0.5"'),   r"\[pmos\.cascode\] length: '0\.5' is not a length"),
    (in_table("nmos.half", "width", "width   = 10"),          r"\[nmos\.half\] width: '10' is not a length"),
    (in_table("pmos.x", "width", 'width   = "4e-6"'),         r"\[pmos\.x\] width: '4e-6' is not a length"),
    (in_table("nmos.bias", "fingers", "fingres = 4"),         r"\[nmos\.bias\] fingres is not a known key"),
    (in_table("pmos.bias", "width", 'widht   = "5u"'),        r"\[pmos\.bias\] width is missing.*\[pmos\.bias\] widht is not"),
    (renamed("nmos.bias", "nmos.biass"),                      r"\[nmos\.bias\] is missing.*\[nmos\.biass\] is not an nmos role"),
    (appended("[pmos.follower]\nwidth = \"2u\"\nlength = \"1u\""), r"\[pmos\.follower\] is not a pmos role"),
    (in_table("cell", "o_minus", "o_minus = 1\nz_copies = 1"), r"\[cell\] z_copies is not a known key"),
    (in_table("npn", "follower", "follower = 4\nfolower  = 4"), r"\[npn\] folower is not an npn role"),
    (appended("[resistor]\nwidth = \"2u\""),                  r"\[resistor\] is not a known table"),
    (in_table("nmos.bias", "length", None),                   r"\[nmos\.bias\] length is missing"),
    (in_table("npn", "loop", None),                           r"\[npn\] loop is missing"),
    (in_table("npn", "gain", None),                           r"\[npn\] gain is missing"),
    (in_table("cell", "z_inverted", None),                    r"\[cell\] z_inverted is missing"),
    (in_table("ratios", "sink_diode", "sink_diode = 3"),      r"\[ratios\] sink_diode must be 1, 2 or 4"),
    (in_table("ratios", "sink_diode", "sink_diode = 2.0"),    r"\[ratios\] sink_diode must be 1, 2 or 4"),
    (in_table("ratios", "sink_diode", "sink_diode = 2\nbias_diode = 2"), r"\[ratios\] bias_diode is not a ratio"),
    (in_table("nmos.mirror", "fingers", "fingers = 3"),       r"\[nmos\.mirror\] 3 fingers cannot take a ratio of 0.5"),
], ids=["unitless_width", "unitless_length", "number_width", "metres_width",
        "fingres", "widht", "table_biass", "table_follower", "cell_key", "npn_key",
        "top_table", "no_length", "no_npn_loop", "no_npn_gain", "no_z_inverted",
        "ratio_three", "ratio_float", "ratio_unknown", "fingers_split"])
def test_sizes_keys_and_units_refused(tmp_path, capsys, change, message):
    path = cell_copy(tmp_path, change)
    with pytest.raises(netlist.SizesError, match=message) as error:
        netlist.render(path)
    assert str(error.value).startswith(f"{path}: ")
    assert "\n" not in str(error.value)
    refused(tmp_path, capsys, [str(path)], message)


@pytest.mark.parametrize("width", ["5u", "5000n", "0.005m"])
def test_length_with_each_suffix_renders(tmp_path, width):
    # nmos.bias is 5u wide in the committed sizes
    change = in_table("nmos.bias", "width", f'width   = "{width}"')
    path = tmp_path / "ccccta_in.toml"
    path.write_text(change(CELL_SIZES.read_text()))
    assert netlist.render(path) == netlist.render(CELL_SIZES).replace(
        "sizes/ccccta_in.toml", "ccccta_in.toml")


@pytest.mark.parametrize("text, metres", [
    ("2u", 2e-6), ("0.45u", 0.45e-6), (".5u", 0.5e-6), ("18200n", 18.2e-6), ("0.002m", 2e-6),
])
def test_length_takes_each_suffix(text, metres):
    assert netlist.length(text, "width") == pytest.approx(metres)


@pytest.mark.parametrize("text", ["5", "0.5", "2e-6", "2E-6", "2um", "2 u", "2U", "u", "", 5])
def test_length_without_its_unit_fails(text):
    with pytest.raises(netlist.SizesError, match=r"^width: .* is not a length"):
        netlist.length(text, "width")


# ============================================================================
# Current cuts: a diode at 1:N of its copies
# ============================================================================

def device_map(text, cell):
    """Devices of one subcircuit of a netlist, by instance name."""
    block = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends {cell}", text)[0]
    return {name: (nodes, model, dict(word.split("=") for word in parameters))
            for name, nodes, model, parameters in devices(block)}


def total_width(parameters):
    return netlist.length(parameters["w"], "w")


@pytest.mark.parametrize("name", ["ccccta_in", "ccccta_bp"])
def test_sink_diodes_at_their_ratio(name):
    found = device_map(netlist.render(ROOT / f"sizes/{name}.toml"), name)
    sink = netlist.load_sizes(ROOT / f"sizes/{name}.toml")["ratios"]["sink_diode"]
    assert sink == 2
    # each diode's width is its copy's over the ratio, at the same length
    for diode, copy in (("XMNDA", "XMNON1"), ("XMPNA", "XMPOP1"),
                        ("XMNDB", "XMNOP1")):
        assert total_width(found[diode][2]) * sink == pytest.approx(total_width(found[copy][2])), diode
        assert found[diode][2]["l"] == found[copy][2]["l"], diode
    # the PMOS IB diode keeps its full current
    assert total_width(found["XMPIB"][2]) == pytest.approx(total_width(found["XMPL"][2]))


def test_reference_cell_keeps_full_diodes():
    # the signed-off ccccta has no [ratios]: its diodes equal their copies
    found = device_map(netlist.render(ROOT / "sizes/ccccta.toml"), "ccccta")
    for diode, copy in (("XMNDA", "XMNON1"), ("XMPIB", "XMPL"), ("XMNIBP", "XMNIB")):
        assert total_width(found[diode][2]) == pytest.approx(total_width(found[copy][2])), diode


# ============================================================================
# Sink diodes under a cascode (doc/biquad.md, section 4.8)
# ============================================================================

def test_sink_diodes_under_their_cascode():
    found = device_map(netlist.render(ROOT / "sizes/ccccta_in.toml"), "ccccta_in")
    assert netlist.load_sizes(ROOT / "sizes/ccccta_in.toml")["cell"]["sink_cascode"] is True
    for diode, cascode, top, bottom in (("XMNDA", "XMNCDA", "na", "nad"),
                                        ("XMNDB", "XMNCDB", "nb", "nbd")):
        # the diode's gate at the cascode's drain, its drain at the cascode's source
        assert found[diode][0] == [bottom, top, "VSS", "VSS"], diode
        assert found[cascode][0] == [top, "VCASN", bottom, "VSS"], cascode
        # the cascode at the diode's width over the copies' cascodes, as the ratio
        assert total_width(found[cascode][2]) * 2 == pytest.approx(total_width(found["XMNCON1"][2]))


@pytest.mark.parametrize("name", ["ccccta", "ccccta_loop", "ccccta_bp"])
def test_other_cells_keep_open_sink_diodes(name):
    found = device_map(netlist.render(ROOT / f"sizes/{name}.toml"), name)
    assert found["XMNDA"][0][:2] == ["na", "na"]
    assert "XMNCDA" not in found and "XMNCDB" not in found


@pytest.mark.parametrize("value", ["1", '"yes"', "0"])
def test_sink_cascode_must_be_true_or_false(tmp_path, value):
    path = cell_copy(tmp_path, in_table("cell", "sink_cascode", f"sink_cascode   = {value}"))
    with pytest.raises(netlist.SizesError, match=r"\[cell\] sink_cascode must be true or false"):
        netlist.render(path)
