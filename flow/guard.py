"""Guard-ring check of the R-2R ladder in a tile GDS (KLayout Python).

What counts as the ring: the P+ substrate tap, i.e. tap (65/44) AND psdm (94/20), flattened over the whole
hierarchy and merged. The ladder area is the union of the bounding boxes of every instance of the unit cell
(ladder_unit), at any depth. The ring exists when one merged polygon of the tap has at least one hole and its outer
outline, holes filled, covers the whole ladder area: then a closed loop of tap runs around the ladder. Abutted
device guard rings whose outer rows close around the ladder count (their inner walls only add holes). A gap of even
one grid step (5 nm) in the outer loop opens the hole next to it to the outside, so the outline no longer covers
the ladder, and the check fails. The metal strap is not judged here (DRC and LVS see it); the report gives the
licon (66/44) count on the ring as a hint that it is contacted.

Run: $PYTHON_EXE flow/guard.py build/gds/lvga_n2.gds [lvga_n2 [ladder_unit [build/reports/guard_lvga_n2.txt]]]
Prints `VERDICT guard <cell> PASS|FAIL <reason>`, exits 1 on FAIL.
"""
import os
import sys

import klayout.db as db

TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def ladder_area(layout, top, unit):
    area = db.Region()
    count = 0
    it = top.begin_instances_rec()
    it.targets = [unit.cell_index()]
    while not it.at_end():
        area.insert((it.trans() * it.inst_trans()) * unit.bbox())
        count += 1
        it.next()
    return area.merged(), count


def check(gds, cell, unit_name):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    unit = layout.cell(unit_name)
    if top is None:
        return False, f"no cell {cell} in {gds}"
    if unit is None:
        return False, f"no cell {unit_name} in {gds}"
    ladder, units = ladder_area(layout, top, unit)
    if ladder.is_empty():
        return False, f"no instance of {unit_name} under {cell}"
    ring = (flat_region(layout, top, TAP) & flat_region(layout, top, PSDM)).merged()
    for poly in ring.each():
        if poly.holes() == 0:
            continue
        inside = db.Region(db.Polygon(list(poly.each_point_hull())))
        if (ladder - inside).is_empty():
            contacts = (flat_region(layout, top, LICON) & db.Region(poly)).count()
            box = poly.bbox()
            um = layout.dbu
            return True, (f"closed ring around {units} {unit_name}, outline {box.width() * um:.2f}x"
                          f"{box.height() * um:.2f} um, {poly.holes()} hole(s), licon on ring {contacts}")
    return False, f"no closed tap*psdm ring around the {unit_name} area (gap or missing)"


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/lvga_n2.gds"
    cell = argv[2] if len(argv) > 2 else "lvga_n2"
    unit = argv[3] if len(argv) > 3 else "ladder_unit"
    report = argv[4] if len(argv) > 4 else os.path.join(os.path.dirname(gds), "..", "reports", f"guard_{cell}.txt")
    try:
        ok, reason = check(gds, cell, unit) if os.path.isfile(gds) else (False, f"{gds} not found")
    except Exception as err:  # a broken GDS is a failed check, not a crash without a verdict
        ok, reason = False, f"error: {err}"
    line = f"VERDICT guard {cell} {'PASS' if ok else 'FAIL'} {reason}"
    print(line)
    os.makedirs(os.path.dirname(report) or ".", exist_ok=True)
    with open(report, "w") as fh:
        fh.write(line + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
