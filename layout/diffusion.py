"""Drawn diffusion of each slicer net"""

import sys

import klayout.db as db

from slicer import BUS_X

CONDUCTORS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
LABELS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
CHAIN = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def net_diffusion(gds):
    """{net name: (area in um2, perimeter in um)} of the n diffusion outside the gates, from the drawn shapes."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # source and drain strips: Activ outside the gates and the substrate ties
    activ = l2n.make_polygon_layer(layout.layer(1, 0), "activ")
    gate_poly = l2n.make_polygon_layer(layout.layer(5, 0), "poly")
    tie_implant = l2n.make_polygon_layer(layout.layer(14, 0), "psd")
    strips = (activ - gate_poly) - tie_implant
    l2n.register(strips, "strips")
    contacts = l2n.make_polygon_layer(layout.layer(6, 0), "cont")

    # connect the strips up through the metal stack and name the nets by their labels
    layers = {name: l2n.make_polygon_layer(layout.layer(*pair), name) for name, pair in CONDUCTORS.items()}
    l2n.connect(strips)
    l2n.connect(contacts)
    l2n.connect(strips, contacts)
    l2n.connect(contacts, layers["Metal1"])
    for name in CHAIN:
        l2n.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, pair in LABELS.items():
        texts = l2n.make_text_layer(layout.layer(*pair), name + "_label")
        l2n.connect(layers[name], texts)
    l2n.extract_netlist()

    # name the master outputs where their buses cross the middle of the cell
    box = top.dbbox()
    middle = (box.bottom + box.top) / 2
    names = {}
    for name in ("mp", "mn"):
        net = l2n.probe_net(layers["Metal3"], db.DPoint(BUS_X[name], middle))
        if net is None:
            raise ValueError(f"no Metal3 of {name} at x {BUS_X[name]} um, y {middle:.2f} um")
        names[net.cluster_id] = name

    # sum each named net's strips
    result = {}
    circuit = l2n.netlist().circuit_by_name(top.name)
    for net in circuit.each_net():
        name = names.get(net.cluster_id, net.name)
        if not name:
            continue
        region = l2n.shapes_of_net(net, strips, True)
        if region.is_empty():
            continue
        region.merge()
        dbu = layout.dbu
        result[name] = (region.area() * dbu * dbu, region.perimeter() * dbu)
    return result


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer.gds"
    print(f"reading the drawn diffusion of {gds}")
    for name, (area, perimeter) in sorted(net_diffusion(gds).items()):
        print(f"{name}: {area:.4f} um2, {perimeter:.2f} um")


if __name__ == "__main__":
    main()
