# klayout -zz -r layout/picture.py: doc/nipslew_layout.png from build/gds/nipslew.gds
import pya

view = pya.LayoutView()
view.load_layout("build/gds/nipslew.gds", 0)
view.max_hier()
colours = {(64, 20): 0x80c080, (65, 20): 0x40a040, (66, 20): 0xd04040, (67, 20): 0x9090ff,
           (68, 20): 0x4060ff, (69, 20): 0xc060c0, (70, 20): 0x20c0c0, (71, 20): 0xc0a020, (89, 44): 0xa0a0a0}
for (layer, datatype), colour in colours.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image("doc/nipslew_layout.png", 1000, 520)
