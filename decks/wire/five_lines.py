import json
import sys

import klayout.db as db


def to_dbu(value_um, dbu_um, what):
    units = value_um / dbu_um
    rounded = round(units)
    if abs(units - rounded) > 1e-6:
        raise SystemExit(f"five_lines: {what} = {value_um} um is not a multiple of the database unit {dbu_um} um")
    return int(rounded)


def add_cell(layout, spec, dbu_um):
    name = spec["name"]
    lines = int(spec["lines"])
    width = to_dbu(spec["width_um"], dbu_um, f"{name} width")
    spacing = to_dbu(spec["spacing_um"], dbu_um, f"{name} spacing")
    length = to_dbu(spec["length_um"], dbu_um, f"{name} length")
    if lines < 1 or width <= 0 or length <= 0 or (lines > 1 and spacing <= 0):
        raise SystemExit(f"five_lines: {name} has no valid geometry")
    if layout.has_cell(name):
        raise SystemExit(f"five_lines: cell {name} appears twice")

    cell = layout.create_cell(name)
    drawing = layout.layer(*spec["gds"])
    label = layout.layer(*spec["label"])
    grid = to_dbu(spec["grid_um"], dbu_um, f"{name} grid")

    # labels sit on a grid point inside the line, so the reader cannot snap one onto an edge
    for index in range(lines):
        left = index * (width + spacing)
        cell.shapes(drawing).insert(db.Box(left, 0, left + width, length))
        x = left + (width // 2) // grid * grid
        y = (length // 2) // grid * grid
        cell.shapes(label).insert(db.Text(f"line{index}", db.Trans(x, y)))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: five_lines.py JOB.json OUT.gds")
    with open(argv[1]) as handle:
        job = json.load(handle)

    dbu_um = float(job["dbu_um"])
    layout = db.Layout()
    layout.dbu = dbu_um
    cells = job["cells"]
    if not cells:
        raise SystemExit("five_lines: the job lists no cells")
    for spec in cells:
        add_cell(layout, spec, dbu_um)

    layout.write(argv[2])


if __name__ == "__main__":
    main(sys.argv)
