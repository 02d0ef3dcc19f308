"""Common-centroid check of the core's matched pairs."""

import sys

import klayout.db as db

GDS = "build/layout/core.gds"
PAIRS = [
    ("xpost_M11", "xpost_M12"),
    ("xpost_M21", "xpost_M22"),
    ("xpost_ME1", "xpost_ME2"),
    ("xpost_MLA", "xpost_MLB"),
    ("xpost_MO1", "xpost_MO2"),
    ("xpost_MOP1", "xpost_MOP2"),
]
TOLERANCE_UM = 0.01
NAME_PROPERTY = 61


def instances(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {}
    for inst in top.each_inst():
        if not inst.prop_id:
            continue
        name = dict(layout.properties(inst.prop_id)).get(NAME_PROPERTY)
        if name:
            found[name] = inst.dbbox()
    return found


def unit_boxes(found, device):
    return [box for name, box in found.items() if name.startswith(device + "_") and "dummy" not in name]


def centre(boxes):
    xs = [box.center().x for box in boxes]
    ys = [box.center().y for box in boxes]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def check_pair(found, first, second):
    problems = []
    first_units, second_units = unit_boxes(found, first), unit_boxes(found, second)
    if not first_units or len(first_units) != len(second_units):
        return [f"{first}/{second}: {len(first_units)} and {len(second_units)} units"]
    (x1, y1), (x2, y2) = centre(first_units), centre(second_units)
    offset = max(abs(x1 - x2), abs(y1 - y2))
    print(f"check_centroid: {first}/{second} centroid offset {offset:.3f} um")
    if offset > TOLERANCE_UM:
        problems.append(f"{first}/{second}: off centroid by {offset:.3f} um")

    # a dummy at each end of the row of units
    units = first_units + second_units
    left = min(box.left for box in units)
    right = max(box.right for box in units)
    dummies = [box for name, box in found.items() if name.startswith(first + "_dummy")]
    if not any(box.right <= left for box in dummies) or not any(box.left >= right for box in dummies):
        problems.append(f"{first}/{second}: no dummy at one end")
    return problems


def main(path=GDS):
    print(f"check_centroid: reading {path}")
    found = instances(path)
    problems = [problem for pair in PAIRS for problem in check_pair(found, *pair)]
    for problem in problems:
        print(f"check_centroid: FAIL {problem}")
    if problems:
        return 1
    print(f"check_centroid: {len(PAIRS)} pairs common-centroid between dummies")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
