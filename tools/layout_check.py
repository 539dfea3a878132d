#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_check.py              capacitor array and wells of the drawn pair
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import klayout.db as db

# SKY130 GDS layers
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "m3_label": (70, 5),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44),
}

# One swap of an input unit of A with one of B moves both centroids by at
# least a row pitch (17 um) over 30 units, 0.57 um; the drawn centroids
# coincide to the 5 nm grid.
CENTROID_TOLERANCE_UM = 0.05

# preamp_wells.spice gives two decimals
WELL_TOLERANCE = 0.01


class LayoutError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def _extractor(layout, top, names):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    # a layer that is not drawn reads as empty, and what needs it then fails
    for name in names:
        index = layout.layer(*LAYERS[name])
        if name.endswith("_label"):
            regions[name] = l2n.make_text_layer(index, name)
        else:
            regions[name] = l2n.make_polygon_layer(index, name)
    return l2n, regions


def _chain(l2n, regions, names):
    for lower, upper in zip(names, names[1:]):
        l2n.connect(regions[lower], regions[upper])


# ============================================================================
# Capacitor array
# ============================================================================

def array_units(layout, top):
    """Role and centre (um) of every MIM unit, from its plates' nets."""
    l2n, r = _extractor(layout, top, ["m2", "via2", "m3", "m3_label", "via3", "m4",
                                      "via4", "m5", "capm"])
    # via3 on a top plate lands on capm, elsewhere on metal3
    via3_top = r["via3"] & r["capm"]
    via3_plate = r["via3"] - r["capm"]
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_plate, "via3_plate")
    for name, layer in r.items():
        if not name.endswith("_label"):
            l2n.connect(layer)
    for layer in (via3_top, via3_plate):
        l2n.connect(layer)
    _chain(l2n, r, ["m2", "via2", "m3"])
    l2n.connect(r["m3"], r["m3_label"])
    l2n.connect(r["m3"], via3_plate)
    l2n.connect(via3_plate, r["m4"])
    l2n.connect(r["capm"], via3_top)
    l2n.connect(via3_top, r["m4"])
    _chain(l2n, r, ["m4", "via4", "m5"])
    l2n.extract_netlist()

    dbu = layout.dbu
    plates = []
    for polygon in r["capm"].merged().each():
        centre = polygon.bbox().center()
        top_net = l2n.probe_net(r["capm"], centre)
        bottom_net = l2n.probe_net(r["m3"], centre)
        if top_net is None or bottom_net is None:
            raise LayoutError(f"unit at {centre.x * dbu:.2f}, {centre.y * dbu:.2f} um has a plate without a net")
        plates.append((top_net.cluster_id, bottom_net.cluster_id, bottom_net.name,
                       centre.x * dbu, centre.y * dbu))
    if not plates:
        raise LayoutError("no MIM units found")

    # each channel's summing node is the top plate of its feedback units
    summing = {}
    for top_id, bottom_id, bottom_name, x, y in plates:
        if bottom_name in ("OUTA", "OUTB"):
            channel = bottom_name[-1]
            if summing.setdefault(channel, top_id) != top_id:
                raise LayoutError(f"feedback units of channel {channel} have two summing nodes")
    if set(summing) != {"A", "B"}:
        raise LayoutError("no feedback units on OUTA or OUTB")

    units = []
    for top_id, bottom_id, bottom_name, x, y in plates:
        if top_id == bottom_id:
            role = "dummy"
        elif bottom_name in ("OUTA", "OUTB"):
            role = bottom_name
        elif top_id == summing["A"]:
            role = "INA"
        elif top_id == summing["B"]:
            role = "INB"
        else:
            raise LayoutError(f"unit at {x:.2f}, {y:.2f} um is on neither summing node")
        units.append((role, x, y))
    return units


def centroids(units):
    sums = {}
    for role, x, y in units:
        count, sx, sy = sums.get(role, (0, 0.0, 0.0))
        sums[role] = (count + 1, sx + x, sy + y)
    return {role: (count, sx / count, sy / count) for role, (count, sx, sy) in sums.items()}


def centroid_spread(found, roles=("INA", "INB", "OUTA", "OUTB")):
    """Largest distance (um) between the centroids of the given roles."""
    missing = [role for role in roles if role not in found]
    if missing:
        raise LayoutError(f"no units of {', '.join(missing)}")
    spread = 0.0
    for i, first in enumerate(roles):
        for second in roles[i + 1:]:
            _, x1, y1 = found[first]
            _, x2, y2 = found[second]
            spread = max(spread, math.hypot(x1 - x2, y1 - y2))
    return spread


# ============================================================================
# Wells
# ============================================================================

def wells(layout, top):
    """Area (um2) and perimeter (um) of each channel's p-well on MIDN and of
    the deep n-well that holds it, keyed as in preamp_wells.spice (PWA, DNWA,
    PWB, DNWB)."""
    names = ["dnwell", "nwell", "diff", "tap", "nsdm", "psdm", "poly", "licon", "li",
             "mcon", "m1", "via1", "m2", "via2", "m3", "m3_label"]
    l2n, r = _extractor(layout, top, names)
    # derived layers: the isolated p-well is what the deep n-well holds
    # inside its n-well ring
    pwell = r["dnwell"] - r["nwell"]
    ntap = r["tap"] & r["nsdm"]
    ptap = r["tap"] & r["psdm"]
    source_drain = r["diff"] - r["poly"]
    for name, layer in (("pwell", pwell), ("ntap", ntap), ("ptap", ptap), ("sd", source_drain)):
        l2n.register(layer, name)
    for name, layer in r.items():
        if not name.endswith("_label"):
            l2n.connect(layer)
    for layer in (pwell, ntap, ptap, source_drain):
        l2n.connect(layer)
    l2n.connect(r["nwell"], ntap)
    l2n.connect(pwell, ptap)
    for lower in (ntap, ptap, source_drain, r["poly"]):
        l2n.connect(lower, r["licon"])
    _chain(l2n, r, ["licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3"])
    l2n.connect(r["m3"], r["m3_label"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutError(f"no circuit {top.name} in the extracted netlist")
    dnwells = list(r["dnwell"].merged().each())
    found = {}
    for channel in "AB":
        for kind, layer in (("PW", pwell),):
            net = circuit.net_by_name(kind + channel)
            if net is None:
                raise LayoutError(f"no net labelled {kind}{channel}")
            shapes = l2n.shapes_of_net(net, layer, True).merged()
            if shapes.count() != 1:
                raise LayoutError(f"{kind}{channel} reaches {shapes.count()} wells, not one")
            found[kind + channel] = _measure(shapes, layout.dbu)
            if kind == "PW":
                holders = [p for p in dnwells if not (db.Region(p) & shapes).is_empty()]
                if len(holders) != 1:
                    raise LayoutError(f"PW{channel} lies in {len(holders)} deep n-wells, not one")
                found["DNW" + channel] = _measure(db.Region(holders[0]), layout.dbu)
    return found


def _measure(region, dbu):
    return region.area() * dbu * dbu, region.perimeter() * dbu


def netlist_wells(path):
    """Area and perimeter of each junction in preamp_wells.spice."""
    found = {}
    pattern = re.compile(r"^XJ(\w+)\s.*\barea=([\d.eE+-]+)\s+perim=([\d.eE+-]+)", re.IGNORECASE)
    for line in open(path):
        if not line.upper().startswith("XJ"):
            continue
        match = pattern.match(line)
        if match is None:
            raise LayoutError(f"cannot read junction line: {line.strip()}")
        found[match.group(1).upper()] = (float(match.group(2)), float(match.group(3)))
    return found


def compare_wells(drawn, listed, tolerance=WELL_TOLERANCE):
    """Lines that differ; a well missing on either side is a difference."""
    errors = []
    for key in sorted(set(drawn) | set(listed)):
        if key not in drawn:
            errors.append(f"{key}: in the netlist, not drawn")
            continue
        if key not in listed:
            errors.append(f"{key}: drawn, not in the netlist")
            continue
        for what, unit, a, b in (("area", "um2", drawn[key][0], listed[key][0]),
                                 ("perimeter", "um", drawn[key][1], listed[key][1])):
            if abs(a - b) > tolerance:
                errors.append(f"{key}: {what} drawn {a:.4f} {unit}, netlist {b:.4f} {unit}")
    return errors


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the drawn preamp pair.")
    sub = parser.add_subparsers(dest="command", required=True)
    check = sub.add_parser("centroids")
    check.add_argument("gds")
    check = sub.add_parser("wells")
    check.add_argument("gds")
    check.add_argument("netlist")
    args = parser.parse_args(argv)

    try:
        layout, top = read_layout(args.gds)
        if args.command == "centroids":
            found = centroids(array_units(layout, top))
            for role in sorted(found):
                count, x, y = found[role]
                print(f"{role:6s} {count:3d} units  centroid {x:9.4f} {y:9.4f} um")
            spread = centroid_spread(found)
            print(f"spread {spread:.4f} um, tolerance {CENTROID_TOLERANCE_UM} um")
            return 0 if spread <= CENTROID_TOLERANCE_UM else 1
        drawn = wells(layout, top)
        for key in sorted(drawn):
            print(f"{key:5s} area {drawn[key][0]:9.4f} um2  perimeter {drawn[key][1]:8.4f} um")
        errors = compare_wells(drawn, netlist_wells(args.netlist))
        for error in errors:
            print(error)
        return 1 if errors else 0
    except (LayoutError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
