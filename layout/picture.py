#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py - plot of the drawn core for the datasheet
# ------------------------------------------------------------------------------

import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: picture.py GDS PNG")

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
if view.cellview(0).layout().top_cell() is None:
    sys.exit(f"picture.py: {sys.argv[1]} holds no top cell")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 600)
