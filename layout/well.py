# ==============================================================================
# well.py    Net trace of the follower's isolated well
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from ring import LAYERS  # noqa: E402

# ------------------------------------------------------------------------------
# layers
# ------------------------------------------------------------------------------
# the drawn layers, and those the ring does not draw that could still join a net
DRAWN = dict(LAYERS, TopVia2=(133, 0), TopMetal2=(134, 0), PolyRes=(128, 0), RES=(24, 0))
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABEL_PURPOSE = 25

EXPECTED = {"n-ring": "vint", "nBuLay": "vint", "p-well": "vring"}


class WellError(Exception):
    pass


def read_top(path):
    if not os.path.isfile(path):
        raise WellError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WellError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WellError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def top_labels(layout, top):
    """Labels of the top cell as (name, metal, point)."""
    labels = []
    for metal in STACK[::2]:
        index = layout.find_layer(DRAWN[metal][0], LABEL_PURPOSE)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.append((shape.text_string, metal, shape.text_pos))
    return labels


def inner_point(polygon):
    """A point inside a polygon, the centroid of one of its trapezoids."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


# ------------------------------------------------------------------------------
# extraction
# ------------------------------------------------------------------------------
def extract(layout, top):
    """Nets of the flattened top cell, connected as in the kit's LVS deck.

    Two connections differ from the kit's deck. The n-well ring's diffusion is
    kept as an n-tap although the isolbox's recognition layer (99/31) covers
    it, and nBuLay is joined to the NWell it overlaps. The deck does neither,
    which leaves the isolbox's nBuLay terminal on a net of its own.
    """
    layout.flatten(top.cell_index(), -1, True)

    # chip extent as a layer
    extent = layout.insert_layer(db.LayerInfo())
    top.shapes(extent).insert(top.bbox())
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in DRAWN.items():
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)

    # wells
    chip = l2n.make_layer(extent, "Chip")
    nwell, nbulay = layers["NWell"], layers["nBuLay"]
    holes = nwell.holes() - nwell
    pwell_iso = nbulay & holes
    substrate = chip - nwell - nbulay.interacting(holes)

    # diffusions and poly
    activ, psd, poly = layers["Activ"], layers["pSD"], layers["GatPoly"]
    resistor = layers["PolyRes"] + layers["RES"]
    nactiv = activ - psd
    pactiv = activ & psd
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv - nwell) - poly
    ndiff = (nactiv - nwell) - poly
    pdiff = (pactiv & nwell) - poly
    poly_wire = poly - resistor

    derived = {"Substrate": substrate, "PWellIso": pwell_iso, "NTap": ntap,
               "PTap": ptap, "NDiff": ndiff, "PDiff": pdiff, "PolyWire": poly_wire}
    for name, region in derived.items():
        l2n.register(region, name)

    # connectivity
    for region in [layers[name] for name in STACK + ["Cont", "NWell", "nBuLay"]] + list(derived.values()):
        l2n.connect(region)
    l2n.connect(nwell, nbulay)
    l2n.connect(nwell, ntap)
    l2n.connect(substrate, ptap)
    l2n.connect(pwell_iso, ptap)
    l2n.connect(ndiff, ptap)
    l2n.connect(pdiff, ntap)
    for lower in (ntap, ptap, ndiff, pdiff, poly_wire):
        l2n.connect(lower, layers["Cont"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])

    l2n.extract_netlist()
    return l2n, layers, pwell_iso


# ------------------------------------------------------------------------------
# well terminals
# ------------------------------------------------------------------------------
def net_key(net):
    return net.circuit().name, net.cluster_id


def well_probes(layers, pwell_iso):
    """Probe points of the follower well's n-ring, nBuLay and p-well."""
    wells = list(pwell_iso.each_merged())
    if len(wells) != 1:
        raise WellError(f"found {len(wells)} isolated p-wells, expected one")
    well = db.Region(wells[0])
    rings = [ring for ring in layers["NWell"].each_merged() if db.Region(ring).interacting(well.sized(1)).count()]
    buried = [area for area in layers["nBuLay"].each_merged() if db.Region(area).interacting(well).count()]
    if len(rings) != 1 or len(buried) != 1:
        raise WellError(f"isolated p-well has {len(rings)} n-well rings and {len(buried)} nBuLay areas, expected one each")
    return {
        "n-ring": (layers["NWell"], inner_point(rings[0])),
        "nBuLay": (layers["nBuLay"], inner_point(buried[0])),
        "p-well": (pwell_iso, inner_point(wells[0])),
    }


def check(path):
    # Labels are read before the extraction flattens the subcells' texts into
    # the top cell.
    layout, top = read_top(path)
    labels = top_labels(layout, top)
    names = {name for name, _, _ in labels}
    for net in sorted(set(EXPECTED.values())):
        if net not in names:
            raise WellError(f"no {net} label on the top cell of {path}")

    l2n, layers, pwell_iso = extract(layout, top)

    # labelled nets
    labelled = {}
    for name, metal, point in labels:
        net = l2n.probe_net(layers[metal], point)
        if net is None:
            raise WellError(f"label {name} is not on {metal}")
        labelled.setdefault(net_key(net), set()).add(name)

    # terminals
    lines, failures = [], []
    for terminal, (region, point) in well_probes(layers, pwell_iso).items():
        net = l2n.probe_net(region, point)
        found = sorted(labelled.get(net_key(net), ())) if net else []
        lines.append(f"well: {terminal} on {' and '.join(found) or 'no labelled net'}")
        if found != [EXPECTED[terminal]]:
            failures.append(f"{terminal} is on {', '.join(found) or 'no labelled net'}, not {EXPECTED[terminal]} alone")
    return lines, failures


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: well.py GDS")
    try:
        lines, failures = check(argv[0])
    except WellError as error:
        sys.exit(f"well: {error}")
    print("\n".join(lines))
    if failures:
        sys.exit(f"well: {failures[0]}")


if __name__ == "__main__":
    main(sys.argv[1:])
