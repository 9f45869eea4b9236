# picture of the drawn core from build/gds/mixer_core.gds, kept small
import os
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "mixer_core.gds")
png = os.path.join(root, "doc", "plots", "core_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, 900, 450, 0, 0, 0, db.DBox(), True)
print("wrote", png, os.path.getsize(png), "bytes")
