"""small layouts for the guard-ring check's tests, drawn into a folder

usage: guard_ring_draw.py FOLDER; writes closed, gap, outside, other_net,
no_label, no_tap and truncated .gds
"""
import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
          "via": (68, 44), "met2": (69, 20)}


def rect(cell, layout, name, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.DText(text, x, y))


def ring(cell, layout, x0, y0, x1, y1, width, gap=0.0):
    # four sides of tap, li1 and met1; a gap cuts the east side in the middle
    middle = (y0 + y1) / 2
    for name in ("tap", "li1", "met1"):
        rect(cell, layout, name, x0, y0, x1, y0 + width)
        rect(cell, layout, name, x0, y1 - width, x1, y1)
        rect(cell, layout, name, x0, y0, x0 + width, y1)
        if gap:
            rect(cell, layout, name, x1 - width, y0, x1, middle - gap / 2)
            rect(cell, layout, name, x1 - width, middle + gap / 2, x1, y1)
        else:
            rect(cell, layout, name, x1 - width, y0, x1, y1)


def draw(path, gap=0.0, outside=False, ring_name="vss", sum_label=True, tap=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    # net sum: a diffusion strip with its contact, li1 and met1, beside a gate
    rect(top, layout, "diff", 4.0, 4.0, 6.0, 6.0)
    rect(top, layout, "poly", 5.4, 3.8, 5.55, 6.2)
    rect(top, layout, "licon", 4.9, 4.9, 5.07, 5.07)
    rect(top, layout, "li1", 4.8, 4.8, 5.2, 5.2)
    rect(top, layout, "mcon", 4.9, 4.9, 5.07, 5.07)
    rect(top, layout, "met1", 4.7, 4.7, 6.5, 5.3)
    if sum_label:
        label(top, layout, "sum", 5.0, 5.0)
    ring(top, layout, 2.0, 2.0, 10.0, 8.0, 0.6, gap)
    if not tap:
        layout.clear_layer(layout.layer(*LAYERS["tap"]))
    label(top, layout, ring_name, 2.3, 2.3)
    if ring_name != "vss":
        rect(top, layout, "met1", 12.0, 2.0, 13.0, 3.0)
        label(top, layout, "vss", 12.5, 2.5)
    if outside:
        # one piece of sum on met1 just outside the east side, reached over it on met2
        rect(top, layout, "via", 6.2, 4.9, 6.4, 5.1)
        rect(top, layout, "met2", 6.1, 4.8, 11.2, 5.2)
        rect(top, layout, "via", 10.9, 4.9, 11.1, 5.1)
        rect(top, layout, "met1", 10.8, 4.7, 11.3, 5.3)
    layout.write(path)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    draw(os.path.join(folder, "closed.gds"))
    draw(os.path.join(folder, "gap.gds"), gap=0.27)
    draw(os.path.join(folder, "outside.gds"), outside=True)
    draw(os.path.join(folder, "other_net.gds"), ring_name="other")
    draw(os.path.join(folder, "no_label.gds"), sum_label=False)
    draw(os.path.join(folder, "no_tap.gds"), tap=False)
    with open(os.path.join(folder, "closed.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: guard_ring_draw.py FOLDER")
    main(sys.argv[1])
