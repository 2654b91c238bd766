import pya

# klayout -zz -r layout/picture.py -rd gds=... -rd png=... [-rd window="x1,y1,x2,y2"] [-rd size=900]
pixels = int(globals().get("size", "900"))
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  given with -rd
view.max_hier()
lyp = globals().get("lyp", "")
if lyp:
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if globals().get("window"):
    x1, y1, x2, y2 = (float(value) for value in window.split(","))  # noqa: F821
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
box = view.box()
height = max(1, int(pixels * box.height() / box.width()))
view.save_image(png, pixels, height)  # noqa: F821
print(f"{png}: {pixels} x {height} px")  # noqa: F821
