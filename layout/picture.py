import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(output, 640, 1000, 0, 0, 0, db.DBox(), False)
