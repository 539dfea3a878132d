# ----------------------------------------------------------------------------
# test_layout.py                   capacitor array and wells of the drawn pair
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
GDS = ROOT / "build" / "gds" / "preamp_pair.gds"

sys.path.insert(0, str(ROOT / "tools"))
import layout_check  # noqa: E402
from layout_check import LAYERS, LayoutError  # noqa: E402


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def magic_build(folder):
    """Run the layout script found under folder, as layout/layout.mk does."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                             "layout/preamp_pair.tcl"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    gds = Path(folder) / "build" / "gds" / "preamp_pair.gds"
    assert result.returncode == 0 and gds.stat().st_size > 0, result.stdout[-2000:]
    return gds


def planted_copy(folder, source, patch):
    """Copy of a project file under folder with a planted patch applied."""
    target = Path(folder) / source
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / source, target)
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


class Sketch:
    """A small GDS drawn in um on the kit's layers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sketch")

    def box(self, name, x0, y0, x1, y1):
        layer = self.layout.layer(*LAYERS[name])
        self.top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        layer = self.layout.layer(*LAYERS["m3_label"])
        self.top.shapes(layer).insert(db.DText(text, x, y))

    def unit(self, x, y, top_net_y, bottom_net_y):
        """A MIM unit at (x, y), its top plate dropped in metal4 to a metal5
        bus at top_net_y and its bottom plate in metal3 to a metal2 bus at
        bottom_net_y."""
        self.box("m3", x - 4, y - 4, x + 5, y + 4)
        self.box("capm", x - 3, y - 3, x + 3, y + 3)
        self.square("via3", x, y, 0.5)
        self.box("m4", x - 2.5, y - 2.5, x + 2.5, y + 2.5)
        self.box("m4", x - 0.5, y, x + 0.5, top_net_y)
        self.square("via4", x, top_net_y, 0.8)
        self.box("m3", x + 4, bottom_net_y, x + 5, y)
        self.square("via2", x + 4.5, bottom_net_y, 0.3)

    def dummy(self, x, y):
        self.box("m3", x - 4, y - 4, x + 5, y + 4)
        self.box("capm", x - 3, y - 3, x + 3, y + 3)
        self.square("via3", x, y, 0.5)
        self.box("m4", x - 2.5, y - 2.5, x + 4.8, y + 2.5)
        self.square("via3", x + 4.5, y, 0.3)

    def bus(self, name, y):
        self.box(name, -60, y - 0.5, 70, y + 0.5)

    def stack(self, x, y):
        """Contacts from a tap, diffusion or poly at (x, y) up to metal3."""
        self.square("licon", x, y, 0.17)
        for name, size in (("li", 0.4), ("mcon", 0.17), ("m1", 0.4), ("via1", 0.26),
                           ("m2", 0.5), ("via2", 0.28), ("m3", 0.6)):
            self.square(name, x, y, size)

    def save(self, path):
        self.layout.write(str(path))
        return path


def sketch_array(path):
    """Channel A: inputs at (-30, 0) and (30, 10), feedback at (-45, 5);
    channel B: inputs at (-15, 10) and (15, 0), feedback at (45, 5); a dummy
    at (60, 0). Summing nodes on metal5 at y = 40 and 50, PA, PB, OUTA and
    OUTB on metal2 at y = -30, -40, -50 and -60."""
    sketch = Sketch()
    buses = {"SUMA": 40, "SUMB": 50, "PA": -30, "PB": -40, "OUTA": -50, "OUTB": -60}
    for name, y in buses.items():
        sketch.bus("m5" if name.startswith("SUM") else "m2", y)
    placed = [(-30, 0, "SUMA", "PA"), (30, 10, "SUMA", "PA"), (-45, 5, "SUMA", "OUTA"),
              (-15, 10, "SUMB", "PB"), (15, 0, "SUMB", "PB"), (45, 5, "SUMB", "OUTB")]
    for x, y, top_net, bottom_net in placed:
        sketch.unit(x, y, buses[top_net], buses[bottom_net])
    sketch.dummy(60, 0)
    sketch.label("OUTA", -40.5, -10)
    sketch.label("OUTB", 49.5, -10)
    return sketch.save(path)


def sketch_wells(path, second_pwell=False):
    """PWA: p-well 5 x 3 um in a deep n-well 1 um larger on every side, with
    its n-well ring. PWB: p-well 2 x 6 um alike."""
    sketch = Sketch()
    wells = [("A", 0, (5, 3)), ("B", 100, (2, 6))]
    if second_pwell:
        wells.append(("A", 30, (1, 1)))
    for channel, x, (w, h) in wells:
        sketch.box("dnwell", x - 1, -1, x + w + 1, h + 1)
        sketch.box("nwell", x - 1.5, -1.5, x, h + 1.5)
        sketch.box("nwell", x + w, -1.5, x + w + 1.5, h + 1.5)
        sketch.box("nwell", x, -1.5, x + w, 0)
        sketch.box("nwell", x, h, x + w, h + 1.5)
        sketch.box("tap", x + 0.2, 0.2, x + 0.8, 0.8)
        sketch.box("psdm", x + 0.1, 0.1, x + 0.9, 0.9)
        sketch.stack(x + 0.5, 0.5)
        if x != 30:
            sketch.label("PW" + channel, x + 0.5, 0.5)
    if second_pwell:
        sketch.box("m3", 0.5, 0.4, 30.5, 0.7)
    return sketch.save(path)


# ----------------------------------------------------------------------------
# Measurement on known drawings
# ----------------------------------------------------------------------------

def test_array_roles_and_centroids_of_a_sketch(tmp_path):
    layout, top = layout_check.read_layout(sketch_array(tmp_path / "array.gds"))
    units = sorted(layout_check.array_units(layout, top))
    assert units == sorted([("INA", -30, 0), ("INA", 30, 10), ("OUTA", -45, 5),
                            ("INB", -15, 10), ("INB", 15, 0), ("OUTB", 45, 5),
                            ("dummy", 60, 0)])
    found = layout_check.centroids(units)
    assert found["INA"] == (2, 0.0, 5.0)
    assert found["INB"] == (2, 0.0, 5.0)
    assert found["OUTA"] == (1, -45.0, 5.0)
    assert found["OUTB"] == (1, 45.0, 5.0)
    assert layout_check.centroid_spread(found) == pytest.approx(90.0)
    assert layout_check.centroid_spread(found, ("INA", "INB")) == 0.0


def test_centroid_spread_is_the_largest_distance_in_either_order():
    found = {"INA": (1, 0.0, 0.0), "INB": (1, 3.0, 4.0), "OUTA": (1, 0.0, 1.0), "OUTB": (1, 0.0, 0.0)}
    assert layout_check.centroid_spread(found) == pytest.approx(5.0)
    assert layout_check.centroid_spread(found, ("OUTB", "OUTA", "INB", "INA")) == pytest.approx(5.0)
    found["INB"] = (1, 0.0, 0.0)
    assert layout_check.centroid_spread(found) == pytest.approx(1.0)
    del found["OUTB"]
    with pytest.raises(LayoutError, match="OUTB"):
        layout_check.centroid_spread(found)


def test_unit_on_no_summing_node_fails(tmp_path):
    sketch = Sketch()
    for name, y in (("m5", 40), ("m5", 50), ("m2", -50), ("m2", -60)):
        sketch.bus(name, y)
    sketch.unit(-45, 5, 40, -50)
    sketch.unit(45, 5, 50, -60)
    sketch.label("OUTA", -40.5, -10)
    sketch.label("OUTB", 49.5, -10)
    sketch.unit(0, 0, 20, -20)
    layout, top = layout_check.read_layout(sketch.save(tmp_path / "stray.gds"))
    with pytest.raises(LayoutError, match="neither"):
        layout_check.array_units(layout, top)


def test_wells_of_a_sketch(tmp_path):
    layout, top = layout_check.read_layout(sketch_wells(tmp_path / "wells.gds"))
    found = layout_check.wells(layout, top)
    expected = {"PWA": (15, 16), "DNWA": (35, 24), "PWB": (12, 16), "DNWB": (32, 24)}
    assert set(found) == set(expected)
    for key, (area, perimeter) in expected.items():
        assert found[key] == pytest.approx((area, perimeter), abs=1e-6), key


def test_well_net_reaching_two_wells_fails(tmp_path):
    layout, top = layout_check.read_layout(sketch_wells(tmp_path / "two.gds", second_pwell=True))
    with pytest.raises(LayoutError, match="PWA"):
        layout_check.wells(layout, top)


def test_well_comparison_both_ways():
    drawn = {"PWA": (102.7316, 84.22), "DNWA": (200.21, 93.02)}
    assert layout_check.compare_wells(drawn, {"PWA": (102.73, 84.22), "DNWA": (200.21, 93.02)}) == []
    high = layout_check.compare_wells(drawn, {"PWA": (103.03, 84.22), "DNWA": (200.21, 93.02)})
    low = layout_check.compare_wells({"PWA": (103.03, 84.22), "DNWA": (200.21, 93.02)},
                                     {"PWA": (102.73, 84.22), "DNWA": (200.21, 93.02)})
    assert len(high) == 1 and "PWA: area" in high[0]
    assert len(low) == 1 and "PWA: area" in low[0]
    short = layout_check.compare_wells(drawn, {"PWA": (102.73, 84.02), "DNWA": (200.21, 93.02)})
    assert len(short) == 1 and "PWA: perimeter" in short[0]
    assert layout_check.compare_wells(drawn, {"PWA": (102.73, 84.22)}) == ["DNWA: drawn, not in the netlist"]
    assert layout_check.compare_wells({"PWA": (102.7316, 84.22)}, {"PWA": (102.73, 84.22), "PWB": (1, 1)}) \
        == ["PWB: in the netlist, not drawn"]


def test_netlist_wells_are_read_and_garbled_lines_fail(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("XJPWA  PWA  VREF junction_pw  area=102.73  perim=84.22\n"
                    "* comment\nXJDNWB AVSS VREF junction_dnw area=200.21 perim=93.02\n")
    assert layout_check.netlist_wells(good) == {"PWA": (102.73, 84.22), "DNWB": (200.21, 93.02)}
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("XJPWA  PWA  VREF junction_pw  perim=84.22\n")
    with pytest.raises(LayoutError):
        layout_check.netlist_wells(garbled)
    with pytest.raises(OSError):
        layout_check.netlist_wells(tmp_path / "missing.spice")


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(LayoutError):
        layout_check.read_layout(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    with pytest.raises(LayoutError):
        layout_check.read_layout(garbled)
    assert layout_check.main(["wells", str(garbled), str(ROOT / "spice" / "preamp_wells.spice")]) == 2


# ----------------------------------------------------------------------------
# The drawn pair
# ----------------------------------------------------------------------------
# The GDS is a build product. make rebuilds it when the script is newer and
# fails the tests when Magic cannot.

@pytest.fixture(scope="module")
def drawn():
    result = subprocess.run(["make", "build/gds/preamp_pair.gds"], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return layout_check.read_layout(GDS)


def test_drawn_array_shares_one_centroid(drawn):
    found = layout_check.centroids(layout_check.array_units(*drawn))
    assert {role: found[role][0] for role in ("INA", "INB", "OUTA", "OUTB")} == \
        {"INA": 30, "INB": 30, "OUTA": 3, "OUTB": 3}
    assert layout_check.centroid_spread(found) <= layout_check.CENTROID_TOLERANCE_UM


def test_drawn_wells_match_their_junctions(drawn):
    listed = layout_check.netlist_wells(ROOT / "spice" / "preamp_wells.spice")
    assert layout_check.compare_wells(layout_check.wells(*drawn), listed) == []


def test_swapped_input_units_are_caught(tmp_path):
    planted_copy(tmp_path, "layout/preamp_pair.tcl", "swapped_input_units.patch")
    layout, top = layout_check.read_layout(magic_build(tmp_path))
    found = layout_check.centroids(layout_check.array_units(layout, top))
    assert found["INA"][0] == 30 and found["INB"][0] == 30
    assert layout_check.centroid_spread(found) > layout_check.CENTROID_TOLERANCE_UM


def test_wrong_well_area_is_caught(drawn, tmp_path):
    netlist = planted_copy(tmp_path, "spice/preamp_wells.spice", "well_area_wrong.patch")
    errors = layout_check.compare_wells(layout_check.wells(*drawn), layout_check.netlist_wells(netlist))
    assert len(errors) == 1 and errors[0].startswith("PWB: area")
