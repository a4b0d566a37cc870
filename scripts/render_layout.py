# Renders a GDS to PNG with the kit's layer colours; run under `klayout -zz -rd gds=... -rd png=... -r`.
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
try:
    view.load_layer_props(lyp)  # noqa: F821
except NameError:
    pass
view.max_hier()
view.zoom_fit()
try:
    box = pya.DBox(*[float(v) for v in window.split(",")])  # noqa: F821
    view.zoom_box(box)
except NameError:
    pass
view.set_config("background-color", "#ffffff")
view.save_image(png, int(globals().get("width", 1600)), int(globals().get("height", 900)))  # noqa: F821
