# ============================================================================
# test_layout.py
# Layout generator: ports, devices and refusals
# ============================================================================

import re
import types
from collections import Counter
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
import klayout.db as db

from gurnard_sizer import layout

MIXED = CASES / "layout_mixed.spice"
RINGS = {"loop_xy":   ["XQ1", "XQ2", "XQ3", "XQ4"],
         "loop_gain": ["XQ5", "XQ6", "XQ7", "XQ8"],
         "loop_out":  ["XQ9", "XQ10", "XQ11", "XQ12"]}
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "npn13g2": "npn13G2"}


# ============================================================================
# Fixtures
# ============================================================================

@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    """The 40-device case, drawn once: (GDS path, summary, subcircuit)."""
    gds = tmp_path_factory.mktemp("layout") / "layout_mixed.gds"
    summary = layout.draw(MIXED, "layout_mixed", gds, RINGS)
    return gds, summary, layout.read_subcircuit(MIXED, "layout_mixed")


def top_cell(gds):
    drawn = db.Layout()
    drawn.read(str(gds))
    tops = drawn.top_cells()
    assert len(tops) == 1, [cell.name for cell in tops]
    return drawn, tops[0]


# ============================================================================
# Drawn cell
# ============================================================================

def test_every_port_is_labelled_on_metal_at_the_edge(mixed):
    gds, _, subcircuit = mixed
    drawn, top = top_cell(gds)
    edge = top.bbox().top
    labelled = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        if info.datatype != 25:
            continue
        metal = db.Region(top.shapes(drawn.layer(info.layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            under = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            assert not under.is_empty(), f"label {shape.text.string} lies on no metal of layer {info.layer}"
            labelled[shape.text.string] = under.bbox().top == edge
    assert sorted(labelled) == sorted(subcircuit.ports)
    assert all(labelled.values()), f"ports not reaching the top edge: {[port for port, edge in labelled.items() if not edge]}"


CCCCTA = ROOT / "netlist" / "ccccta.spice"
CCCCTA_RINGS = {"x_loop": ["XQ1", "XQ2", "XQ3", "XQ4"], "pair": ["XQA", "XQB"]}
CCCCTA_STRAPS = {"X": 6}                 # as the Makefile draws it


def test_ccccta_top_cell_carries_every_port_label(tmp_path):
    netlist = CCCCTA
    gds = tmp_path / "ccccta.gds"
    layout.draw(netlist, "ccccta", gds, CCCCTA_RINGS, straps=CCCCTA_STRAPS)
    drawn, top = top_cell(gds)
    assert top.name == "ccccta"
    labels = {shape.text.string for index in drawn.layer_indexes() if drawn.get_info(index).datatype == 25
              for shape in top.shapes(index).each(db.Shapes.STexts)}
    ports = re.search(r"(?m)^\.subckt ccccta (.*)$", netlist.read_text())[1].split()
    assert labels == set(ports)


def test_device_instances_match_the_netlist(mixed):
    gds, summary, subcircuit = mixed
    drawn, top = top_cell(gds)
    wanted = Counter(PCELLS[device.model] for device in subcircuit.devices)
    found = Counter()
    for instance in top.each_inst():
        match = re.fullmatch(r"(nmosHV|pmosHV|npn13G2)_\d+", instance.cell.name)
        if match:
            found[match.group(1)] += instance.size()
    assert found == wanted == Counter(summary["devices"])
    assert sum(wanted.values()) == 40


def test_each_ring_is_closed_around_its_devices(mixed):
    gds, _, _ = mixed
    drawn, top = top_cell(gds)
    active = db.Region(top.shapes(drawn.layer(1, 0))).merged()
    # A ring merges with its row's rail, so each hole of the Activ is one ring's inside
    insides = [db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
               for polygon in active.each() for hole in range(polygon.holes())]
    emitters = db.Region(top.begin_shapes_rec(drawn.layer(33, 0))).merged()
    held = [emitters.inside(inside).count() for inside in insides]
    # loop_xy has 1+1+2+2 emitters, loop_gain 2+2+1+1, loop_out 4+4+1+1
    assert sorted(held) == [6, 6, 10]


# ============================================================================
# Route resistance of the X follower's emitter
# ============================================================================

# signoff's extraction gives no wire resistance to an npn13G2, so this estimate
# stands in: the route from XQ3's emitter to the X pin adds to Rx, and it must
# stay under 2 % of the least Rx of the range, VT(85 C)/(2*40 uA) = 385.8 ohm.
RX_LEAST = 8.617333262e-5 * 358.15 / 80e-6


def x_route(tmp_path, straps):
    summary = layout.draw(CCCCTA, "ccccta", tmp_path / "ccccta.gds", CCCCTA_RINGS, straps=straps)
    return next(ohms for net, device, terminal, ohms in summary["routes"] if (net, device, terminal) == ("X", "XQ3", "e"))


def test_x_route_is_within_two_percent_of_rx(tmp_path):
    assert RX_LEAST == pytest.approx(385.8, abs=0.1)
    assert x_route(tmp_path, CCCCTA_STRAPS) <= 0.02 * RX_LEAST


def test_straps_lower_the_x_route(tmp_path):
    assert x_route(tmp_path, {"X": 6}) < x_route(tmp_path, {"X": 1}) / 3


def test_route_estimate_against_hand_value():
    # One stub from y = 0 to a track 10 um up, 2 um along it to the spine, 20 um up the spine:
    # 0.103 ohm/sq * (10 + 2 + 20) um / 0.3 um = 10.99 ohm of wire, and 20 ohm for each of two cuts
    builder = types.SimpleNamespace(stubs=[("N", "XQ1", "e", 0, 0, [10000])], spines={"N": [2000]}, top_edge=30000)
    (route,) = layout.Builder.routes(builder)
    assert route == ("N", "XQ1", "e", pytest.approx(0.103 * 32 / 0.3 + 40, abs=0.01))
    # Two parallel stubs halve the stub's wire and cut: 0.103 * 10 / 0.3 / 2 + 10 less
    builder.stubs.append(("N", "XQ1", "e", 0, 0, [10000]))
    (route,) = layout.Builder.routes(builder)
    assert route[3] == pytest.approx(0.103 * 22 / 0.3 + 20 + (0.103 * 10 / 0.3 + 20) / 2, abs=0.01)


def test_unknown_strap_net_is_refused(tmp_path):
    refused(tmp_path, "strap NOSUCH: no such net", MIXED, "layout_mixed", RINGS, straps={"NOSUCH": 2})


# ============================================================================
# Refusals
# ============================================================================

def refused(tmp_path, match, *args, **options):
    gds = tmp_path / "refused.gds"
    with pytest.raises(layout.LayoutError, match=match):
        layout.draw(*args[:2], gds, *args[2:], **options)
    assert not gds.exists()


def test_unknown_kit_is_refused(tmp_path):
    refused(tmp_path, "kit 'nokit' is not supported", MIXED, "layout_mixed", RINGS, kit="nokit")


def test_missing_netlist_is_refused(tmp_path):
    refused(tmp_path, "no such netlist", CASES / "layout_absent.spice", "layout_absent")


def test_garbled_line_is_refused(tmp_path):
    refused(tmp_path, r"layout_garbled.spice:6: 'l=' is not a parameter", CASES / "layout_garbled.spice", "layout_garbled")


def test_unknown_model_is_refused(tmp_path):
    refused(tmp_path, "XR1 is a rppd", CASES / "layout_unknown_model.spice", "layout_unknown_model")


def test_unknown_subcircuit_is_refused(tmp_path):
    refused(tmp_path, "no .subckt absent", MIXED, "absent")


def test_ring_of_a_mosfet_is_refused(tmp_path):
    refused(tmp_path, "npn13G2 devices only", MIXED, "layout_mixed", {"bad": ["XM1"]})


def test_command_line_reports_a_refusal(tmp_path, capsys):
    gds = tmp_path / "refused.gds"
    assert layout.main([str(MIXED), "layout_mixed", str(gds), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not gds.exists()
