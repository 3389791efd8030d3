import numpy as np

from model.capacitors import SIDES


# FINITE GAIN
# With an OTA gain A the summing node sits at -vout/A. Per side, with Cf its own feedback capacitance, C its whole
# summing-node capacitance and Ct what hangs on the top plate, one transfer gives
#     vout' = vout (1 - Ct / (A Cf + C)) + step Cf / (Cf + C / A),
# because the top plate is reset to vcmi every track phase and the charge that -vout/A left on it is lost.

def step_factor(total_over_feedback, gain):
    """Share of the ideal step that a transfer delivers."""
    return 1 / (1 + total_over_feedback / gain)


def leak(switched_over_feedback, total_over_feedback, gain):
    """Share of the output lost each transfer."""
    return switched_over_feedback / (gain + total_over_feedback)


def ratios(network):
    """(Ct / Cf, C / Cf), averaged over the two sides. The capacitors between the summing nodes count twice,
    because the two nodes move apart by vout / A."""
    switched, total = [], []
    for name, side in network.items():
        feedback = side.between(SIDES[name]["output"])
        switched.append(side.top / feedback)
        total.append((side.total + side.between("other")) / feedback)
    return float(np.mean(switched)), float(np.mean(total))
