# vco_divider layout

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import rows  # noqa: E402

# rows from top to bottom: device kind, side of the rail, and the groups placed left to right
# The inner rows hold the three TSPC stages in order, each stage's PMOS above its NMOS, and the first output
# inverter beside the output stage, so that x, y, q and the stacks' inner nodes stay short.
ROWS = [
    # output driver pull-up
    ("pmos", "top", [["xp11"]]),
    # input stack, precharge, output pull-up, first inverter
    ("pmos", "bottom", [["xm1", "xm2"], ["xm4"], ["xm7"], ["xp10"]]),
    # input pull-down, evaluate stack, output stack, standby pull on q, first inverter
    ("nmos", "bottom", [["xm3"], ["xm5", "xm6"], ["xm8", "xm9"], ["xm10"], ["xn10"]]),
    # output driver pull-down
    ("nmos", "top", [["xn11"]]),
]

# draw it
rows.draw("vco_divider", ROWS, globals().get("output") or os.path.join(ROOT, "build", "gds", "vco_divider.gds"), ROOT)
