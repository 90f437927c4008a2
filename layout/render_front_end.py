import os
import sys
import tempfile

import klayout.db as db

from render_png import render

GAP_UM = 10.0


def combine(gds_files, out_gds):
    front_end = db.Layout()
    front_end.dbu = 0.001
    top = front_end.create_cell("gloss_front_end")
    x = 0.0
    for path in gds_files:
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        copy = front_end.create_cell(source.name)
        copy.copy_tree(source)
        outline = copy.dbbox()
        # bottoms aligned, left to right in the order given
        shift = db.DCplxTrans(1.0, 0, False, x - outline.left, -outline.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        x += outline.width() + GAP_UM
    front_end.write(out_gds)


if __name__ == "__main__":
    if len(sys.argv) < 3 or not all(os.path.exists(path) for path in sys.argv[2:]):
        sys.exit("usage: render_front_end.py OUT.png BLOCK.gds ...")
    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "gloss_front_end.gds")
        combine(sys.argv[2:], combined)
        render(combined, sys.argv[1], width=960)
