# Renders the drawn core (build/gds/core.gds) to a small PNG for the datasheet: one colour a layer, no text,
# turned a quarter (the core is drawn tall, with its net spine at the left; here the spine is at the bottom).
# Run with KLayout's Python: $PYTHON_EXE doc/plots/core_layout.py [GDS] [PNG] [WIDTH_PX]
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# (layer, datatype): fill colour, drawn bottom to top
STYLE = [((64, 20), 0xc8b400), ((65, 20), 0x2e8b57), ((65, 44), 0x6b8e23), ((66, 20), 0xd03030),
         ((86, 20), 0x9932cc), ((67, 20), 0x8a6d3b), ((68, 20), 0x3060e0), ((69, 20), 0xe07820),
         ((70, 20), 0x20a0a0), ((89, 44), 0x707070), ((71, 20), 0xb03080)]

layout = db.Layout()
layout.read(gds)
layout.top_cell().transform(db.Trans(db.Trans.R90))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.max_hier()
view.clear_layers()
for (ln, dt), colour in STYLE:
    p = lay.LayerPropertiesNode()
    p.source = f"{ln}/{dt}@1"
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 0 if (ln, dt) in ((64, 20), (89, 44)) else 1
    p.transparent = True
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
