import glob
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)


class CheckError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def encloses(ring, devices):
    # a ring is a merged polygon with a hole that holds every device
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                return True
    return False


def devices_and_taps(layout, cell):
    # the devices are the gates and the MIM capacitors
    activ = region(layout, cell, ACTIV)
    devices = (activ & region(layout, cell, GATPOLY)) + region(layout, cell, MIM)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    taps = ((activ & psd) - nwell) + ((activ - psd) & nwell)
    taps = (taps - region(layout, cell, GATPOLY)).merged()
    return devices, taps


def holds_ring(layout, cell):
    # a ring, closed or not, puts tap diffusion beside the devices on all four sides
    devices, taps = devices_and_taps(layout, cell)
    if devices.is_empty():
        return False
    inner = devices.bbox()
    outer = cell.bbox()
    sides = (
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    )
    return all(not (taps & db.Region(side)).is_empty() for side in sides)


def check_cell(layout, cell):
    devices, taps = devices_and_taps(layout, cell)
    if devices.is_empty():
        raise CheckError(f"{cell.name}: no device to enclose")
    problems = []
    if not encloses(taps, devices):
        problems.append("no closed tap diffusion around the devices")
    if not encloses(region(layout, cell, METAL1) & taps, devices):
        problems.append("no closed metal strap around the devices")
    return problems


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def report(name, problems):
    if problems:
        print(f"guard ring open: {name}: {'; '.join(problems)}")
        return 1
    print(f"guard ring closed: {name}")
    return 0


def check_files(paths):
    if not paths:
        print("guard ring: no GDS given")
        return 1
    failed = 0
    for path in paths:
        try:
            layout, top = read_top(path)
            failed += report(top.name, check_cell(layout, top))
        except CheckError as error:
            print(f"guard ring: {error}")
            failed += 1
    return 1 if failed else 0


def check_folder(folder, names):
    if not os.path.isdir(folder):
        print(f"guard ring: no folder {folder}")
        return 1
    if not names:
        print("guard ring: no ringed cell listed")
        return 1
    failed = 0

    # every listed cell, by the name of its GDS and of its top cell
    for name in names:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            print(f"guard ring missing: {name}: no {name}.gds in {folder}")
            failed += 1
            continue
        try:
            layout, top = read_top(path)
            if top.name != name:
                raise CheckError(f"{path}: top cell is {top.name}, not {name}")
            failed += report(name, check_cell(layout, top))
        except CheckError as error:
            print(f"guard ring: {error}")
            failed += 1

    # every other GDS of the folder must hold no ring
    for path in sorted(glob.glob(os.path.join(folder, "*.gds"))):
        name = os.path.splitext(os.path.basename(path))[0]
        if name in names:
            continue
        try:
            layout, top = read_top(path)
        except CheckError as error:
            print(f"guard ring: {error}")
            failed += 1
            continue
        if holds_ring(layout, top):
            print(f"guard ring unlisted: {name}: tap diffusion on every side of its devices")
            failed += 1
        else:
            print(f"guard ring none: {name}")
    return 1 if failed else 0


def main(arguments):
    if arguments[:1] == ["--folder"]:
        if len(arguments) < 2:
            print("guard ring: --folder needs a folder")
            return 1
        return check_folder(arguments[1], arguments[2:])
    return check_files(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
