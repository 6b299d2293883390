import pya

# Run with -rd gds=FILE -rd png=FILE -rd lyp=FILE.
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.zoom_fit()
view.save_image(png, 900, 900)
