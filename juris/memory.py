import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, trimbench
from .trim import MID_SCALE, TRIM_CODES, TRIM_ZERO

RELTOL = 3e-5  # as comparator_trim, since trip points are subtracted
SAVES = ("outp", "rdy", "xcmp.latp", "xcmp.latn", "xcmp.intp", "xcmp.intn")

# SEARCH
# Each trip point is read from the latch between two judged points at most two HALF_WIDTH_MV
# apart, one either side.
HALF_WIDTH_MV = 0.05
LATE_MV = 0.2
JUDGED_MAX = 16
REACH_MV = 300.0  # farthest a trip point may lie from its guess
WIDEN_MV = 8.0
READ_STEP_NS = 0.05
# Fractions of VDD in the latch difference: under QUIET the latch has not begun to regenerate,
# and up to LINEAR it still grows in proportion to its input.
QUIET = 0.04
LINEAR = 0.4
TRIM_STEP_GUESS_MV = 2.5

# HISTORIES
# Named by the forcing input of each judged step in mV at the converter's input, or "late" for
# a decision within LATE_MV of the judged trip point.
FORCING_MV = 40.0
HISTORIES = [
    (TRIM_ZERO, "+40"), (TRIM_ZERO, "-40"), (TRIM_ZERO, "late"), (TRIM_ZERO, "+850"), (TRIM_ZERO, "-850"),
    (0, "+40"), (0, "-40"), (TRIM_CODES - 1, "+40"), (TRIM_CODES - 1, "-40"),
]


class SearchError(RuntimeError):
    pass


@dataclass
class Point:
    """A judged step: its input in mV, its decision, and two readings after the comparator fires.

    Both readings grow positive when the input lies above the trip point: the latch as
    V(latp) - V(latn), the integrators as V(intn) - V(intp), in V on a common time grid.
    """

    input_mv: float
    high: bool
    latch: np.ndarray
    integrators: np.ndarray


def bracket(points):
    """The highest input that left OUTP high and the lowest that left it low."""
    below = max((point for point in points if point.high), key=lambda point: point.input_mv, default=None)
    above = min((point for point in points if not point.high), key=lambda point: point.input_mv, default=None)
    if below and above and below.input_mv >= above.input_mv:
        raise SearchError(f"OUTP is high at {below.input_mv:g} mV and low at {above.input_mv:g} mV, below it")
    return below, above


def linear(point, vdd):
    """Instants at which the latch difference still grows in proportion to its input."""
    return np.abs(point.latch) <= LINEAR * vdd


def quiet(point, vdd):
    """Instants before the latch begins to regenerate, when only the integrators carry the input."""
    return np.abs(point.latch) < QUIET * vdd


def interpolate(below, above, calibration, vdd, inside=False):
    """Trip point on the line through two points, one either side when inside is set.

    The latch is read at the latest instant at which both still grow in proportion. Its clock
    kick then errs by the kick over the latch's gain, which is largest there. Otherwise the
    integrators are read before the latch regenerates, against their level at an earlier
    trip point, or against zero before there is one.
    """
    for name, chosen in (("latch", linear(below, vdd) & linear(above, vdd)),
                         ("integrators", quiet(below, vdd) & quiet(above, vdd))):
        level = calibration.get("level", 0.0) if name == "integrators" else 0.0
        low, high = getattr(below, name) - level, getattr(above, name) - level
        chosen = chosen & (high > low)
        if chosen.any():
            index = np.nonzero(chosen)[0][-1]
            share = -low[index] / (high[index] - low[index])
            if 0 < share < 1 or not inside:
                return below.input_mv + share * (above.input_mv - below.input_mv)
    return None


def extrapolate(point, calibration, vdd):
    """Trip point from one point and an earlier search's slopes of its readings, in V per mV."""
    for name, chosen in (("latch", linear(point, vdd)), ("integrators", quiet(point, vdd))):
        slope = calibration.get(name)
        if slope is None:
            continue
        level = calibration.get("level", 0.0) if name == "integrators" else 0.0
        reading = getattr(point, name) - level
        with np.errstate(invalid="ignore"):
            chosen = chosen & (slope > 0)
        if chosen.any():
            index = np.nonzero(chosen)[0][-1]
            return point.input_mv - reading[index] / slope[index]
    return None


def calibrate(points, trip, vdd, earlier=None):
    """Slopes of both readings and the integrators' level at the trip point, from one finished search.

    The latch's slope is fitted at each instant to the points still in proportion there, so
    that early instants take the points far from the trip point. The integrators' comes from
    the two points farthest apart, and is kept from the earlier search when those lie under
    1 mV apart.
    """
    found = dict(earlier or {})
    below, above = bracket(points)
    span = above.input_mv - below.input_mv
    found["latch"] = fitted_slope(points, [linear(point, vdd) for point in points])
    share = (trip - below.input_mv) / span
    found["level"] = below.integrators + share * (above.integrators - below.integrators)
    first, last = min(points, key=lambda p: p.input_mv), max(points, key=lambda p: p.input_mv)
    if last.input_mv - first.input_mv >= 1.0:
        both = quiet(first, vdd) & quiet(last, vdd)
        found["integrators"] = np.where(both, (last.integrators - first.integrators) / (last.input_mv - first.input_mv),
                                        np.nan)
    return found


def fitted_slope(points, masks):
    """Least-squares slope of the latch reading against the input at each instant, in V per mV.

    Each instant takes the points whose mask holds there; two points or fewer than 0.01 mV
    apart give no slope.
    """
    inputs = np.array([point.input_mv for point in points])[:, None]
    readings = np.array([point.latch for point in points])
    weights = np.array(masks, dtype=float)
    count = weights.sum(axis=0)
    with np.errstate(invalid="ignore", divide="ignore"):
        mean_input = (weights * inputs).sum(axis=0) / count
        mean_reading = (weights * readings).sum(axis=0) / count
        spread = (weights * (inputs - mean_input) ** 2).sum(axis=0)
        slope = (weights * (inputs - mean_input) * (readings - mean_reading)).sum(axis=0) / spread
    return np.where((count >= 2) & (spread > 1e-4), slope, np.nan)


class Search:
    """Trip point of one history, from judged points chosen by the readings of those before."""

    def __init__(self, guess_mv, calibration, vdd, half_width=HALF_WIDTH_MV, judged_max=JUDGED_MAX):
        self.guess, self.calibration, self.vdd, self.half_width = guess_mv, calibration, vdd, half_width
        self.judged_max = judged_max
        self.points = []

    @property
    def done(self):
        below, above = bracket(self.points)
        return bool(below and above and above.input_mv - below.input_mv <= 2 * self.half_width * (1 + 1e-9))

    def trip(self):
        """The readings' trip point between the two closest judged points either side, and those points."""
        below, above = bracket(self.points)
        if not self.done:
            raise SearchError(f"no judged bracket of {2 * self.half_width:g} mV around the trip point yet")
        found = interpolate(below, above, self.calibration, self.vdd, inside=True)
        middle = (below.input_mv + above.input_mv) / 2
        return middle if found is None else found, below.input_mv, above.input_mv

    def add(self, point):
        if not isinstance(point.high, bool) or not (np.isfinite(point.latch).all() and np.isfinite(point.integrators).all()):
            raise SearchError(f"the step at {point.input_mv:g} mV gave no clean decision and readings")
        self.points.append(point)

    def estimate(self):
        below, above = bracket(self.points)
        if below and above:
            found = interpolate(below, above, self.calibration, self.vdd, inside=True)
            return (below.input_mv + above.input_mv) / 2 if found is None else found
        # One side only: a line through its two nearest points, else an earlier search's slopes,
        # else a step that doubles each time.
        nearest = below or above
        sign = 1 if below else -1
        side = sorted((point for point in self.points if point.high == nearest.high),
                      key=lambda point: sign * point.input_mv)[-2:]
        # Far from the trip point the readings flatten and each line falls short, so every
        # further step on the same side doubles the distance, up to four times the last step.
        stretch = 2 ** max(0, sum(point.high == nearest.high for point in self.points) - 2)
        longest = 4 * abs(side[1].input_mv - side[0].input_mv) if len(side) == 2 else REACH_MV
        for found in (interpolate(*sorted(side, key=lambda point: point.input_mv), self.calibration, self.vdd)
                      if len(side) == 2 else None,
                      extrapolate(nearest, self.calibration, self.vdd)):
            if found is not None and 0 < sign * (found - nearest.input_mv):
                distance = min(stretch * abs(found - nearest.input_mv), longest)
                found = nearest.input_mv + sign * distance
                return min(max(found, self.guess - REACH_MV + self.half_width), self.guess + REACH_MV - self.half_width)
        return nearest.input_mv + sign * WIDEN_MV * 2 ** len(self.points)

    def next_input(self):
        """Input of the next judged step.

        It is placed a half width beside the estimate on the side still open, or a whole width
        from a point that lies near the estimate, or in the middle of a bracket of under two
        widths, so that either decision can close the bracket.
        """
        if len(self.points) >= self.judged_max:
            raise SearchError(f"no bracket after {len(self.points)} judged steps from a guess of {self.guess:g} mV")
        if not self.points:
            return self.guess - (self.half_width if self.calibration else WIDEN_MV)
        below, above = bracket(self.points)
        estimate = self.estimate()
        width = self.half_width
        if below is None:
            chosen = min(estimate, above.input_mv) - width
        elif above is None:
            chosen = max(estimate, below.input_mv) + width
        elif above.input_mv - below.input_mv <= 4 * width:
            chosen = (below.input_mv + above.input_mv) / 2
        elif len(self.points) >= 3 and len({point.high for point in self.points[-3:]}) == 1:
            # Three steps in a row on one side: the readings of the far end pull the estimate
            # short, so the next step goes halfway to that end.
            far = above if self.points[-1].high else below
            chosen = (estimate + far.input_mv) / 2
        elif estimate - below.input_mv <= 2 * width:
            chosen = below.input_mv + 2 * width
        elif above.input_mv - estimate <= 2 * width:
            chosen = above.input_mv - 2 * width
        elif estimate - below.input_mv >= above.input_mv - estimate:
            chosen = estimate - width
        else:
            chosen = estimate + width
        if abs(chosen - self.guess) > REACH_MV:
            raise SearchError(f"the trip point lies over {REACH_MV:g} mV from the guess of {self.guess:g} mV")
        return chosen


def forcing_inputs(history, late_mv):
    """Inputs of the steps before each judged step, in mV.

    A late decision is made after a step at +40 mV, so that its sign, which the latch
    remembers, does not depend on the judged step before it.
    """
    if history == "late":
        return [FORCING_MV, late_mv]
    if history not in ("+40", "-40", "+850", "-850"):
        raise ValueError(f"unknown history {history!r}")
    return [float(history)]


def guess(code, history, trips):
    """Where the trip point of a history is first looked for, from the trip points found before it."""
    middle = TRIM_ZERO
    if code == middle:
        if history == "+40":
            return 0.0
        if history in ("-40", "+850"):
            return trips[middle, "+40"]
        # A late decision follows a step at +40 mV and so leaves OUTP high, as after -40 mV.
        if history == "late":
            return trips[middle, "-40"]
        return trips[middle, "+40"] + trips[middle, "-40"] - trips[middle, "+850"]
    if history == "+40":
        # The mean step of a code already found, else a typical one.
        steps = [(trips[other, "+40"] - trips[middle, "+40"]) / (other - middle)
                 for other in (0, TRIM_CODES - 1) if (other, "+40") in trips]
        step = steps[0] if steps else trimbench.SLOPE * TRIM_STEP_GUESS_MV
        return trips[middle, "+40"] + step * (code - middle)
    return trips[code, "+40"] + trips[middle, "-40"] - trips[middle, "+40"]


def memory(trips):
    """Largest difference between the trip points of one trim code, and the code it is found at."""
    missing = [key for key in HISTORIES if key not in trips]
    if missing:
        raise ValueError(f"no trip point for {', '.join(f'code {code} after {history}' for code, history in missing)}")
    spreads = {}
    for (code, history), trip in trips.items():
        if (code, history) not in HISTORIES:
            raise ValueError(f"code {code} after {history} is not a history of this bench")
        if not isinstance(trip, float) or not math.isfinite(trip):
            raise ValueError(f"code {code} after {history}: {trip!r} is not a trip point")
        spreads.setdefault(code, []).append(trip)
    code = max(spreads, key=lambda code: max(spreads[code]) - min(spreads[code]))
    return max(spreads[code]) - min(spreads[code]), code


def write_record(path, rows):
    lines = ["code history trip_mv below_mv above_mv judged"]
    lines += [f"{code} {history} {trip:.4f} {below:.4f} {above:.4f} {judged}" for code, history, trip, below, above, judged in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Trip points by (code, history) from a record; a missing file, a garbled line or a repeat fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no record")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["code", "history", "trip_mv", "below_mv", "above_mv", "judged"]:
        raise ValueError(f"{path}: the heading is missing")
    trips = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            code, history, trip, below, above, judged = int(words[0]), words[1], *map(float, words[2:5]), int(words[5])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: {line!r} is not a record line") from None
        if len(words) != 6 or not below <= trip <= above or judged < 2:
            raise ValueError(f"{path}:{number}: {line!r} is not a judged bracket around its trip point")
        if (code, history) in trips:
            raise ValueError(f"{path}:{number}: code {code} after {history} is repeated")
        trips[code, history] = trip
    return trips


class Bench(trimbench.Bench):
    """Judged steps of the trim bench's transient, each after a forcing step that sets its history."""

    def __init__(self, corner, saves=SAVES, extra=()):
        super().__init__(corner, RELTOL, saves, extra)
        # Readings end before the clock falls and the latch is reset.
        self.grid = np.arange(0.0, 0.5 * trimbench.PERIOD - 0.3, READ_STEP_NS)

    def judge(self, code, forcing_mv, input_mv):
        for volts in forcing_mv:
            self.step(code, MID_SCALE, volts)
        return self.point(input_mv, self.step(code, MID_SCALE, input_mv))

    def point(self, input_mv, high):
        """The readings of the last step."""
        times = np.asarray(self.session.vector("time")) * 1e9
        first = int(np.searchsorted(times, self.start))
        instants = self.start + trimbench.FIRE * trimbench.PERIOD + self.grid
        if instants[-1] > times[-1]:
            raise ngspice.SimulationError(f"the step at {input_mv:g} mV ended before its readings")

        def reading(plus, minus):
            wave = np.asarray(self.session.vector(plus))[first:] - np.asarray(self.session.vector(minus))[first:]
            return np.interp(instants, times[first:], wave)

        return Point(input_mv, high, reading("xcmp.latp", "xcmp.latn"), reading("xcmp.intn", "xcmp.intp"))


def keep(path, points):
    """The judged points of a search and their readings, for a later look."""
    np.savez(path, inputs_mv=[point.input_mv for point in points], high=[point.high for point in points],
             latch=[point.latch for point in points], integrators=[point.integrators for point in points])


def find(bench, code, history, trips, calibrations):
    """Trip point of one history, and the judged steps it took.

    A late history is searched again from its own trip point if its forcing step missed it
    by over LATE_MV.
    """
    vdd = bench.corner["vdd"]
    start = guess(code, history, trips)
    # The latch of another trim code regenerates at other instants, so only the integrators
    # are carried over to a new code.
    earlier = calibrations.get(code) or {name: value for name, value in calibrations.get(TRIM_ZERO, {}).items()
                                        if name != "latch"}
    judged = 0
    for _ in range(2):
        search = Search(start, earlier, vdd)
        forcing = forcing_inputs(history, start)
        while not search.done:
            search.add(bench.judge(code, forcing, search.next_input()))
            keep(bench.session.folder / f"points_{code}_{history}.npz", search.points)
        judged += len(search.points)
        trip, below, above = search.trip()
        earlier = calibrate(search.points, trip, vdd, earlier)
        if history != "late" or abs(trip - start) <= LATE_MV:
            calibrations[code] = earlier
            return trip, below, above, judged
        start = trip
    raise SearchError(f"code {code}: the late decisions lie over {LATE_MV:g} mV from the trip point {trip:g} mV")


def main():
    started = time.process_time()
    probe = os.environ.get("MEMORY_PROBE")
    if probe:
        from . import memoryprobe
        memoryprobe.main(probe)
        print(f"whole probe: {time.process_time() - started:.1f} s CPU")
        return
    corner = ngspice.corner()
    bench = Bench(corner)
    trips, calibrations, rows = {}, {}, []

    for code, history in HISTORIES:
        trip, below, above, judged = find(bench, code, history, trips, calibrations)
        trips[code, history] = trip
        rows.append((code, history, trip, below, above, judged))
        after = "a late decision" if history == "late" else f"{history} mV"
        print(f"code {code} after {after}: trip point {trip:.3f} mV, judged {below:.3f} to {above:.3f} mV"
              f" in {judged} judged steps", flush=True)

    record = corner["folder"] / "trips.txt"
    write_record(record, rows)
    spread, code = memory(read_record(record))
    print(f"largest spread at code {code}")
    print(f"memory_mv = {spread:.4f}")
    print(f"whole bench: {bench.steps} steps, {time.process_time() - started:.1f} s CPU")


if __name__ == "__main__":
    sys.exit(main())
