# gc_core layout picture
import pya

GDS = globals().get("gds", "build/gds/gc_core.gds")
PNG = globals().get("png", "doc/img/gc_core_layout.png")
LYP = globals().get("lyp", "")
WIDTH = 1200

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
if LYP:
    view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# size the picture to the cell's aspect
cell = view.active_cellview().cell
box = cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(PNG, WIDTH, height)
print(f"gc_core picture: {PNG}, {WIDTH} x {height} pixels")
