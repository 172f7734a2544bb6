# Routed channel against its case

import pathlib

from .errors import UdsliceError
from .layers import LAYERS
from .router import wire_width


def read_flat(path, holder):
    """A GDS file of one top cell, flattened, with labels of subcells landing in it: (layout, top cell)."""
    import klayout.db as kdb

    path = pathlib.Path(path)
    if path.is_dir():
        raise UdsliceError(f"{path}: is a folder, not a GDS file")
    if not path.is_file():
        raise UdsliceError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UdsliceError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise UdsliceError(f"{path}: holds {len(tops)} top cells; {holder} is one")

    # Flatten first, because cluster ids count from one in every cell
    tops[0].flatten(True)
    return layout, tops[0]


def extract(path):
    """Metal2, Via2 and Metal3 of a GDS file joined again by klayout.db: (extractor, layers, labels)."""
    import klayout.db as kdb

    layout, top = read_flat(path, "a routed channel")

    # Join the metals through their vias
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in ("Metal2", "Via2", "Metal3")}
    for name in layers:
        extractor.connect(layers[name])
    extractor.connect(layers["Metal2"], layers["Via2"])
    extractor.connect(layers["Via2"], layers["Metal3"])
    extractor.extract_netlist()

    # Collect the labels, each with the metal under it
    labels = []
    for metal in ("Metal2", "Metal3"):
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.dtext.transformed(shapes.dtrans())
                labels.append((text.string, metal, (text.x, text.y)))
            shapes.next()
    return extractor, layers, labels


def _probe(extractor, layers, metal, spot):
    import klayout.db as kdb

    net = extractor.probe_net(layers[metal], kdb.DPoint(*spot))
    return None if net is None else net.cluster_id


def compare(case, path, misses=()):
    """Problems found when the routed GDS is joined again and held against the case's pins; empty when it matches."""
    extractor, layers, labels = extract(path)
    channel = case.channel
    inside = wire_width() / 2
    problems = []

    # Find the metal at every pin, where a missed net may have none
    at_pin, members = {}, {}
    for pin in case.pins:
        y = channel.y1 - inside if pin.edge == "top" else channel.y0 + inside
        cluster = _probe(extractor, layers, pin.layer, (pin.x, y))
        where = f"the {pin.edge} edge at x = {pin.x:g} um"
        if cluster is None:
            if pin.net not in misses:
                problems.append(f"net {pin.net}: no {pin.layer} at its pin on {where}")
            continue
        at_pin[pin] = cluster
        members.setdefault(cluster, set()).add(pin.net)

    # Nets that touch
    for cluster, nets in members.items():
        if len(nets) > 1:
            problems.append(f"nets {' and '.join(sorted(nets))} touch")

    # Nets that fall apart
    for net, pins in sorted(case.nets().items()):
        if net in misses:
            continue
        pieces = {at_pin[pin] for pin in pins if pin in at_pin}
        if len(pieces) > 1:
            problems.append(f"net {net} is open: its {len(pins)} pins lie on {len(pieces)} separate pieces of metal")

    # Labels against the nets that they name
    named = {}
    for text, metal, spot in labels:
        cluster = _probe(extractor, layers, metal, spot)
        place = f"at x = {spot[0]:g}, y = {spot[1]:g} um"
        if cluster is None:
            problems.append(f"label {text} {place} is on no {metal}")
            continue
        named.setdefault(cluster, set()).add(text)
        owners = members.get(cluster, set())
        if owners and text not in owners:
            problems.append(f"label {text} {place} lies on net {', '.join(sorted(owners))}")
        if not owners:
            problems.append(f"label {text} {place} lies on metal that reaches no pin")
    for pin, cluster in sorted(at_pin.items(), key=lambda item: (item[0].net, item[0].edge, item[0].x)):
        if pin.net not in named.get(cluster, set()):
            problems.append(f"net {pin.net}: no label {pin.net} on the metal of its pin on the {pin.edge} edge at x = {pin.x:g} um")

    # Metal that reaches no pin
    for net in extractor.netlist().top_circuit().each_net():
        if net.cluster_id in members:
            continue
        for name, layer in layers.items():
            found = extractor.shapes_of_net(net, layer, True)
            if not found.is_empty():
                spot = found.bbox().center()
                problems.append(f"{name} at x = {spot.x * extractor.internal_layout().dbu:g}, "
                                f"y = {spot.y * extractor.internal_layout().dbu:g} um reaches no pin")
                break
    return problems
