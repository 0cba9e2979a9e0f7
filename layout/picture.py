import os
import pya

gds = os.environ.get('ENNAF_GDS', 'build/layout/ennaf_dac_core.gds')
png = os.environ.get('ENNAF_PNG', 'doc/layout.png')
properties = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.save_image(png, 900, 760)
