# Draws a GDS to PNG. make layout writes doc/div2_hbt_layout.png with it, a generated file.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1100

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# device cells' own labels are left out, the top cell's net labels stay
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(layer).erase(shape)
view.show_layout(layout, True)

# the kit's layer colours
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(kit)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width()) + 1
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
