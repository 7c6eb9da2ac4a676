# Guard-ring check: one closed, contacted p+ tap ring labelled VSS around every MIM and transistor
import os
import sys

import klayout.db as db

CONTACT_PITCH = 2.0

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
LABEL_LAYERS = [(8, 25), (8, 2)]
RING_NET = "VSS"


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        header = stream.read(4)
    # GDS starts with a HEADER record; other formats KLayout would read are refused here
    if header != b"\x00\x06\x00\x02":
        raise CheckError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise CheckError(f"{path}: {reason}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def flat_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def hole_region(ring):
    holes = db.Region()
    for hole in range(ring.holes()):
        holes.insert(db.Polygon(list(ring.each_point_hole(hole))))
    holes.merge()
    return holes


def um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def point_text(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def enclosure(targets, holes):
    inside = []
    outside = []
    for kind, polygon, where in targets:
        if (db.Region(polygon) - holes).is_empty():
            inside.append((kind, polygon, where))
        else:
            outside.append((kind, polygon, where))
    return inside, outside


def longest_stretch(ring, contacts):
    """Longest stretch of each inner ring edge that no Cont on the ring covers.

    Every Cont on the ring strip behind an inner edge is projected square onto
    that edge; the uncovered stretches include the ends of the edge.
    """
    ring_region = db.Region(ring)
    reach = ring.bbox().width() + ring.bbox().height()
    worst = (0.0, None)
    for hole in range(ring.holes()):
        for edge in ring.each_edge(hole + 1):
            length = edge.length()
            if length == 0:
                continue
            ux = edge.dx() / length
            uy = edge.dy() / length
            nx, ny = uy, -ux
            mid_x = (edge.p1.x + edge.p2.x) / 2
            mid_y = (edge.p1.y + edge.p2.y) / 2
            if not ring.inside(db.Point(round(mid_x + 2 * nx), round(mid_y + 2 * ny))):
                nx, ny = -nx, -ny

            def band(depth):
                return db.Region(db.Polygon([
                    edge.p1, edge.p2,
                    db.Point(round(edge.p2.x + depth * nx), round(edge.p2.y + depth * ny)),
                    db.Point(round(edge.p1.x + depth * nx), round(edge.p1.y + depth * ny))]))

            strip = (band(reach) & ring_region).overlapping(band(2))
            covers = []
            for piece in (contacts & strip).each():
                along = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy
                         for point in piece.each_point_hull()]
                covers.append((max(min(along), 0.0), min(max(along), length)))
            covers.sort()

            position = 0.0
            for start, end in covers + [(length, length)]:
                if start - position > worst[0]:
                    middle = (start + position) / 2
                    worst = (start - position,
                             (edge.p1.x + middle * ux, edge.p1.y + middle * uy))
                position = max(position, end)
    return worst


def check(path, cell_name):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    cont = flat_region(layout, cell, CONT)
    metal1 = flat_region(layout, cell, METAL1)
    gatpoly = flat_region(layout, cell, GATPOLY)
    mim = flat_region(layout, cell, MIM)

    # what the ring must hold
    targets = []
    for polygon in activ.overlapping(gatpoly).each():
        gate = (db.Region(polygon) & gatpoly).bbox().center()
        targets.append(("transistor active", polygon, f"with gate at {point_text(gate.x, gate.y, dbu)}"))
    for polygon in mim.each():
        box = polygon.bbox()
        targets.append(("MIM", polygon,
                        f"at {point_text(box.left, box.bottom, dbu)} to {point_text(box.right, box.top, dbu)}"))
    if not targets:
        return False, "no MIM or transistor active in the cell"

    # ring candidates
    ptap = (activ & psd) - nwell
    ptap.merge()
    core = ptap & metal1
    core.merge()
    rings = [polygon for polygon in core.each() if polygon.holes() > 0]
    if not rings:
        if any(polygon.holes() > 0 for polygon in ptap.each()):
            return False, "Metal1 over the p+ ring is not closed"
        return False, "no closed p+ ring (Activ and pSD outside NWell)"

    # the ring holding the most targets, then the largest
    best = None
    for ring in rings:
        inside, outside = enclosure(targets, hole_region(ring))
        rank = (len(inside), ring.area())
        if best is None or rank > best[0]:
            best = (rank, ring, inside, outside)
    _, ring, inside, outside = best

    reasons = []
    for kind, _, where in outside:
        reasons.append(f"{kind} {where} is not inside the ring hole")

    contacts = cont & db.Region(ring)
    stretch, where = longest_stretch(ring, contacts)
    if stretch > CONTACT_PITCH / dbu + 1e-6:
        reasons.append(f"ring without Cont over {um(stretch, dbu)} um at "
                       f"{point_text(where[0], where[1], dbu)}, more than {CONTACT_PITCH} um")

    ring_metal = metal1.overlapping(db.Region(ring))
    labelled = False
    for layer in LABEL_LAYERS:
        for text in flat_texts(layout, cell, layer):
            if text.string != RING_NET:
                continue
            point = db.Point(text.x, text.y)
            if any(polygon.inside(point) for polygon in ring_metal.each()):
                labelled = True
    if not labelled:
        reasons.append(f"no {RING_NET} label on the ring Metal1")

    if reasons:
        return False, "; ".join(reasons)

    box = ring.bbox()
    transistors = sum(1 for kind, _, _ in inside if kind == "transistor active")
    mims = len(inside) - transistors
    return True, (f"ring {um(box.width(), dbu)} x {um(box.height(), dbu)} um around "
                  f"{mims} MIM and {transistors} transistor actives, "
                  f"longest stretch without Cont {um(stretch, dbu)} um, {RING_NET} label")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise CheckError("usage: guard_ring.py GDS [CELL]")
    path = arguments[0]
    cell_name = arguments[1] if len(arguments) == 2 else "lfc_integrator"
    passed, message = check(path, cell_name)
    if passed:
        return 0, f"guard ring {cell_name}: pass ({message})"
    return 1, f"guard ring {cell_name}: fail: {message}"


if __name__ == "__main__":
    try:
        code, line = main(sys.argv[1:])
    except Exception as error:
        code, line = 2, f"guard ring: error: {error}"
    print(line, flush=True)
    sys.exit(code)
