# vco_v2i layout

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import rows  # noqa: E402

# rows from top to bottom: device kind, side of the rail, and the groups placed left to right
# In the two inner rows each control gate's PMOS half stands above its NMOS half, so that its nets stay short.
# A power-down pull sits by the node that it holds, and the switch XM36 beside XR1, whose lower end it takes to vss.
ROWS = [
    # mirror diodes, vbp pull-up, precharge PMOS
    ("pmos", "top", [["xm12", "xm13"], ["xm38"], ["xm6"]]),
    # control gates, then gate select
    ("pmos", "bottom", [["xm23"], ["xm2", "xm21"], ["xm40", "xm41"], ["xm16"], ["xm4"], ["xm26", "xm27"], ["xm29"],
                        ["xm32", "xm33"], ["xm35"], ["xm8"], ["xm10"]]),
    # control gates, then precharge NMOS under the gate select
    ("nmos", "bottom", [["xm22"], ["xm20", "xm1"], ["xm42", "xm43"], ["xm19"], ["xm3"], ["xm24", "xm25"], ["xm28"],
                        ["xm30", "xm31"], ["xm34"], ["xm5"]]),
    # converter with its pulls, gate select and degeneration
    ("nmos", "top", [["xm14"], ["xm39"], ["xm11"], ["xm37"], ["xm7"], ["xm9"], ["xr1"], ["xm36"]]),
]
# the precharge resistor stands beside the NMOS rows, in segments of the PCell
BESIDE = "xr2"
# groups with a tied-off dummy at each end
DUMMIES = {"xm12", "xm13", "xm14"}

# draw it
rows.draw("vco_v2i", ROWS, globals().get("output") or os.path.join(ROOT, "build", "gds", "vco_v2i.gds"), ROOT,
          beside=BESIDE, dummies=DUMMIES)
