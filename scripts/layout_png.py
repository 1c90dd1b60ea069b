# drawn cell to PNG, run by KLayout in batch (klayout -b -r)

import pya

gds = source
png = target
width = int(pixels)

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, width, width)
print("wrote " + png)
