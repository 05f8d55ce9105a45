"""Guard-ring check of a unit cell's instances in a cell's GDS (KLayout Python).

What counts as the ring: the P+ substrate tap, i.e. tap (65/44) AND psdm (94/20), flattened over the whole
hierarchy and merged. The guarded area is the union of the bounding boxes of every instance of the unit cell, at
any depth; where it falls apart into separate groups (the four ladders of a VGA), each group is a guarded area of
its own and each must have its ring. The ring exists when one merged polygon of the tap has at least one hole and
its outer outline, holes filled, covers the group: then a closed loop of tap runs around it. Abutted device guard rings whose
outer rows close around the area count (their inner walls only add holes). A gap of even one grid step (5 nm) in
the outer loop opens the hole next to it to the outside, so the outline no longer covers the area, and the check
fails. The metal strap is not judged here (DRC and LVS see it); the report gives the licon (66/44) count on the
ring as a hint that it is contacted. Which unit a block guards is declared in cells/<block>/signoff.tcl.

Run: $PYTHON_EXE flow/guard.py GDS CELL UNIT REPORT   (make guard: build/gds/<cell>.gds, report
     build/reports/guard_<cell>_<unit>.txt)
Prints `VERDICT guard <cell> PASS|FAIL <reason>` and writes it as REPORT, exits 1 on FAIL.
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


def guarded_area(layout, top, unit):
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
    area, units = guarded_area(layout, top, unit)
    if area.is_empty():
        return False, f"no instance of {unit_name} under {cell}"
    ring = (flat_region(layout, top, TAP) & flat_region(layout, top, PSDM)).merged()
    um = layout.dbu
    found = []
    for group in area.each():
        group_region = db.Region(group)
        hit = None
        for poly in ring.each():
            if poly.holes() == 0:
                continue
            inside = db.Region(db.Polygon(list(poly.each_point_hull())))
            if (group_region - inside).is_empty():
                hit = poly
                break
        if hit is None:
            box = group.bbox()
            return False, (f"no closed tap*psdm ring around the {unit_name} group at ({box.left * um:.2f}, "
                           f"{box.bottom * um:.2f}) (gap or missing)")
        found.append(hit)
    contacts = sum((flat_region(layout, top, LICON) & db.Region(p)).count() for p in found)
    outlines = ", ".join(f"{p.bbox().width() * um:.2f}x{p.bbox().height() * um:.2f}" for p in found)
    return True, (f"closed ring around each of {len(found)} group(s) of {units} {unit_name}, outline(s) {outlines}"
                  f" um, licon on rings {contacts}")


def write_report(path, text):
    """Write to a temporary name and rename: a check cut short leaves no report for make to take as made."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def main(argv):
    if len(argv) != 5:
        print("usage: guard.py GDS CELL UNIT REPORT", file=sys.stderr)
        return 2
    gds, cell, unit, report = argv[1:]
    try:
        ok, reason = check(gds, cell, unit) if os.path.isfile(gds) else (False, f"{gds} not found")
    except Exception as err:  # a broken GDS is a failed check, not a crash without a verdict
        ok, reason = False, f"error: {err}"
    line = f"VERDICT guard {cell} {'PASS' if ok else 'FAIL'} {reason}"
    print(line)
    write_report(report, line + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
