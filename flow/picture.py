import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from render import ROOT, mark_generated, render  # noqa: E402

GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "ldo_trim", "base", "6_final.gds")
# The PNG is generated from the flow's final GDS, so edit this file, not the picture.
PNG = os.path.join(ROOT, "doc", "flow_ldo_trim.png")

# drawn shapes only, so the metal fill and the cells' inner layers stay hidden
SHOWN = {"Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "Via3.drawing",
         "Metal4.drawing", "Via4.drawing", "Metal5.drawing", "TopVia1.drawing", "TopMetal1.drawing",
         "TopVia2.drawing", "TopMetal2.drawing"}


if __name__ == "__main__":
    if not os.path.isfile(GDS):
        sys.exit(f"missing {GDS}: run make flow first")
    render(GDS, PNG, lambda layer: layer.name in SHOWN, longest=700, texts=False, oversampling=1)
    mark_generated(PNG, "flow/picture.py (make flow-picture) from the flow's 6_final.gds")
    print("wrote doc/flow_ldo_trim.png")
