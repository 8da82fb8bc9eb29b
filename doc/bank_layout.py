# Run with the klayout module: $PYTHON_EXE doc/bank_layout.py build/layout/bank.gds doc/bank_layout.png
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: bank_layout.py GDS PNG")

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(sys.argv[2], 900, 1400)
