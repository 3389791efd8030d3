import numpy as np

# At tap code 31 phi1e falls 31 ns after that of code 0, which leaves phi2 about 65 ns before s2 + 20 ns.
TRANSFER_WINDOW = 65e-9


# TWO-POLE LOOP
# A loop gain T(s) = K / (s (1 + s/p)) that crosses unity at ugf with margin pm has p = 2 pi ugf / tan(90 - pm) and
# K = 2 pi ugf sqrt(1 + (2 pi ugf / p)^2). The closed loop s^2 + p s + K p = 0 has roots r1 and r2, and its step
# leaves the error e(t) = (r2 exp(r1 t) - r1 exp(r2 t)) / (r2 - r1).

def settling_error(ugf, pm_deg, window=TRANSFER_WINDOW):
    """Share of a step that the loop has not yet delivered at the end of the window (negative in an overshoot)."""
    if ugf <= 0 or not 0 < pm_deg < 180:
        raise ValueError(f"no settling for a loop of {ugf:g} Hz and {pm_deg:g} degrees")
    crossover = 2 * np.pi * ugf
    if pm_deg >= 90:
        return float(np.exp(-crossover * window))
    pole = crossover / np.tan(np.radians(90 - pm_deg))
    constant = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    first, second = np.roots([1, pole, constant * pole]).astype(complex)
    if abs(first - second) < 1e-9 * abs(first):
        rate = -first.real
        return float((1 + rate * window) * np.exp(-rate * window))
    error = (second * np.exp(first * window) - first * np.exp(second * window)) / (second - first)
    return float(error.real)
