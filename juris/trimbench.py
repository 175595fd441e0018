import math
import sys

from . import logic, ngspice
from .trim import MID_SCALE, TRIM_CODES, TRIM_ZERO, trim

PERIOD = logic.PERIOD_NS
FIRST_STEP = PERIOD  # a whole hold cycle charges the bootstrap capacitors first

# STEP TIMING, IN CYCLES
# Each step tracks for as long as a conversion does. At slow the top switches have about
# 0.1 V of gate drive over VCM, and after 0.75 cycle of tracking they still held 11% of the
# last step's input on the top plates. The comparator fires half a cycle after SAMPLE falls,
# as in a conversion, and the next step's sources change after the decision is read.
STEP_CYCLES = 5
TRACK = 3.5
FIRE = 4.0
READ = 4.65
SEARCH_MV = 64.0
FIRST_SEARCH_MV = 32.0
RESOLUTION_MV = 0.0625
STEP_GUESS_MV = 2.5
SLOPE = -1  # raising the trim code lowers the offset

# Reduced array: (name, bottom plates, unit capacitors, switch sizes of juris_dac_cell)
GROUPS = [
    ("msb", [9], 512, "wp=24u ngp=8 wn=6u ngn=2"),
    ("middle", [8, 7, 6, 5, 4, 3, 2, 1], 510, "wp=24u ngp=8 wn=6u ngn=2"),
    ("lsb", [0], 1, ""),
    ("dummy", [10], 1, ""),
]
UNIT_FF = 3.615  # 1.5 um square cap_cmim at typical


def group_side(units):
    """Side of one square cap_cmim with the capacitance of this many units, in um."""
    area_ff, edge_ff = 1.5, 0.04  # per um2 and per um of perimeter
    return (-4 * edge_ff + math.sqrt((4 * edge_ff) ** 2 + 4 * area_ff * units * UNIT_FF)) / (2 * area_ff)


def group_data(name, code, side):
    """Data of a group for a DAC code: P takes the code, N its complement; the dummy is 0 on P, 1 on N."""
    middle = code & 0b0111111110
    if middle not in (0, 0b0111111110):
        raise ValueError(f"code {code} splits the middle group")
    bits = {"msb": code >> 9 & 1, "middle": int(middle != 0), "lsb": code & 1, "dummy": 0}
    return bits[name] ^ (side == "n")


def load_lines(side, code, vdd):
    top = f"top{side}"
    lines = [f"* REDUCED ARRAY, {side.upper()} SIDE"]
    for name, plates, units, sizes in GROUPS:
        node = f"bp{side}_{name}"
        lines.append(f"x{side}_{name}_cap {top} {node} cap_cmim w={group_side(units):.4f}u l={group_side(units):.4f}u")
        lines.append(f"x{side}_{name}_cell {node} d{side}_{name} psx psbx vrefp vrefn vdd 0 juris_dac_cell {sizes}")
        lines.append(f"v{side}_{name}_data d{side}_{name} 0 {vdd if group_data(name, code, side) else 0}")
    return lines


def frontend_ports(side):
    names = {plate: f"bp{side}_{name}" for name, plates, _, _ in GROUPS for plate in plates}
    return " ".join(names[plate] for plate in reversed(range(11)))


def deck(corner, reltol=None, saves=("outp", "rdy"), extra=()):
    """The reduced converter, clocked in steps of STEP_CYCLES; inputs, trim and data are DC sources that each step alters."""
    vdd, vcm = corner["vdd"], corner["vcm"]
    period = STEP_CYCLES * PERIOD
    return "\n".join([
        "* JURIS sample-and-compare steps on a reduced array",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        *([f".option reltol={reltol:g}"] if reltol else []),
        "",
        *logic.supply_lines(vdd, corner["vref"], vcm),
        "",
        "* INPUTS AND CONTROL",
        f"vvinp vinp_source 0 {vcm}",
        "rvinp vinp_source vinp 100",
        f"vvinn vinn_source 0 {vcm}",
        "rvinn vinn_source vinn 100",
        f"vsample sample_source 0 pulse(0 {vdd} {FIRST_STEP:g}n 0.1n 0.1n {TRACK * PERIOD - 0.1:g}n {period:g}n)",
        "rsample sample_source sample 300",
        f"vfire fire_source 0 pulse(0 {vdd} {FIRST_STEP + FIRE * PERIOD:g}n 0.1n 0.1n {0.5 * PERIOD - 0.1:g}n {period:g}n)",
        "rfire fire_source cmpclk 300",
        *logic.trim_lines(vdd, TRIM_ZERO),
        "cload_outp outp 0 5f",
        "cload_outn outn 0 5f",
        "",
        "* BLOCKS",
        "xphase sample pt ptb psx psbx vdd 0 juris_phase",
        f"xfront vinp vinn {frontend_ports('p')} {frontend_ports('n')} topp topn vcm pt ptb psx psbx vdd 0 juris_frontend",
        "xcmp topp topn cmpclk trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator",
        "cw_topp topp 0 8f",
        "cw_topn topn 0 8f",
        "",
        *load_lines("p", MID_SCALE, vdd),
        *load_lines("n", MID_SCALE, vdd),
        "",
        *extra,
        f".save {' '.join(saves)}",
        ".end",
        "",
    ])


class Bench:
    """Decisions of the transistors, one transient for the whole bench, carried on from step to step."""

    def __init__(self, corner, reltol=None, saves=("outp", "rdy"), extra=()):
        self.corner, self.steps, self.start = corner, 0, None
        self.session = ngspice.Session(deck(corner, reltol, saves, extra), corner["folder"] / "runs", "steps")

    def apply(self, trim_code, dac_code, input_mv):
        vdd, vcm = self.corner["vdd"], self.corner["vcm"]
        self.session.alter("vvinp", vcm + input_mv / 2000)
        self.session.alter("vvinn", vcm - input_mv / 2000)
        for bit in range(5):
            self.session.alter(f"vtrim{bit}", vdd if trim_code >> bit & 1 else 0)
        for side in "pn":
            for name, *_ in GROUPS:
                self.session.alter(f"v{side}_{name}_data", vdd if group_data(name, dac_code, side) else 0)

    def step(self, trim_code, dac_code, input_mv):
        """One sample-and-compare step, True where OUTP is high; start holds its first instant in ns."""
        self.apply(trim_code, dac_code, input_mv)
        self.start = FIRST_STEP + self.steps * STEP_CYCLES * PERIOD
        self.session.run_to(self.start + READ * PERIOD)
        times = self.session.vector("time")
        ready = self.session.vector("rdy")
        window = [level for time, level in zip(times, ready) if time * 1e9 >= self.start + FIRE * PERIOD]
        self.steps += 1
        return decisions({"out_0": self.session.vector("outp")[-1], "ready_0": max(window, default=0.0)},
                         1, self.corner["vdd"])[0]

    def compare(self, trim_code, dac_code, inputs_mv):
        return [self.step(trim_code, dac_code, input_mv) for input_mv in inputs_mv]

    def __call__(self, trim_code, dac_code, count):
        """count decisions with shorted inputs.

        The transient has no device noise, and decisions do not depend on the steps before
        them (comparator_memory), so one step stands for the whole batch.
        """
        return self.compare(trim_code, dac_code, [0.0]) * count


def decisions(found, count, vdd):
    """True where OUTP is high; a step whose RDY never rose, or whose output is between rails, fails."""
    answers = []
    for step in range(count):
        out, ready = found.get(f"out_{step}"), found.get(f"ready_{step}")
        if out is None or ready is None:
            raise ngspice.SimulationError(f"step {step} was not measured")
        if ready < vdd / 2:
            raise ngspice.SimulationError(f"step {step}: the comparator made no decision")
        if 0.2 * vdd < out < 0.8 * vdd:
            raise ngspice.SimulationError(f"step {step}: OUTP = {out:g} V is between the rails")
        answers.append(out > vdd / 2)
    return answers


def offset(bench, trim_code, guess=0.0, width=SEARCH_MV, resolution=RESOLUTION_MV):
    """The differential input, in mV, at which the decision at mid-scale flips.

    The array inverts the input, so OUTP is high below the offset and low above it. The
    search starts on a bracket around a guess and widens it up to the whole range when
    the offset lies outside.
    """
    while True:
        low, high = guess - width, guess + width
        ends = bench.compare(trim_code, MID_SCALE, [low, high])
        if ends == [True, False]:
            break
        if width >= SEARCH_MV:
            raise ngspice.SimulationError(f"trim {trim_code}: the offset lies outside {low:g} to {high:g} mV ({ends})")
        guess, width = 0.0, SEARCH_MV
    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        middle = (low + high) / 2
        if bench.compare(trim_code, MID_SCALE, [middle])[0]:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trim_range(lowest, untrimmed, highest, slope=SLOPE):
    """The smaller of the two moves of the offset from code 16 to codes 0 and 31, in mV.

    A move against the trim's slope counts as negative, so a trim that turns the wrong way
    cannot pass for a wide one.
    """
    return min(slope * (untrimmed - lowest), slope * (highest - untrimmed))


def main():
    corner = ngspice.corner()
    bench = Bench(corner)

    # UNTRIMMED OFFSET AND TRIM STEP
    # Codes 0 and 31 are searched around where the carry step puts them, and to four times
    # the resolution, which moves the mean step by less than 0.02 mV.
    untrimmed = offset(bench, TRIM_ZERO, 0.0, FIRST_SEARCH_MV)
    below = offset(bench, TRIM_ZERO - 1, untrimmed - SLOPE * STEP_GUESS_MV, 2.0)
    carry_step = SLOPE * (untrimmed - below)
    lowest = offset(bench, 0, untrimmed - SLOPE * TRIM_ZERO * carry_step, 6.0, 4 * RESOLUTION_MV)
    highest = offset(bench, TRIM_CODES - 1, untrimmed + SLOPE * (TRIM_ZERO - 1) * carry_step, 6.0, 4 * RESOLUTION_MV)
    mean_step = SLOPE * (highest - lowest) / (TRIM_CODES - 1)

    # TRIM PROCEDURE AND TRIMMED OFFSET
    result = trim(bench, SLOPE, search_votes=5, final_votes=31)
    trimmed = offset(bench, result.code, untrimmed + SLOPE * (result.code - TRIM_ZERO) * mean_step, 2.0)

    print(f"trim code {result.code} after {result.decisions} decisions; {bench.steps} steps in one transient")
    print(f"offsets at codes 0, 15, 16 and 31: {lowest:.3f} {below:.3f} {untrimmed:.3f} {highest:.3f} mV")
    print(f"offset_untrimmed_mv = {untrimmed:.4f}")
    print(f"trim_step_mv = {mean_step:.4f}")
    print(f"trim_step_mv = {carry_step:.4f}")
    print(f"offset_trimmed_mv = {trimmed:.4f}")
    print(f"trim_range_mv = {trim_range(lowest, untrimmed, highest):.4f}")


if __name__ == "__main__":
    sys.exit(main())
