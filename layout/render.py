import pya

# klayout -zz -rd gds=FILE -rd png=FILE -rd lyp=FILE [-rd width=PIXELS] -r layout/render.py
pixels = int(globals().get("width", "900"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
area = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(pixels * area.height() / area.width())
view.save_image_with_options(png, pixels, height, 0, 1, 0, area, False)
