# vm_png: generates doc/vm_layout.png, the drawn vm with the kit's layer colours
# $PYTHON_EXE layout/vm_png.py build/layout/vm.gds doc/vm_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
# the band of Metal4 tracks would hide the units: left out
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if props.source_layer == 50 and props.source_datatype == 0:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 800)
print(f"{png}: {os.path.getsize(png)} bytes")
