import numpy as np
from scipy.optimize import linprog


def minimax_line(x, y):
    """Offset, slope and worst deviation of the straight line that minimises the largest deviation."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise ValueError("a line needs at least three points, as two vectors of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the points must be finite numbers")
    if np.ptp(x) == 0:
        raise ValueError("the points must span more than one input")
    ones = np.ones_like(x)
    # variables: offset, slope, deviation; both signs of every residue stay within the deviation
    upper = np.column_stack([-ones, -x, -ones])
    lower = np.column_stack([ones, x, -ones])
    fit = linprog([0, 0, 1], A_ub=np.vstack([upper, lower]), b_ub=np.concatenate([-y, y]),
                  bounds=[(None, None), (None, None), (0, None)], method="highs")
    if not fit.success:
        raise ValueError(f"no line found: {fit.message}")
    offset, slope, deviation = fit.x
    return offset, slope, deviation
