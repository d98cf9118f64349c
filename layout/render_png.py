"""Render a drawn cell to a small PNG with KLayout in batch, as stacked strips (a long row reads better folded).

python layout/render_png.py GDS CELL OUT.png [strips] [width]
"""
import sys
import klayout.db as db
import klayout.lay as lay

gds, cell, out = sys.argv[1:4]
strips = int(sys.argv[4]) if len(sys.argv) > 4 else 3
width = int(sys.argv[5]) if len(sys.argv) > 5 else 1800
# IHP SG13G2 layers: NWell, Activ, GatPoly, Metal1..5 (solid fills compress well); labels on Metal4/Metal5 off
LAYERS = [(31, 0, 0xd8d8ff), (1, 0, 0x30b030), (5, 0, 0xe02020), (8, 0, 0x3060ff), (10, 0, 0xc040c0),
          (30, 0, 0x00a0a0), (50, 0, 0xd08000), (67, 0, 0x808000)]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for layer, dt, color in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = f"{layer}/{dt}@1"
    p.fill_color = color
    p.frame_color = color
    p.dither_pattern = 0
    p.transparent = False
    view.insert_layer(view.end_layers(), p)
ly = view.cellview(0).layout()
top = ly.cell(cell)
view.select_cell(top.cell_index(), 0)
view.max_hier()
box = top.dbbox()
seg = box.width() / strips
h = int(width * box.height() / seg) + 1
gap = 12
img = lay.PixelBuffer(width, strips * (h + gap))
img.fill(0xffffffff)
for i in range(strips):
    view.zoom_box(db.DBox(box.left + i * seg, box.bottom, box.left + (i + 1) * seg, box.top))
    part = view.get_pixels(width, h)
    for y in range(h):
        for x in range(width):
            img.set_pixel(x, i * (h + gap) + y, part.pixel(x, y))
img.write_png(out)
print(f"{out}: {cell} {box.width():.1f} x {box.height():.1f} um in {strips} strips, {width} x {strips * (h + gap)} px")
