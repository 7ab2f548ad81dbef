"""Layout picture of the lubsr6 column slice."""

import argparse
import os
import tempfile

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="lubsr6_column")
    parser.add_argument("--width", type=int, default=2400)
    args = parser.parse_args()

    # turn the column on its side so that the picture is wide
    source = db.Layout()
    source.read(args.gds)
    top = source.create_cell("lubsr6_column_plot")
    top.insert(db.CellInstArray(source.cell(args.cell).cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    with tempfile.TemporaryDirectory() as scratch:
        rotated = os.path.join(scratch, "rotated.gds")
        top.write(rotated)

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(rotated, True)
        layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        if os.path.exists(layer_properties):
            view.load_layer_props(layer_properties)
        view.max_hier()
        box = top.dbbox().enlarged(0.5, 0.5)
        view.zoom_box(box)
        height = max(1, round(args.width * box.height() / box.width()))
        view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px, {os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
