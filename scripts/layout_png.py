# drawn cell to PNG, run by KLayout in batch (klayout -b -r)

import pya

view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Keep the cell's aspect ratio at the requested height
box = view.active_cellview().cell.dbbox()
height = int(pixels)
width = max(1, int(height * box.width() / box.height()))
view.save_image(target, width, height)
print("wrote %s, %d x %d pixels, cell %.2f x %.2f um" % (target, width, height, box.width(), box.height()))
