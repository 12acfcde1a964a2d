# ============================================================================
# test_layout.py
# Layout generator: ports, devices and refusals
# ============================================================================

import re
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


def test_ccccta_top_cell_carries_every_port_label(tmp_path):
    netlist = ROOT / "netlist" / "ccccta.spice"
    gds = tmp_path / "ccccta.gds"
    rings = {"x_loop": ["XQ1", "XQ2", "XQ3", "XQ4"], "pair": ["XQA", "XQB"]}
    layout.draw(netlist, "ccccta", gds, rings)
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
    refused(tmp_path, r"layout_garbled.spice:3: 'l=' is not a parameter", CASES / "layout_garbled.spice", "layout_garbled")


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
