"""guard-ring check: every shape of net sum on diff, tap, poly, li1 and met1
lies in the hole of one closed ring of tap, li1 and met1 on vss

usage: guard_ring.py GDS [CELL]; prints a line for each failure and exits 1
"""
import sys

import klayout.db as db

# sky130 GDS layers (drawing, and the purposes that carry labels)
DRAWN = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
NEEDED = ["diff", "tap", "poly", "li1", "met1"]
LABELLED = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_PURPOSES = (5, 16)
SIGNAL = "sum"
GROUND = "vss"


class Failure(Exception):
    pass


def read(path, cell):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failure(f"cannot read {path}: {error}".splitlines()[0])
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise Failure(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Failure(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def regions(layout, top):
    found = {}
    for name, (number, datatype) in DRAWN.items():
        index = layout.find_layer(number, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if name in NEEDED and shapes.is_empty():
            raise Failure(f"layer {name} ({number}/{datatype}) is missing")
        found[name] = shapes
    return found


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in DRAWN.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        layers[name] = l2n.make_polygon_layer(index, name)
    # diffusion under a gate is channel, not wire; a via over capm reaches the
    # top plate and not the bottom plate on met3
    sd = layers["diff"] - layers["poly"]
    via3_plate = layers["via3"] & layers["capm"]
    via3_plain = layers["via3"] - layers["capm"]
    for name, layer in (("sd", sd), ("via3_plate", via3_plate), ("via3_plain", via3_plain)):
        l2n.register(layer, name)
    chain = [
        (sd, layers["licon"]), (layers["tap"], layers["licon"]), (layers["poly"], layers["licon"]),
        (layers["licon"], layers["li1"]), (layers["li1"], layers["mcon"]), (layers["mcon"], layers["met1"]),
        (layers["met1"], layers["via"]), (layers["via"], layers["met2"]), (layers["met2"], layers["via2"]),
        (layers["via2"], layers["met3"]), (layers["met3"], via3_plain), (via3_plain, layers["met4"]),
        (layers["capm"], via3_plate), (via3_plate, layers["met4"]), (layers["met4"], layers["via4"]),
        (layers["via4"], layers["met5"]),
    ]
    for layer in [sd] + [layers[name] for name in DRAWN if name != "diff"]:
        l2n.connect(layer)
    for a, b in chain:
        l2n.connect(a, b)
    for name, number in LABELLED.items():
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is not None:
                text = l2n.make_text_layer(index, f"{name}_{purpose}")
                l2n.connect(layers[name], text)
    l2n.extract_netlist()
    layers["sd"] = sd
    return l2n, layers


def net_named(l2n, top, name):
    # the cells' own labels come up with the flattening, so a net may carry
    # several names, joined by commas
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = [net for net in circuit.each_net() if name in (net.name or "").split(",")] if circuit else []
    if not nets:
        raise Failure(f"no label '{name}' on metal, so net {name} can't be traced")
    if len(nets) > 1:
        raise Failure(f"labels '{name}' stand on {len(nets)} nets that are not joined")
    return nets[0]


def shapes_of(l2n, net, layer):
    return l2n.shapes_of_net(net, layer, True)


def check(path, cell=None):
    layout, top = read(path, cell)
    drawn = regions(layout, top)
    l2n, layers = extract(layout, top)
    signal = net_named(l2n, top, SIGNAL)

    judged = db.Region()
    for name in ("sd", "tap", "poly", "li1", "met1"):
        judged += shapes_of(l2n, signal, layers[name])
    if judged.is_empty():
        raise Failure(f"net {SIGNAL} has no shape on diff, tap, poly, li1 or met1")

    # closed rings are the polygons of tap, li1 and met1 together that hold a hole
    rings = (drawn["tap"] & drawn["li1"] & drawn["met1"]).merged()
    around = []
    for ring in rings.each():
        if ring.holes() == 0:
            continue
        inside = db.Region()
        for hole in range(ring.holes()):
            inside.insert(db.Polygon(list(ring.each_point_hole(hole))))
        if not (judged & inside).is_empty():
            around.append((ring, inside))
    if not around:
        box = judged.bbox()
        near = [ring for ring in rings.each()
                if ring.bbox().contains(box.p1) and ring.bbox().contains(box.p2)]
        if near:
            raise Failure(f"the ring round net {SIGNAL} has a gap: tap, li1 and met1 do not close round it")
        raise Failure(f"no ring of tap, li1 and met1 surrounds net {SIGNAL}")
    if len(around) > 1:
        raise Failure(f"net {SIGNAL} lies in the holes of {len(around)} rings, not one")
    ring, inside = around[0]

    point = next(ring.each_point_hull())
    probe = l2n.probe_net(layers["met1"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    names = (probe.name or "").split(",") if probe is not None else []
    if GROUND not in names:
        name = probe.expanded_name() if probe is not None else "no net"
        raise Failure(f"the ring round net {SIGNAL} is on {name}, not {GROUND}")

    outside = judged - inside
    if not outside.is_empty():
        where = outside.bbox().center()
        raise Failure(f"{outside.count()} shapes of net {SIGNAL} lie outside the ring, "
                      f"the first near ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f}) um")
    return judged.count()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: guard_ring.py GDS [CELL]")
        return 2
    try:
        count = check(argv[1], argv[2] if len(argv) == 3 else None)
    except Failure as failure:
        print(f"guard ring: FAIL: {failure}")
        return 1
    except Exception as error:
        print(f"guard ring: FAIL: the check stopped: {type(error).__name__}: {error}")
        return 1
    print(f"guard ring: PASS: {count} shapes of net {SIGNAL} inside one closed ring on {GROUND}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
