# ----------------------------------------------------------------------------
# plot.py    PNG of the drawn block, or of drawn leaves at one scale
# ----------------------------------------------------------------------------
"""Usage: plot.py IMAGE.png BLOCK.gds
       plot.py IMAGE.png LEAF.gds LEAF.gds [LEAF.gds ...]

One GDS is a block: it is drawn as placed, and each leaf that it holds two
levels down (curdrop, channel, leaf) is named below the block at its left
edge. Several are leaves, set out in columns of at most two, in the order
given, each named below its outline.
"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS = 1600
GAP_UM = 20.0
NAME_UM = 8.0

# Drawn layers shown, outlined ones hollow
SHOWN = {(1, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0), (128, 0)}
HOLLOW = {31, 36, 126}
SOLID, EMPTY = 0, 1
NAME_LAYER = (8, 0)


def columns(paths):
    """Pairs of leaves, the first alone when the count is odd."""
    paths = list(paths)
    first = [paths.pop(0)] if len(paths) % 2 else []
    return ([first] if first else []) + [paths[k:k + 2] for k in range(0, len(paths), 2)]


def assemble(paths):
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell("leaves")
    names = target.layer(*NAME_LAYER)
    text = db.TextGenerator.default_generator()
    x = 0.0
    for column in columns(paths):
        y, width = 0.0, 0.0
        for path in column:
            source = db.Layout()
            source.read(path)
            tops = source.top_cells()
            if len(tops) != 1:
                raise SystemExit(f"plot.py: {path} has {len(tops)} top cells")
            leaf = target.create_cell(os.path.splitext(os.path.basename(path))[0])
            leaf.copy_tree(tops[0])
            box = leaf.dbbox()
            shift = db.DVector(x - box.left, y - box.bottom + NAME_UM * 2)
            top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(shift)))
            label = text.text(leaf.name, target.dbu, NAME_UM / 0.7).moved(round(x / target.dbu), round(y / target.dbu))
            top.shapes(names).insert(label)
            y += box.height() + NAME_UM * 2 + GAP_UM
            width = max(width, box.width())
        x += width + GAP_UM
    return target


def assemble_block(path):
    """The block as drawn, with the names of the leaves placed in it below it."""
    target = db.Layout()
    target.read(path)
    tops = target.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot.py: {path} has {len(tops)} top cells")
    top = tops[0]
    names = target.layer(*NAME_LAYER)
    text = db.TextGenerator.default_generator()
    bottom = top.dbbox().bottom
    placed = 0
    for instance in top.each_inst():
        for leaf in instance.cell.each_inst():
            if leaf.cell.child_cells() == 0:  # a device or a via, not a leaf
                continue
            box = leaf.dbbox().transformed(instance.dcplx_trans)
            label = text.text(leaf.cell.name, target.dbu, NAME_UM / 0.7)
            top.shapes(names).insert(label.moved(round(box.left / target.dbu),
                                                 round((bottom - NAME_UM * 2) / target.dbu)))
            placed += 1
    if not placed:
        raise SystemExit(f"plot.py: {path} holds no leaf two levels down")
    return target


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    target, sources = sys.argv[1], sys.argv[2:]
    combined = assemble_block(sources[0]) if len(sources) == 1 else assemble(sources)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "leaves.gds")
        combined.write(path)
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(PROPERTIES)
        view.max_hier()
        for layer in view.each_layer():
            layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
            layer.dither_pattern = EMPTY if layer.source_layer in HOLLOW else SOLID
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        box = view.cellview(0).cell.dbbox().enlarged(5, 5)
        height = round(PIXELS * box.height() / box.width())
        view.save_image_with_options(target, PIXELS, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
