# Generates the guard-ring test cases for checks/guard_ring.py from build/gds/lfc_integrator.gds
import os
import shutil
import sys

import klayout.db as db

SOURCE = os.path.join("build", "gds", "lfc_integrator.gds")
OUTPUT = os.path.join("build", "tests", "guard_ring")
CELL = "lfc_integrator"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
LABEL_LAYERS = [(8, 25), (8, 2)]
RING_LAYERS = [ACTIV, PSD, CONT, METAL1]

# lengths in database units (1 nm)
GAP = 10
STEP_OUT = 100
PSD_OVERHANG = 30
CONT_SIZE = 160
CONT_PITCH = 340
CONT_END = 220
MARGIN = 50


class Case:
    def __init__(self, source):
        self.layout = db.Layout()
        self.layout.read(source)
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise RuntimeError(f"{source}: database unit {self.layout.dbu} um, the cases are drawn in nm")
        self.top = self.layout.cell(CELL)
        if self.top is None:
            raise RuntimeError(f"{source} has no cell {CELL}")

        # tap ring: the only Activ drawn in the top cell
        activ = db.Region(self.top.shapes(self.index(ACTIV)))
        activ.merge()
        rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
        if len(rings) != 1:
            raise RuntimeError(f"{source}: expected one Activ ring in {CELL}, found {len(rings)}")
        self.outer = rings[0].bbox()
        self.inner = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
        self.width = self.inner.left - self.outer.left

    def index(self, layer):
        return self.layout.layer(*layer)

    def region(self, layer):
        return db.Region(self.top.shapes(self.index(layer)))

    def flat(self, layer):
        region = db.Region(self.top.begin_shapes_rec(self.index(layer)))
        region.merge()
        return region

    def replace(self, layer, region):
        shapes = self.top.shapes(self.index(layer))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        for text in texts:
            shapes.insert(text)
        shapes.insert(region)

    def cut(self, layers, region):
        for layer in layers:
            self.replace(layer, self.region(layer) - region)

    def footprint(self):
        return (db.Region(self.outer.enlarged(MARGIN, MARGIN))
                - db.Region(self.inner.enlarged(-MARGIN, -MARGIN)))

    def east_column(self):
        return (self.inner.right + self.outer.right) // 2

    def east_slot(self, y0, y1):
        return db.Box(self.inner.right - MARGIN, y0, self.outer.right + MARGIN, y1)

    def contact_window(self, bottom, length):
        # Cont squares bound a stretch of exactly length on the east side
        window = self.east_slot(bottom - 300, bottom + length + 300)
        contacts = self.region(CONT).not_interacting(db.Region(window))
        x = self.east_column()
        contacts.insert(db.Box(x - CONT_SIZE // 2, bottom - CONT_SIZE, x + CONT_SIZE // 2, bottom))
        contacts.insert(db.Box(x - CONT_SIZE // 2, bottom + length,
                               x + CONT_SIZE // 2, bottom + length + CONT_SIZE))
        self.replace(CONT, contacts)

    def labels(self, move_to=None):
        for layer in LABEL_LAYERS:
            shapes = self.top.shapes(self.index(layer))
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                if shape.text.string == "VSS":
                    shapes.erase(shape)
        if move_to is not None:
            self.top.shapes(self.index(LABEL_LAYERS[0])).insert(db.Text("VSS", db.Trans(move_to)))

    def write(self, path):
        self.layout.write(path)


def contact_row(start, end, fixed, horizontal, keep_clear):
    squares = db.Region()
    position = start + CONT_END
    while position + CONT_SIZE <= end - CONT_END:
        if horizontal:
            square = db.Box(position, fixed - CONT_SIZE // 2, position + CONT_SIZE, fixed + CONT_SIZE // 2)
        else:
            square = db.Box(fixed - CONT_SIZE // 2, position, fixed + CONT_SIZE // 2, position + CONT_SIZE)
        if db.Region(square).interacting(keep_clear).is_empty():
            squares.insert(square)
            keep_clear = keep_clear + db.Region(square).sized(CONT_PITCH - CONT_SIZE)
        position += CONT_PITCH
    return squares


def move_east_side(case, overlap):
    """Pull the east side in until it overlaps the NMOS active by overlap.

    A straight side would cross the PMOS n-well, which opens the p+ ring, so the
    side is moved in only below the well and jogs back out to the old side above
    the NMOS. A negative overlap leaves that much clearance.
    """
    nwell = case.flat(NWELL)
    actives = case.flat(ACTIV).overlapping(case.flat(GATPOLY)).not_interacting(nwell)
    if actives.count() != 1:
        raise RuntimeError(f"expected one NMOS active, found {actives.count()}")
    active = actives.bbox()
    well_bottom = min(polygon.bbox().bottom for polygon in nwell.each()
                      if polygon.bbox().bottom > active.top)

    inside = active.right - overlap
    outside = inside + case.width
    jog = ((active.top + well_bottom) // 2 - case.width // 2) // 5 * 5
    side = db.Box(inside, case.outer.bottom, outside, jog + case.width)
    step = db.Box(inside, jog, case.outer.right, jog + case.width)
    clip = db.Region(db.Box(outside, case.outer.bottom - MARGIN, case.outer.right + MARGIN, jog))
    new = db.Region(side) + db.Region(step)

    case.replace(ACTIV, case.region(ACTIV) - clip + new)
    case.replace(METAL1, case.region(METAL1) - clip + new)
    case.replace(PSD, case.region(PSD) - clip + new.sized(PSD_OVERHANG))

    contacts = case.region(CONT).not_interacting(clip)
    keep_clear = contacts.sized(CONT_PITCH - CONT_SIZE)
    column = contact_row(side.bottom, side.top, (side.left + side.right) // 2, False, keep_clear)
    keep_clear = keep_clear + column.sized(CONT_PITCH - CONT_SIZE)
    row = contact_row(step.left, case.inner.right, (step.bottom + step.top) // 2, True, keep_clear)
    case.replace(CONT, contacts + column + row)


def generate(source, output):
    os.makedirs(output, exist_ok=True)

    def path(name):
        return os.path.join(output, name + ".gds")

    shutil.copyfile(source, path("clean"))

    case = Case(source)
    middle = (case.outer.bottom + case.outer.top) // 2
    case.cut(RING_LAYERS, case.footprint())
    case.write(path("ring_deleted"))

    # 0.01 um slots across the middle of the east side
    for name, layers in [("ring_gap", RING_LAYERS), ("activ_gap", [ACTIV]),
                         ("psd_gap", [PSD]), ("metal_gap", [METAL1])]:
        case = Case(source)
        case.cut(layers, db.Region(case.east_slot(middle, middle + GAP)))
        case.write(path(name))

    case = Case(source)
    case.top.shapes(case.index(NWELL)).insert(case.east_slot(middle, middle + GAP))
    case.write(path("nwell_cut"))

    for name, overlap in [("switch_out", STEP_OUT), ("switch_in", -STEP_OUT)]:
        case = Case(source)
        move_east_side(case, overlap)
        case.write(path(name))

    # an empty ring beside the guard ring, first and last in scan order
    for name, corner in [("extra_ring_before", "lower left"), ("extra_ring_after", "upper right")]:
        case = Case(source)
        if corner == "lower left":
            box = db.Box(case.outer.left - 5000, case.outer.bottom, case.outer.left - 2000, case.outer.bottom + 3000)
        else:
            box = db.Box(case.outer.right + 2000, case.outer.top - 3000, case.outer.right + 5000, case.outer.top)
        ring = db.Region(box) - db.Region(box.enlarged(-case.width, -case.width))
        for layer, region in [(ACTIV, ring), (METAL1, ring), (PSD, ring.sized(PSD_OVERHANG))]:
            case.replace(layer, case.region(layer) + region)
        case.write(path(name))

    case = Case(source)
    box = db.Box(case.inner.left - STEP_OUT, middle - 1000, case.inner.left + 1900, middle + 1000)
    case.top.shapes(case.index(MIM)).insert(box)
    case.write(path("mim_out"))

    # stretches without Cont on the east side, limit 2 um
    for name, stretches in [("contact_gap", [(-10000, 2010)]),
                            ("contact_gap_limit", [(-10000, 2000)]),
                            ("contact_gaps_up", [(-10000, 2010), (10000, 2500)]),
                            ("contact_gaps_down", [(-10000, 2500), (10000, 2010)])]:
        case = Case(source)
        for bottom, length in stretches:
            case.contact_window(bottom, length)
        case.write(path(name))

    case = Case(source)
    case.labels()
    case.write(path("no_label"))

    case = Case(source)
    case.labels(db.Point((case.outer.left + case.outer.right) // 2, case.inner.bottom + GAP))
    case.write(path("label_off"))

    write_expected(source, output)

    with open(path("garbled"), "wb") as stream:
        stream.write(b"guard ring case garbled: these bytes are no GDS stream\n" + bytes(range(256)) * 4)

    with open(source, "rb") as stream:
        head = stream.read(1000)
    with open(path("truncated"), "wb") as stream:
        stream.write(head)


def text(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def point(x, y, dbu):
    return f"({text(x, dbu)}, {text(y, dbu)})"


def write_expected(source, output):
    """Places and sizes that the check must report for the cases, from the layout itself."""
    case = Case(source)
    dbu = case.layout.dbu
    nwell = case.flat(NWELL)
    active = case.flat(ACTIV).overlapping(case.flat(GATPOLY)).not_interacting(nwell)
    gate = (active & case.flat(GATPOLY)).bbox().center()
    middle = (case.outer.bottom + case.outer.top) // 2
    mim = db.Box(case.inner.left - STEP_OUT, middle - 1000, case.inner.left + 1900, middle + 1000)
    x = case.inner.right
    expected = {
        "switch_out": f"with gate at {point(gate.x, gate.y, dbu)}",
        "mim_out": f"at {point(mim.left, mim.bottom, dbu)} to {point(mim.right, mim.top, dbu)}",
        "ring": f"ring {text(case.outer.width(), dbu)} x {text(case.outer.height(), dbu)} um",
        "gap_up": f"over 2.5 um at {point(x, 10000 + 1250, dbu)}",
        "gap_down": f"over 2.5 um at {point(x, -10000 + 1250, dbu)}",
    }
    with open(os.path.join(output, "expected.tcl"), "w") as stream:
        stream.write("# Written by tests/cases/guard_ring_cases.py from the layout under test\n")
        for name, value in expected.items():
            stream.write(f"set expected({name}) {{{value}}}\n")


def main(arguments):
    source = arguments[0] if len(arguments) > 0 else SOURCE
    output = arguments[1] if len(arguments) > 1 else OUTPUT
    if not os.path.isfile(source):
        print(f"guard ring cases: {source} not found, build the layout first "
              f"(magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc "
              f"layout/lfc_integrator.tcl)")
        return 2
    generate(source, output)
    print(f"guard ring cases: written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
