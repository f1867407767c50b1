# ==============================================================================
# response.py    Agreement of two phase-step responses
# ==============================================================================

import numpy as np


def agreement_pct(measured, model, initial=None):
    """Largest gap between two timing-error trajectories, as a share of the step (%).

    Both are timing errors (s) at the same reference cycles, from the same
    initial state. The step is the initial error of the measured run unless
    given. Trajectories of unequal length, unmatched edges (nan) or a zero
    step raise, so a broken run never reads as agreement.
    """
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.size < 2:
        raise ValueError("a response needs at least two cycles")
    if measured.shape != model.shape:
        raise ValueError(f"responses of {measured.size} and {model.size} cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise ValueError("a response holds an unmatched edge or a non-finite value")
    step = measured[0] if initial is None else float(initial)
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step must be finite and non-zero")
    return float(100.0 * np.max(np.abs(measured - model)) / abs(step))
