"""Draw a small PNG of a drawn cell from its GDS, for doc/ (any flagic cell).

    $PYTHON_EXE layout/png.py build/layout/CELL.gds doc/layout_CELL.png [--cell CELL]
                [--width 900] [--hide 189/4 ...]

Uses KLayout's Python module (LayoutView, no window) and the kit's layer colours
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp) when they are there. The top cell is the
GDS's single top cell unless --cell names one. The image is scaled to --width pixels (its height
follows the cell's aspect ratio), with all hierarchy levels shown and only the top cell's labels
(--all-labels keeps the subcells' too).
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the single top cell)")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--hide", nargs="*", default=["189/4"],
                        help="layer/datatype pairs not drawn (default: 189/4, Magic's boundary)")
    parser.add_argument("--all-labels", action="store_true",
                        help="draw the subcells' labels too (default: the top cell's ports only)")
    args = parser.parse_args(argv)

    view = lay.LayoutView(True)  # editable: the subcells' texts are dropped in memory
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()

    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"png.py: no cell {args.cell} in {args.gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"png.py: {len(tops)} top cells in {args.gds}; name one with --cell")
        cell = tops[0]
    view.select_cell(cell.cell_index(), index)

    # The generators' own terminal labels (D0, S1, G2, ...) crowd the picture: drop the texts of
    # every cell below the top one (in memory; the GDS is not touched).
    if not args.all_labels:
        for sub in layout.each_cell():
            if sub.cell_index() == cell.cell_index():
                continue
            for li in layout.layer_indexes():
                texts = [s for s in sub.shapes(li).each(db.Shapes.STexts)]
                for shape in texts:
                    sub.shapes(li).erase(shape)

    hidden = set(args.hide)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = f"{node.source_layer}/{node.source_datatype}"
        if key in hidden:
            node.visible = False
        it.next()

    view.max_hier()
    box = cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    view.zoom_box(box)
    width = args.width
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image_with_options(args.png, width, height, 0, 0, 0, box, False)
    print(f"{args.png}: {cell.name}, {cell.dbbox().width():.2f} um x {cell.dbbox().height():.2f} um,"
          f" {width} x {height} px")


if __name__ == "__main__":
    main()
