import math
import sys

from . import logic, ngspice
from .trim import MID_SCALE, TRIM_CODES, TRIM_ZERO, trim

PERIOD = logic.PERIOD_NS
STEP_CYCLES = 3
FIRST_STEP = PERIOD  # a whole hold cycle charges the bootstrap capacitors first
SEARCH_MV = 64.0
RESOLUTION_MV = 0.125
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


def pwl(points):
    return " ".join(f"{time:g}n {volts:.7g}" for time, volts in points)


def held(points):
    """Levels that each hold until the next one, with 1 ns ramps."""
    out = [(0.0, points[0][1])]
    for time, volts in points[1:]:
        out += [(time, out[-1][1]), (time + 1, volts)]
    return out


def deck(corner, trim_code, dac_code, inputs_mv):
    """Sample-and-compare steps of three cycles, one for each differential input."""
    vdd, vcm = corner["vdd"], corner["vcm"]
    steps = len(inputs_mv)
    stop = FIRST_STEP + steps * STEP_CYCLES * PERIOD

    # each step: track from its start for 1.5 cycles, fire at cycle 2, read before cycle 3
    sample, fire, level = [(0, 0)], [(0, 0)], {"p": [], "n": []}
    for step in range(steps):
        start = FIRST_STEP + step * STEP_CYCLES * PERIOD
        sample += [(start, 0), (start + 0.1, vdd), (start + 1.5 * PERIOD, vdd), (start + 1.5 * PERIOD + 0.1, 0)]
        fire += [(start + 2 * PERIOD, 0), (start + 2 * PERIOD + 0.1, vdd),
                 (start + 2.5 * PERIOD, vdd), (start + 2.5 * PERIOD + 0.1, 0)]
        for side, sign in (("p", 1), ("n", -1)):
            level[side].append((start - 0.45 * PERIOD, vcm + sign * inputs_mv[step] / 2000))
    lines = [
        "* JURIS sample-and-compare steps on a reduced array",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        "",
        *logic.supply_lines(vdd, corner["vref"], vcm),
        "",
        "* INPUTS AND CONTROL",
        f"vvinp vinp_source 0 pwl({pwl(held(level['p']))})",
        "rvinp vinp_source vinp 100",
        f"vvinn vinn_source 0 pwl({pwl(held(level['n']))})",
        "rvinn vinn_source vinn 100",
        f"vsample sample_source 0 pwl({pwl(sample)})",
        "rsample sample_source sample 300",
        f"vfire fire_source 0 pwl({pwl(fire)})",
        "rfire fire_source cmpclk 300",
        *logic.trim_lines(vdd, trim_code),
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
        *load_lines("p", dac_code, vdd),
        *load_lines("n", dac_code, vdd),
        "",
        ".control",
        "save outp rdy",
        f"tran 0.5n {stop:g}n",
    ]
    for step in range(steps):
        start = FIRST_STEP + step * STEP_CYCLES * PERIOD
        lines.append(f"meas tran out_{step} find v(outp) at={start + 2.9 * PERIOD:g}n")
        lines.append(f"meas tran ready_{step} max v(rdy) from={start + 2 * PERIOD:g}n to={start + 2.5 * PERIOD:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Bench:
    """Decisions of the transistors, one ngspice run for each batch."""

    def __init__(self, corner):
        self.corner, self.runs, self.steps = corner, 0, 0

    def compare(self, trim_code, dac_code, inputs_mv):
        name = f"steps{self.runs:03d}"
        found = ngspice.run(deck(self.corner, trim_code, dac_code, inputs_mv), self.corner["folder"] / "runs", name)
        self.runs += 1
        self.steps += len(inputs_mv)
        return decisions(found, len(inputs_mv), self.corner["vdd"])

    def __call__(self, trim_code, dac_code, count):
        return self.compare(trim_code, dac_code, [0.0] * count)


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


def offset(bench, trim_code, guess=0.0, width=SEARCH_MV):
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
    for _ in range(math.ceil(math.log2((high - low) / RESOLUTION_MV))):
        middle = (low + high) / 2
        if bench.compare(trim_code, MID_SCALE, [middle])[0]:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    corner = ngspice.corner()
    bench = Bench(corner)

    # UNTRIMMED OFFSET AND TRIM STEP
    # The other codes are searched on brackets around where the nominal step puts them.
    untrimmed = offset(bench, TRIM_ZERO)
    below = offset(bench, TRIM_ZERO - 1, untrimmed - SLOPE * STEP_GUESS_MV, 2.0)
    lowest = offset(bench, 0, untrimmed - SLOPE * TRIM_ZERO * STEP_GUESS_MV, 16.0)
    highest = offset(bench, TRIM_CODES - 1, untrimmed + SLOPE * (TRIM_ZERO - 1) * STEP_GUESS_MV, 16.0)
    mean_step = SLOPE * (highest - lowest) / (TRIM_CODES - 1)
    carry_step = SLOPE * (untrimmed - below)

    # TRIM PROCEDURE AND TRIMMED OFFSET
    result = trim(bench, SLOPE, search_votes=5, final_votes=31)
    trimmed = offset(bench, result.code, untrimmed + SLOPE * (result.code - TRIM_ZERO) * mean_step, 2.0)

    print(f"trim code {result.code} after {result.decisions} decisions; {bench.steps} steps in {bench.runs} runs")
    print(f"offsets at codes 0, 15, 16 and 31: {lowest:.3f} {below:.3f} {untrimmed:.3f} {highest:.3f} mV")
    print(f"offset_untrimmed_mv = {untrimmed:.4f}")
    print(f"trim_step_mv = {mean_step:.4f}")
    print(f"trim_step_mv = {carry_step:.4f}")
    print(f"offset_trimmed_mv = {trimmed:.4f}")


if __name__ == "__main__":
    sys.exit(main())
