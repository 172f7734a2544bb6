# Rail and strap check

import dataclasses

from .connectivity import read_flat
from .errors import UdsliceError
from .layers import LAYERS
from .pitch import PITCH

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
SUPPLIES = {"VDD", "VSS", "VDDQ"}


@dataclasses.dataclass(frozen=True)
class RowSpan:
    x0: float
    x1: float
    y0: float


def slice_rows(width):
    return [RowSpan(0.0, width, 0.0)]


@dataclasses.dataclass(frozen=True)
class Finding:
    net: str
    layer: str
    band: str
    place: tuple

    def __str__(self):
        x0, y0, x1, y1 = self.place
        return f"{self.net}: {self.layer} in the {self.band}, from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) um"


def _extract(layout, top, cuts=None):
    """Metal1 to Metal4 joined through their vias, less any cut regions: (extractor, layers, labels by cluster)."""
    import klayout.db as kdb

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in STACK:
        layers[name] = extractor.make_layer(layout.layer(*LAYERS[name]), name)
        if cuts and name in cuts:
            layers[name] = layers[name] - cuts[name]
            extractor.register(layers[name], f"{name}.cut")
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[STACK[-1]])
    extractor.extract_netlist()

    # Name the nets from the labels over their metal
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            continue
        for text in top.shapes(index).each(kdb.Shapes.STexts):
            net = extractor.probe_net(layers[metal], kdb.DPoint(text.dtext.x, text.dtext.y))
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(text.dtext.string)
    return extractor, layers, labels


def _drawn(region):
    """The region's shapes as drawn, since by default klayout merges them before selecting any."""
    region.merged_semantics = False
    return region


def check(path, rows, pitch=PITCH):
    """Every signal shape on a rail band or the strap track of the given rows, as findings; empty when clean."""
    import klayout.db as kdb

    if not rows:
        raise UdsliceError(f"{path}: no rows to check")
    layout, top = read_flat(path, "a layout for the rail check")
    dbu = layout.dbu

    def region(x0, y0, x1, y1):
        return kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(dbu))

    # Gather the bands, merging those that neighbouring rows share
    bands, lines = {}, []
    for row in rows:
        rail, strap = pitch.rail_width / 2, pitch.strap_width / 2
        for layer, y, half in (("Metal1", row.y0, rail), ("Metal1", row.y0 + pitch.height, rail), ("Metal3", row.y0 + pitch.strap_y, strap)):
            key = (layer, round(y, 4))
            bands[key] = bands.get(key, kdb.Region()) + region(row.x0, y - half, row.x1, y + half)
            if layer == "Metal1":
                lines.append((key, row, region(row.x0, y - dbu, row.x1, y + dbu)))
    cuts = {layer: sum((band for (name, _), band in bands.items() if name == layer), kdb.Region()) for layer in ("Metal1", "Metal3")}

    # Take the Metal1 on the rails' centre lines flat once, because every boolean on the deep layer costs tens of ms
    extractor, layers, labels = _extract(layout, top)
    on_lines = kdb.Region(list((layers["Metal1"] & sum((line for _, _, line in lines), kdb.Region())).each()))

    # Refuse a row whose rail band holds no rail, because nothing there could be judged
    names = {key: f"VDDQ strap track at y = {key[1]:g} um" for key in bands}
    for key, row, line in lines:
        rails = list((on_lines & line).each())
        if not rails:
            raise UdsliceError(f"{path}: no Metal1 rail in the band at y = {key[1]:g} um from x = {row.x0:g} to {row.x1:g} um")

        # Name the band from the supply labels on its rail
        nets = [extractor.probe_net(layers["Metal1"], piece.bbox().center().to_dtype(dbu)) for piece in rails]
        found = set().union(*(labels.get(net.cluster_id, set()) for net in nets if net)) & {"VDD", "VSS"}
        names[key] = f"{found.pop() if len(found) == 1 else 'Metal1'} rail band at y = {key[1]:g} um"

    # Join again with the bands cut out, to tell a signal's own shapes from the rail's
    cut_extractor, cut_layers, cut_labels = _extract(layout, top, cuts)

    findings = []
    for net in extractor.netlist().top_circuit().each_net():
        given = labels.get(net.cluster_id, set())
        signals, shorts = sorted(given - SUPPLIES), sorted(given & SUPPLIES)
        if given and not signals:
            continue
        shapes = {layer: _drawn(extractor.shapes_of_net(net, layers[layer], True)) for layer in cuts}
        if all(shapes[layer].overlapping(cuts[layer]).is_empty() for layer in cuts):
            continue

        # Find the signal's own metal outside the bands
        reach = {layer: kdb.Region() for layer in cuts}
        for other in cut_extractor.netlist().top_circuit().each_net() if shorts else []:
            if cut_labels.get(other.cluster_id, set()) & set(signals):
                for layer in reach:
                    reach[layer] += cut_extractor.shapes_of_net(other, cut_layers[layer], True)

        hit = [(key, band) for key, band in sorted(bands.items()) if not shapes[key[0]].overlapping(band).is_empty()]
        intruders = {}
        for (layer, y), band in hit if shorts else []:
            found = _drawn(shapes[layer].interacting(band)).overlapping(reach[layer])
            if not found.is_empty():
                intruders[layer, y] = found

        # Place a short at each drawn shape that joins a band to the signal's own metal, or at all its metal in the bands when none does
        for (layer, y), band in hit:
            if intruders:
                places = [shape.bbox() & band.bbox() for shape in intruders.get((layer, y), kdb.Region()).each()]
            else:
                pieces = list((shapes[layer] & band).merged().each())
                places = [piece.bbox() for piece in pieces]
                point = next(pieces[0].each_point_hull()).to_dtype(dbu)

            name = ", ".join(signals) or f"unlabelled net at ({point.x:g}, {point.y:g}) um"
            name += f" shorted to {', '.join(shorts)}" if shorts else ""
            for place in places:
                place = place.to_dtype(dbu)
                place = tuple(round(value, 4) for value in (place.left, place.bottom, place.right, place.top))
                findings.append(Finding(name, layer, names[layer, y], place))
    return sorted(findings, key=lambda finding: (finding.layer, finding.place[1], finding.place[0], finding.net))


def report(path, findings):
    if not findings:
        return [f"{path}: no signal on a rail band or the strap track"]
    count = f"{len(findings)} signal shape{'s' * (len(findings) > 1)}"
    return [f"{path}: {count} on a rail band or the strap track"] + [f"  {finding}" for finding in findings]
