# ============================================================================
# test_noise_bench.py
# The biquad noise bench and its post script
# ============================================================================

import math
import re

import pytest

from gurnard_sizer import spice

import stand_in

noise = stand_in.load_post("noise")

# ============================================================================
# Synthetic raw files
# ============================================================================

# (name, value) as ngspice 45 writes the noise2 plot: generators after their
# device; the OSDI-like device vector of n.x2 disagrees with its generators
ENTRIES = [
    ("onoise_total",                                       None),
    ("onoise_total_q.x1.qnpn13g2",                         5e-9),
    ("onoise_total_q.x1.qnpn13g2_ib",                      3e-9),
    ("onoise_total_q.x1.qnpn13g2_ic",                      4e-9),
    ("onoise_total_n.x2.nsg13_hv_nmos",                    2.4e-8),
    ("onoise_total_n.x2.nsg13_hv_nmos_flicker",            6e-9),
    ("onoise_total_n.x2.nsg13_hv_nmos_flicker",            8e-9),
    ("onoise_total_n.x2.nsg13_hv_nmos_body thermal noise", 0.0),
    ("onoise_total_r.x3.r1",                               2e-9),
    ("onoise_total_r.x4.r1_thermal",                       1e-9),
]
# devices: n.x2 1e-8, q.x1 5e-9, r.x3 2e-9, r.x4.r1_thermal 1e-9
DEVICES = {"n.x2.nsg13_hv_nmos": 1e-8, "q.x1.qnpn13g2": 5e-9, "r.x3.r1": 2e-9,
           "r.x4.r1_thermal": 1e-9}
TOTAL   = math.sqrt(sum(value ** 2 for value in DEVICES.values()))


def entries(total=TOTAL, order=1):
    """ENTRIES with onoise_total set, in the order given."""
    found = [(name, total if value is None else value) for name, value in ENTRIES]
    return found[::order]


def write_raw(path, items, points=1):
    """An ASCII raw file of one point, with inoise vectors among the outputs."""
    items = [(f"v({name})", "voltage", value) for name, value in items]
    items.insert(1, ("i(inoise_total)", "current", 1.0))
    lines = ["Title: noise bench", "Date: Fri Dec 25 02:11:00  2026",
             "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(items)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(items)]
    lines += ["Values:", f" 0\t{items[0][2]:.15e}"]
    lines += [f"\t{value:.15e}" for _, _, value in items[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n\n")
    return path


def post(folder):
    """Exit code, stdout and stderr of noise.py on folder, under the system python3."""
    return stand_in.run_post("noise", folder)


def contributors(text):
    """[(device, rms, share)] of noise.py's output; every '=' line a figure."""
    found = spice.figures(text)
    names = re.findall(r"^contributor (\d+): (.+)$", text, re.MULTILINE)
    return [(name, found[f"contributor_{rank}_a"], found[f"contributor_{rank}_pct"])
            for rank, name in names]


# ============================================================================
# Devices and ranking
# ============================================================================

@pytest.mark.parametrize("order", [1, -1], ids=["file_order", "reversed"])
def test_devices_sum_their_generators(tmp_path, order):
    write_raw(tmp_path / noise.RAW, entries(order=order))
    code, out, error = post(tmp_path)
    assert code == 0, error
    ranked = contributors(out)
    assert [name for name, _, _ in ranked] == list(DEVICES)
    for (name, rms, share), expected in zip(ranked, DEVICES.values()):
        assert rms == pytest.approx(expected, rel=1e-5)
        assert share == pytest.approx(100 * (expected / TOTAL) ** 2, rel=1e-5)


def test_five_largest_of_more(tmp_path):
    items = [("onoise_total", math.sqrt(sum((index * 1e-9) ** 2 for index in range(1, 8))))]
    items += [(f"onoise_total_r.x{index}.r1", index * 1e-9) for index in range(1, 8)]
    write_raw(tmp_path / noise.RAW, items)
    code, out, error = post(tmp_path)
    assert code == 0, error
    assert [name for name, _, _ in contributors(out)] == [f"r.x{index}.r1"
                                                           for index in range(7, 2, -1)]


@pytest.mark.parametrize("order", [1, -1], ids=["a_first", "b_first"])
def test_equal_values_in_name_order(order):
    found = dict([("r.xb.r1", 2e-9), ("r.xa.r1", 2e-9), ("r.xc.r1", 1e-9)][::order])
    assert [name for name, _ in noise.largest(found)] == ["r.xa.r1", "r.xb.r1", "r.xc.r1"]


@pytest.mark.parametrize("miss, adds_up", [(0.0009, True), (0.0011, False)],
                         ids=["just_inside", "just_past"])
def test_devices_against_total(tmp_path, miss, adds_up):
    write_raw(tmp_path / noise.RAW, entries(total=TOTAL * (1 + miss)))
    if adds_up:
        assert noise.devices(noise.read_raw(tmp_path / noise.RAW))[1] == pytest.approx(
            TOTAL * (1 + miss))
    else:
        with pytest.raises(noise.NoiseError, match="devices add up to"):
            noise.devices(noise.read_raw(tmp_path / noise.RAW))


def test_no_printed_line_breaks_figures(tmp_path):
    # device names hold spaces and dots: only 'name = number' lines carry '='
    write_raw(tmp_path / noise.RAW, entries())
    code, out, _ = post(tmp_path)
    assert code == 0
    for line in out.splitlines():
        if "=" in line:
            assert spice.FIGURE.match(line), line


# ============================================================================
# Missing or garbled input fails
# ============================================================================

def test_missing_file_fails(tmp_path):
    code, _, error = post(tmp_path)
    assert code == 1
    assert "noise_contributions.raw: no such file" in error
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("old, new, reason", [
    ("\t3\tv(", "\t7\tv(", "garbled variable line"),
    ("\t3\tv(onoise_total_q.x1.qnpn13g2_ib)\tvoltage", "\t3 v(onoise_total_q.x1.qnpn13g2_ib)",
     "garbled variable line"),
    ("\t3.000000000000000e-09", "\tthree", "garbled value line"),
    ("\t3.000000000000000e-09", "\tnan", "garbled value line"),
    ("No. Points: 1", "No. Points: 81", "not the one of an integrated noise plot"),
    ("Values:", "Numbers:", "no Variables or Values section"),
], ids=["index", "separator", "word", "nan", "points", "section"])
def test_garbled_raw_fails(tmp_path, old, new, reason):
    path = write_raw(tmp_path / noise.RAW, entries())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    code, _, error = post(tmp_path)
    assert code == 1
    assert reason in error


def test_missing_value_fails(tmp_path):
    path = write_raw(tmp_path / noise.RAW, entries())
    lines = path.read_text().rstrip("\n").splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(noise.NoiseError, match="values"):
        noise.read_raw(path)


def test_no_total_fails(tmp_path):
    write_raw(tmp_path / noise.RAW, [item for item in entries() if item[0] != "onoise_total"])
    with pytest.raises(noise.NoiseError, match="0 onoise_total vectors"):
        noise.devices(noise.read_raw(tmp_path / noise.RAW))


def test_no_generator_fails(tmp_path):
    write_raw(tmp_path / noise.RAW, [("onoise_total", TOTAL)])
    with pytest.raises(noise.NoiseError, match="without a summary"):
        noise.devices(noise.read_raw(tmp_path / noise.RAW))


def test_zero_total_fails(tmp_path):
    write_raw(tmp_path / noise.RAW, [("onoise_total", 0.0), ("onoise_total_r.x1.r1", 0.0)])
    with pytest.raises(noise.NoiseError, match="not above zero"):
        noise.devices(noise.read_raw(tmp_path / noise.RAW))


def test_no_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert noise.main([str(tmp_path / "absent")]) == 1


# ============================================================================
# End to end on the stand-in of known noise
# ============================================================================

def run_with_post(folder, netlists=None):
    """Deck figures and post-script contributors of noise.sp in folder."""
    found = spice.run("noise.sp", folder, netlists=netlists)
    code, out, error = post(folder / "benches")
    assert code == 0, error
    return found, contributors(out)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    base = tmp_path_factory.mktemp("known")
    return run_with_post(base / "run", stand_in.netlist_folder(base / "standin", lp_noise=1))


def test_standin_noise_by_hand(known):
    found, ranked = known
    for name in ("lp_density_100khz", "lp_density_1mhz", "lp_density_5mhz"):
        assert found[name] == pytest.approx(stand_in.noise_density(), rel=stand_in.NOISE_REL)
    assert found["lp_noise_a"] == pytest.approx(stand_in.noise_rms(), rel=stand_in.NOISE_REL)
    name, rms, share = ranked[0]
    assert name == "r.xdut.rnoise"
    assert rms == pytest.approx(found["lp_noise_a"], rel=1e-3)
    assert share == pytest.approx(100, abs=0.1)


# ============================================================================
# Real netlist at tt: presence and plausibility
# ============================================================================

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return run_with_post(tmp_path_factory.mktemp("real") / "run")


def test_real_netlist_figures(real):
    found, ranked = real
    assert 1 <= found["trim_code"] <= 15
    for name in ("lp_density_100khz", "lp_density_1mhz", "lp_density_5mhz"):
        assert 1e-13 < found[name] < 1e-9
    assert 1e-9 < found["lp_noise_a"] < 1e-6
    assert len(ranked) == 5
    values = [rms for _, rms, _ in ranked]
    assert values == sorted(values, reverse=True)
    assert values[0] < found["lp_noise_a"]
    assert 0 < sum(share for _, _, share in ranked) <= 100
