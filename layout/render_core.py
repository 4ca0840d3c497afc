"""Draws cells of build/gds side by side into a PNG (doc/layout_core.png: the input stage and the aux cells)."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

CELLS = ["input_stage", "aux_n", "aux_p"]
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_core.png"
    cells = sys.argv[3:] or CELLS
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0
    for name in cells:
        path = os.path.join(source, f"{name}.gds")
        if not os.path.exists(path):
            sys.exit(f"{path} is missing; make layout draws it")
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 10000

    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "core.gds")
        layout.write(merged)
        picture(merged, target, SHOWN, 1400, 1000)


def picture(source, target, shown, width, height):
    """Draws the layers in shown, as (layer, datatype), of a GDS file into a PNG."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
