import os
import sys
from pathlib import Path

import numpy as np

from .ngspice import SimulationError

RECORDS = "oxide_*.txt"  # one a gate net, named after it

# Leakage leaves some quiet nodes microvolts outside the rails, so a level counts as over VDD
# only beyond this margin.
MARGIN_V = 1e-3


def read_record(path):
    """Time and largest gate-oxide voltage from an ngspice wrdata file of one vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as trouble:
        raise SimulationError(f"{path}: {trouble}") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise SimulationError(f"{path}: expected two columns over at least two time points, got {table.shape}")
    time, stress = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: times must rise and every value must be finite")
    return time, stress


def excursions(time, stress, limit):
    """Spans over which stress exceeds limit, with crossings interpolated; an open span ends at the record's end."""
    above = stress > limit
    spans, start = [], None
    for index in range(len(time)):
        if above[index] and start is None:
            start = time[0] if index == 0 else crossing(time, stress, limit, index)
        elif not above[index] and start is not None:
            spans.append((start, crossing(time, stress, limit, index)))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def crossing(time, stress, limit, index):
    t0, t1, s0, s1 = time[index - 1], time[index], stress[index - 1], stress[index]
    return t0 + (limit - s0) * (t1 - t0) / (s1 - s0)


def oxide_figures(time, stress, vdd):
    """Peak over VDD in mV (0 when none), the longest span over VDD in ns, and 1 when the record ends within VDD."""
    spans = excursions(time, stress, vdd + MARGIN_V)
    peak_mv = max(0.0, 1000 * (stress.max() - vdd))
    longest_ns = max((1e9 * (end - start) for start, end in spans), default=0.0)
    settled = int(stress[-1] <= vdd + MARGIN_V)
    return peak_mv, longest_ns, settled


def worst_figures(paths, vdd):
    """The three figures over every record, and the record that gives each worst."""
    if not paths:
        raise SimulationError("no gate-oxide record was written")
    figures = {path.name: oxide_figures(*read_record(path), vdd) for path in paths}
    peak = max(figures, key=lambda name: figures[name][0])
    longest = max(figures, key=lambda name: figures[name][1])
    unsettled = [name for name in figures if not figures[name][2]]
    return figures[peak][0], peak, figures[longest][1], longest, int(not unsettled), unsettled


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    paths = sorted(Path(os.environ["SIGNOFF_DIR"]).glob(RECORDS))
    peak_mv, peak_at, longest_ns, longest_at, settled, unsettled = worst_figures(paths, vdd)
    print(f"{len(paths)} gate-oxide records; peak in {peak_at}, longest in {longest_at}")
    if unsettled:
        print(f"over VDD at the end: {' '.join(unsettled)}")
    print(f"oxide_over_mv = {peak_mv:.2f}")
    print(f"oxide_over_ns = {longest_ns:.4f}")
    print(f"oxide_settled = {settled}")


if __name__ == "__main__":
    sys.exit(main())
