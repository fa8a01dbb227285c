import sys

import klayout.db as db

# one nmos, or a MIM, and a p+ ring of 0.3 um around it, with a gap in the diffusion, the metal or neither,
# or with no right side
variant, path = sys.argv[1], sys.argv[2]
name = sys.argv[3] if len(sys.argv) > 3 else f"ring_{variant}"
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
activ = layout.layer(1, 0)
gatpoly = layout.layer(5, 0)
metal1 = layout.layer(8, 0)
psd = layout.layer(14, 0)
mim = layout.layer(36, 0)


def box(layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


if variant.startswith("mim"):
    box(mim, 0.0, 0.0, 2.0, 1.0)
else:
    box(activ, 0.0, 0.0, 2.0, 1.0)
    box(gatpoly, 0.9, -0.2, 1.1, 1.2)

if variant not in ("none", "mim_none"):
    sides = {
        "bottom": (-1.3, -1.3, 3.3, -1.0),
        "top": (-1.3, 2.0, 3.3, 2.3),
        "left": (-1.3, -1.0, -1.0, 2.0),
        "right": (3.0, -1.0, 3.3, 2.0),
    }
    for side, (x1, y1, x2, y2) in sides.items():
        if side == "right" and variant == "three_sides":
            continue
        for layer in (activ, psd, metal1):
            if side == "right" and ((variant in ("diffusion", "mim_diffusion") and layer == activ) or (variant == "metal" and layer == metal1)):
                box(layer, x1, y1, x2, 0.4)
                box(layer, x1, 0.7, x2, y2)
            else:
                box(layer, x1, y1, x2, y2)

layout.write(path)
