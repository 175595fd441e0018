import numpy as np

from . import memory, ngspice, trimbench
from .trim import MID_SCALE, TRIM_ZERO

INNER = ["intp", "intn", "latp", "latn", "midp", "midn", "latchs", "srcp", "srcn", "tailp", "tailn", "tailon",
         "pbias", "decp", "decn", "setp", "setn"]
NODES = ["topp", "topn", *(f"xcmp.{name}" for name in INNER), "outp", "outn"]
PROBED = ["+40", "-40", "late", "+850", "-850"]

# FORCING WINDOWS
# In ns from the start of a judged step: "reset" ends just before the comparator fires and
# "track" before the top plates stop tracking, and each begins 1 ns into its phase.
WINDOWS = {
    "reset": (trimbench.TRACK * trimbench.PERIOD + 1.0, trimbench.FIRE * trimbench.PERIOD - 0.3),
    "track": (1.0, trimbench.TRACK * trimbench.PERIOD - 0.5),
}


def parse(text):
    """A probe from MEMORY_PROBE.

    "nodes 8.0" saves every probed node after each history at code 16 with a judged input of
    8.0 mV. "reset -40 7.77 midp=0.867 midn=0.871" finds the trip point after -40 mV from a
    guess of 7.77 mV, with those comparator nets forced to those volts before each judged
    decision. "track +850 8.6 topp=vcm topn=vcm" forces top-level nets while the top plates track.
    """
    words = text.split()
    if len(words) == 2 and words[0] == "nodes":
        return {"kind": "nodes", "input_mv": number(words[1], text)}
    if len(words) >= 4 and words[0] in WINDOWS and words[1] in PROBED:
        forced = {}
        for word in words[3:]:
            name, equals, value = word.partition("=")
            if not name or not equals or name in forced:
                raise ValueError(f"MEMORY_PROBE={text!r}: {word!r} is not NET=VOLTS")
            forced[name] = "vcm" if value == "vcm" else number(value, text)
        return {"kind": words[0], "history": words[1], "guess_mv": number(words[2], text), "forced": forced}
    raise ValueError(f"MEMORY_PROBE={text!r} is neither 'nodes MV' nor 'reset|track HISTORY MV NET=VOLTS ...'")


def number(word, text):
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"MEMORY_PROBE={text!r}: {word!r} is not a number") from None


def forcing_lines(window, forced, vcm):
    """Switches that tie nets to sources in a window of every step, on while venable is 1."""
    start, end = WINDOWS[window]
    period = trimbench.STEP_CYCLES * trimbench.PERIOD
    lines = [
        "* FORCING",
        "venable enable 0 0",
        f"vwindow window 0 pulse(0 1 {trimbench.FIRST_STEP + start:g}n 0.1n 0.1n {end - start - 0.2:g}n {period:g}n)",
        "bgate gate 0 v=v(window)*v(enable)",
        ".model forcing sw vt=0.5 vh=0.2 ron=50 roff=1e12",
    ]
    for index, (name, value) in enumerate(forced.items()):
        node = name if window == "track" else f"xcmp.{name}"
        volts = vcm if value == "vcm" else value
        lines += [f"vforce{index} force{index} 0 {volts:.6f}", f"sforce{index} {node} force{index} gate 0 forcing"]
    return lines


class Bench(memory.Bench):
    """The memory bench whose forcing switches, if any, act in judged steps only."""

    def judge(self, code, forcing_mv, input_mv):
        self.session.alter("venable", 0.0)
        for volts in forcing_mv:
            self.step(code, MID_SCALE, volts)
        self.session.alter("venable", 1.0)
        return self.point(input_mv, self.step(code, MID_SCALE, input_mv))


def instants(times, pt, start, vdd):
    """The instant at which PT falls in a step, which ends tracking, and the firing instant, in ns."""
    times, pt = np.asarray(times), np.asarray(pt)
    inside = (times[1:] > start) & (times[1:] < start + trimbench.FIRE * trimbench.PERIOD)
    falls = np.nonzero(inside & (pt[:-1] > vdd / 2) & (pt[1:] <= vdd / 2))[0]
    if not len(falls):
        raise ngspice.SimulationError(f"PT never falls in the step from {start:g} ns")
    index = falls[0]
    share = (pt[index] - vdd / 2) / (pt[index] - pt[index + 1])
    return times[index] + share * (times[index + 1] - times[index]), start + trimbench.FIRE * trimbench.PERIOD


def node_table(corner, input_mv):
    """Every probed node at both instants of a judged step, after each history."""
    bench = memory.Bench(corner, saves=("outp", "rdy", "pt", *NODES))
    table = {}
    for history in PROBED:
        first = len(bench.session.vector("time")) if bench.steps else 0
        for volts in memory.forcing_inputs(history, input_mv):
            bench.step(TRIM_ZERO, MID_SCALE, volts)
        high = bench.step(TRIM_ZERO, MID_SCALE, input_mv)
        times = np.asarray(bench.session.vector("time"))[first:] * 1e9
        both = instants(times, np.asarray(bench.session.vector("pt"))[first:], bench.start, corner["vdd"])
        table[history] = high, {name: [float(np.interp(when, times, np.asarray(bench.session.vector(name))[first:]))
                                       for when in both] for name in NODES}
    print(f"decisions at {input_mv:g} mV and code {TRIM_ZERO} after each history: "
          + ", ".join(f"{history} OUTP {'high' if high else 'low'}" for history, (high, _) in table.items()))
    for column, label in enumerate(("when the top plates stop tracking", "when the comparator fires")):
        print(f"node voltages {label}, V: " + " ".join(f"{history:>9}" for history in PROBED))
        for name in NODES:
            print(f"  {name:14s}" + " ".join(f"{table[history][1][name][column]:9.5f}" for history in PROBED))
    return table


def forced_trip(corner, probe):
    """Trip point of one history at code 16 with nets forced in every judged step."""
    bench = Bench(corner, extra=forcing_lines(probe["kind"], probe["forced"], corner["vcm"]))
    search = memory.Search(probe["guess_mv"], {}, corner["vdd"], judged_max=2 * memory.JUDGED_MAX)
    forcing = memory.forcing_inputs(probe["history"], probe["guess_mv"])
    while not search.done:
        search.add(bench.judge(TRIM_ZERO, forcing, search.next_input()))
        memory.keep(bench.session.folder / f"points_forced_{probe['history']}.npz", search.points)
    trip, below, above = search.trip()
    forced = " ".join(f"{name}={value}" for name, value in probe["forced"].items())
    phase = "tracking" if probe["kind"] == "track" else "in reset"
    print(f"code {TRIM_ZERO} after {probe['history']} with {forced} forced while {phase}: trip point {trip:.3f} mV,"
          f" judged {below:.3f} to {above:.3f} mV in {len(search.points)} steps")
    return trip


def main(text):
    probe = parse(text)
    corner = ngspice.corner()
    if probe["kind"] == "nodes":
        node_table(corner, probe["input_mv"])
    else:
        forced_trip(corner, probe)
