import math
import sys

from . import logic, model, ngspice, trimbench
from .trim import trim

# Mid-code positions of the eight DC inputs, in the order converted. Large
# alternating steps put each conversion after its opposite full scale.
POSITIONS = [1020.5, 3.5, 880.5, 150.5, 700.5, 320.5, 512.5, 511.5]
FULL_SCALE = 0.9
READ_CYCLE = 15.5  # code is registered at the start of cycle 14


def differential(position):
    return (position / 512 - 1) * FULL_SCALE


def ideal_code(volts):
    return min(1023, max(0, math.floor(512 * (1 + volts / FULL_SCALE))))


def code_errors(codes, inputs):
    """Code minus ideal code for each input, and the worst in magnitude."""
    if len(codes) != len(inputs) or not codes:
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    errors = []
    for code, volts in zip(codes, inputs):
        if not isinstance(code, int) or not 0 <= code <= 1023:
            raise ValueError(f"{code!r} is not a 10-bit code")
        errors.append(code - ideal_code(volts))
    return errors, max(errors, key=abs)


def read_codes(found, count):
    """Codes from the measured bits code_K_B (1 V high), which must each be a clean level."""
    codes = []
    for conversion in range(count):
        code = 0
        for bit in range(10):
            name = f"code_{conversion}_{bit}"
            if name not in found:
                raise ngspice.SimulationError(f"{name} was not measured")
            level = found[name]
            if 0.1 < level < 0.9:
                raise ngspice.SimulationError(f"{name} = {level:g} is neither 0 nor 1")
            code |= (level > 0.5) << bit
        codes.append(code)
    return codes


def input_source(name, sign, inputs, vcm):
    """PWL for one input: each value is held from the middle of the previous conversion."""
    points = [(0.0, 0.0), (logic.POWER_UP_NS, vcm + sign * inputs[0] / 2)]
    for index, volts in enumerate(inputs[1:], start=1):
        change = logic.FIRST_TRACK + (index - 1) * logic.CONVERSION_NS + 120
        points += [(change, points[-1][1]), (change + 1, vcm + sign * volts / 2)]
    text = " ".join(f"{time:g}n {level:.6f}" for time, level in points)
    return [f"v{name} {name}_source 0 pwl({text})", f"r{name} {name}_source {name} 100"]


def deck(corner, inputs, trim_code):
    vdd = corner["vdd"]
    stop = logic.FIRST_TRACK + len(inputs) * logic.CONVERSION_NS + 1
    lines = [
        "* JURIS conversion of DC inputs",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        f'.include "{logic.ROOT}/ip/juris_adc.spice"',
        "",
        *logic.supply_lines(vdd, corner["vref"], corner["vcm"], power_up=True),
        "",
        "* INPUTS",
        *input_source("vinp", 1, inputs, corner["vcm"]),
        *input_source("vinn", -1, inputs, corner["vcm"]),
        "",
        "* TRIM",
        *logic.trim_lines(vdd, trim_code),
        "",
        *logic.logic_lines(vdd),
        "",
        logic.adc_instance(),
        "",
        ".control",
        "save i(vdd) i(vrefp) " + " ".join(f"code{bit}" for bit in range(10)),
        "* The run powers up from zero, since the operating point of the whole converter does not converge.",
        f"tran 0.5n {stop:g}n uic",
        f"meas tran idd avg i(vdd) from={logic.FIRST_TRACK:g}n to={stop - 1:g}n",
        f"meas tran iref avg i(vrefp) from={logic.FIRST_TRACK:g}n to={stop - 1:g}n",
    ]
    for conversion in range(len(inputs)):
        at = logic.FIRST_TRACK + conversion * logic.CONVERSION_NS + READ_CYCLE * logic.PERIOD_NS
        lines += [f"meas tran code_{conversion}_{bit} find v(code{bit}) at={at:g}n" for bit in range(10)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_codes(corner, trim_code, inputs):
    """Codes of the real-number model for DC inputs, with parameters from its own block runs at this corner."""
    params, report = model.block_params(corner, asked=[trim_code])
    codes = model.run_model(corner["folder"] / "model_convert", params, trim_code, len(inputs), inputs=inputs)
    return codes, report


def model_difference(predicted, codes):
    """Largest distance between the model's codes and the transistors' codes."""
    if len(predicted) != len(codes) or not codes:
        raise ValueError(f"{len(predicted)} model codes for {len(codes)} transistor codes")
    return max(abs(ours - theirs) for ours, theirs in zip(predicted, codes))


def main():
    corner = ngspice.corner()
    inputs = [differential(position) for position in POSITIONS]

    # TRIM
    # The same procedure and reduced array as the trim bench, at this corner and sample.
    bench = trimbench.Bench(corner)
    result = trim(bench, trimbench.SLOPE, search_votes=5, final_votes=31)
    print(f"trim code {result.code} after {result.decisions} decisions; {bench.steps} steps on the reduced array")

    # CONVERSIONS
    logic.compile_logic(corner["folder"])
    found = ngspice.run(deck(corner, inputs, trim_code=result.code), corner["folder"], "convert")
    codes = read_codes(found, len(inputs))
    errors, worst = code_errors(codes, inputs)
    for index, (volts, code, error) in enumerate(zip(inputs, codes, errors)):
        print(f"input {index}: {volts * 1000:+9.3f} mV  code {code:4d}  ideal {ideal_code(volts):4d}  error {error:+d}")
    print(f"code_error_lsb = {abs(worst)}")
    # ngspice counts a source's current into its positive node, so the drawn current is negative
    print(f"idd_ua = {-found['idd'] * 1e6:.3f}")
    print(f"iref_ua = {-found['iref'] * 1e6:.3f}")

    # MODEL
    # The model runs on its own block runs at this corner, with the trim code found above.
    predicted, report = model_codes(corner, result.code, inputs)
    for line in report:
        print(line)
    for index, (ours, theirs) in enumerate(zip(predicted, codes)):
        print(f"input {index}: model code {ours:4d}  transistor code {theirs:4d}")
    print(f"model_diff_lsb = {model_difference(predicted, codes)}")


if __name__ == "__main__":
    sys.exit(main())
