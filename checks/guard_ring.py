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


def check_cell(layout, cell):
    # the devices are the gates and the MIM capacitors
    activ = region(layout, cell, ACTIV)
    devices = (activ & region(layout, cell, GATPOLY)) + region(layout, cell, MIM)
    if devices.is_empty():
        raise CheckError(f"{cell.name}: no device to enclose")
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    taps = ((activ & psd) - nwell) + ((activ - psd) & nwell)
    taps = (taps - region(layout, cell, GATPOLY)).merged()
    problems = []
    if not encloses(taps, devices):
        problems.append("no closed tap diffusion around the devices")
    if not encloses(region(layout, cell, METAL1) & taps, devices):
        problems.append("no closed metal strap around the devices")
    return problems


def check_file(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0].name, check_cell(layout, tops[0])


def main(paths):
    if not paths:
        print("guard ring: no GDS given")
        return 1
    failed = 0
    for path in paths:
        try:
            name, problems = check_file(path)
        except CheckError as error:
            print(f"guard ring: {error}")
            failed += 1
            continue
        if problems:
            print(f"guard ring open: {name}: {'; '.join(problems)}")
            failed += 1
        else:
            print(f"guard ring closed: {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
