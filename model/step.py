import numpy as np

from model.capacitors import SIDES, NetlistError


# CHARGE BALANCE OF ONE TRANSFER
# Between the end of track and the end of transfer each summing node, joined by its top plate, keeps its charge:
#     sum over its capacitors of C_k dV_k = s C_side,
# where s is the summing nodes' common-mode move, which the OTA leaves free. The outputs move by +d/2 and -d/2,
# the + bottom plate goes from tap to tapref (-vin) while the - one stays on tapref, and the pedestal plates meet
# halfway (-vped/2 and +vped/2). Capacitors between the two summing nodes see no move and drop out.

def side_row(side, nets):
    """Coefficients of (d, vin, vped) in one side's balance, over its total capacitance."""
    p, n = SIDES["p"], SIDES["n"]
    row = np.array([(side.between(p["output"]) - side.between(n["output"])) / 2,
                    -side.between(p["bottom"]),
                    (side.between(n["pedestal"]) - side.between(p["pedestal"])) / 2])
    total = side.total - side.between("other")
    if total <= 0:
        raise NetlistError(f"no capacitance on {nets['summing']}")
    return row / total


def transfer_gains(network):
    """(d per volt of input, d per volt between the pedestal taps) with an ideal OTA."""
    difference = side_row(network["p"], SIDES["p"]) - side_row(network["n"], SIDES["n"])
    if difference[0] <= 0:
        raise NetlistError("the feedback capacitors do not close the loop with the usual sign")
    per_input, per_pedestal = -difference[1] / difference[0], -difference[2] / difference[0]
    if per_input <= 0 or per_pedestal <= 0:
        raise NetlistError("the sampling or pedestal capacitors do not add charge with the usual sign")
    return per_input, per_pedestal
