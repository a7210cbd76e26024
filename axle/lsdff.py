"""Level-shifting flip-flop family (axle_ls*dfrbp_*): layout.

A flop of the family takes D through the shifter stage of axle_lsup_1 (its
input inverter MPI in the VDDL island), so it is drawn on the shifters'
floorplan round the VDDL island: axle/lsup.py draws it from the flop's
recipe, as it draws a shifter from its own.
"""

from axle.lsup import build  # noqa: F401  (the family's layout entry point)
