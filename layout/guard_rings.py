import argparse
import os
import sys

import klayout.db as db

# KIT LAYERS
DRAWN = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}
REQUIRED = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1")
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
LABEL_PURPOSES = (0, 1, 2, 25)  # drawing, label, pin, text

# Device islands closer than this are one group. A tap bar between two
# islands needs 0.57 um (Act.a 0.15 plus Act.b 0.21 on each side), so islands
# any closer must share a ring anyway.
JOIN_UM = 0.56

KINDS = {
    "nmos": {"tap": "ptap", "ring": "p+", "net": "vss"},
    "pmos": {"tap": "ntap", "ring": "n+", "net": "vdd"},
}


class CheckError(Exception):
    pass


# INPUT
def load(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    return layout


def pick_cell(layout, name, path):
    tops = [cell.name for cell in layout.top_cells()]
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell {name} in {path} (top cells: {', '.join(tops) or 'none'})")
        return cell
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}), so --cell is needed")
    return layout.cell(tops[0])


def file_layers(layout):
    numbers = sorted((info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes()))
    return ", ".join(f"{layer}/{datatype}" for layer, datatype in numbers) or "none"


def read_layers(layout, cell, path):
    regions = {}
    for name, (layer, datatype) in DRAWN.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            if name in REQUIRED:
                raise CheckError(f"{path} has no layer {name} ({layer}/{datatype}); "
                                 f"its layers are {file_layers(layout)}")
            regions[name] = db.Region()
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if name in REQUIRED and region.is_empty():
            raise CheckError(f"cell {cell.name} has no shapes on {name} ({layer}/{datatype})")
        regions[name] = region.merged()
    return regions


def read_labels(layout, cell):
    labels = []
    for metal in METALS:
        number = DRAWN[metal][0]
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                labels.append((text.string, metal, spot))
    return labels


# CONNECTIVITY
class Conductors:
    def __init__(self, layers, labels):
        self.layers = layers
        self.labels = labels
        self.links = [("ptap", "Cont"), ("ntap", "Cont")] + list(zip(STACK, STACK[1:]))

    def flood(self, layer, seed):
        net = {name: db.Region() for name in self.layers}
        net[layer] = self.layers[layer].interacting(seed)
        grown = True
        while grown:
            grown = False
            for first, second in self.links:
                for source, target in ((first, second), (second, first)):
                    if net[source].is_empty():
                        continue
                    # A layer reached from both sides keeps what each side found
                    reached = (net[target] + self.layers[target].interacting(net[source])).merged()
                    if reached.area() > net[target].area():
                        net[target] = reached
                        grown = True
        return net

    def names(self, net):
        return sorted({name for name, metal, spot in self.labels if not net[metal].interacting(spot).is_empty()})


# RINGS
class Ring:
    def __init__(self, outline, holes, pieces):
        self.box = outline.bbox()
        self.area = self.box.area()
        self.holes = [db.Region(hole) for hole in holes.each()]
        self.pieces = pieces
        self.nets = None

    def surrounds(self, group):
        return any((group - hole).is_empty() for hole in self.holes)


def close_gaps(taps, gap):
    if gap == 0:
        return taps.merged()

    # Closing is done on a doubled grid so that an odd gap in database units
    # still closes at exactly its own width and no wider. Square corners
    # (mode 5) leave the ring as drawn away from its gaps.
    doubled = taps.transformed(db.ICplxTrans(2.0))
    closed = doubled.sized(gap, gap, 5).merged().sized(-gap, -gap, 5)
    return closed.transformed(db.ICplxTrans(0.5)).merged()


def find_rings(taps, gap):
    rings = []
    for polygon in close_gaps(taps, gap).each():
        if polygon.holes() == 0:
            continue
        outline = db.Region(polygon)
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        rings.append(Ring(outline, hull - outline, taps.interacting(outline)))
    return rings


# GROUPS
def find_groups(layers, dbu):
    activ, poly, psd, nwell = (layers[name] for name in ("Activ", "GatPoly", "pSD", "NWell"))
    gates = poly & activ
    bodies = {
        "nmos": (activ - psd - nwell, gates - nwell),
        "pmos": (activ & psd & nwell, gates & nwell),
    }
    reach = int(round(JOIN_UM / dbu / 2))
    groups = []
    for kind, (diffusion, kind_gates) in bodies.items():
        body = (diffusion.interacting(kind_gates) + kind_gates).merged()
        for blob in body.sized(reach).merged().each():
            group = body.interacting(db.Region(blob))
            groups.append((kind, group))
    groups.sort(key=lambda item: (item[0], item[1].bbox().bottom, item[1].bbox().left))
    return groups


# REPORT
def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check_group(kind, group, rings, taps, conductors, gap_um, dbu):
    wanted = KINDS[kind]["net"]
    ring_name = KINDS[kind]["ring"]
    around = [ring for ring in rings if ring.surrounds(group)]
    if not around:
        spans = [piece.bbox() for piece in taps.each() if group.bbox().inside(piece.bbox())]
        if spans:
            best = min(spans, key=lambda box: box.area())
            return False, (f"no ring ({ring_name} tap {box_text(best, dbu)} spans it "
                           f"but does not close around it within {gap_um:g} um)")
        return False, "no ring"

    for ring in around:
        if ring.nets is None:
            ring.nets = conductors.names(conductors.flood(KINDS[kind]["tap"], ring.pieces))
    tied = [ring for ring in around if wanted in ring.nets]
    if tied:
        ring = min(tied, key=lambda item: item.area)
        return True, f"{ring_name} ring {box_text(ring.box, dbu)} on {wanted}"
    ring = min(around, key=lambda item: item.area)
    nets = ", ".join(ring.nets) or "no labelled net"
    return False, f"{ring_name} ring {box_text(ring.box, dbu)} on {nets}, not {wanted}"


def run(path, cell_name, gap_um):
    if gap_um < 0:
        raise CheckError(f"--gap-um must not be negative, not {gap_um:g}")
    layout = load(path)
    cell = pick_cell(layout, cell_name, path)
    dbu = layout.dbu
    layers = read_layers(layout, cell, path)

    activ, poly, psd, nwell = (layers[name] for name in ("Activ", "GatPoly", "pSD", "NWell"))
    layers["ptap"] = ((activ & psd) - nwell - poly).merged()
    layers["ntap"] = ((activ & nwell) - psd - poly).merged()

    groups = find_groups(layers, dbu)
    if not groups:
        raise CheckError(f"cell {cell.name} has no transistor (no GatPoly over Activ)")

    gap = int(round(gap_um / dbu))
    rings = {kind: find_rings(layers[KINDS[kind]["tap"]], gap) for kind in KINDS}
    conductors = Conductors(layers, read_labels(layout, cell))

    failures = 0
    for kind, group in groups:
        passed, finding = check_group(kind, group, rings[kind], layers[KINDS[kind]["tap"]],
                                      conductors, gap_um, dbu)
        failures += not passed
        print(f"{kind}  {box_text(group.bbox(), dbu)}  {finding}  {'PASS' if passed else 'FAIL'}")

    print(f"summary: {cell.name}, {len(groups)} groups, {len(groups) - failures} PASS, {failures} FAIL")
    return failures == 0


def main():
    parser = argparse.ArgumentParser(description="Check the guard ring around every transistor group of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--gap-um", type=float, default=0.0, help="widest gap allowed in a ring, in um")
    args = parser.parse_args()
    try:
        passed = run(args.gds, args.cell, args.gap_um)
    except CheckError as error:
        print(f"guard_rings: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
