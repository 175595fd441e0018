import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model
from .trim import TRIM_CODES, TRIM_ZERO, trim

BENCH = model.ROOT / "benches/modeltrim/juris_trim_tb.sv"
CASES = model.ROOT / "tests/cases/model_trim_offsets.txt"
UNIT_SIGMA = 0.01 / 1.5  # the kit's cap_cmim mismatch, 1 %/sqrt(area in um2), for the 1.5 um unit
NOISE_RMS = 0.35e-3  # comparator noise at fast in the error budget, above the .noise estimates
TOP_F = 60e-15
LIMIT_MV = 2.0  # offset_trimmed
SLOPE = -1  # raising the trim code lowers the offset


def sampled_array(seed):
    """Capacitances of both arrays with every unit drawn on its own."""
    generator = np.random.default_rng(seed)
    caps = {}
    for side in "pn":
        for bit in range(11):
            units = 1 << bit if bit < 10 else 1
            drawn = model.UNIT_F * (1 + UNIT_SIGMA * generator.standard_normal(units))
            caps[f"cap_{side}_{bit}"] = float(drawn.sum())
    return caps


def params(offset_mv, step_mv, seed):
    """Model parameters for one case: offset at trim code 16 and a uniform step, both at the input.

    The array inverts the input, so the comparator's own offset is the input's with its sign
    turned and scaled by the array's attenuation.
    """
    values = model.ideal(noise_rms=NOISE_RMS, top_f=TOP_F, seed=seed)
    values.update(sampled_array(seed))
    gain = attenuation(values)
    values.update({f"offset_{code}": -gain * 1e-3 * (offset_mv + SLOPE * (code - TRIM_ZERO) * step_mv)
                   for code in range(TRIM_CODES)})
    return values


def attenuation(values):
    """Top-plate voltage per volt at the input, the same on both sides to first order."""
    array = sum(values[f"cap_p_{bit}"] for bit in range(11))
    return array / (array + values["cap_top_p"])


class ModelBench:
    """Decisions of the model with shorted inputs; every call draws fresh noise."""

    def __init__(self, values, folder):
        self.folder = Path(folder)
        self.values = dict(values)
        self.seeds = np.random.default_rng(values["seed"])
        self.target = self.folder / "juris_trim_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(self.target), str(BENCH), str(model.MODEL)], check=True)

    def __call__(self, trim_code, dac_code, count, input_v=0.0):
        # Verilog's generator gives nearly the same first draws for neighbouring seeds, so
        # each call takes a well-mixed seed.
        self.values["seed"] = int(self.seeds.integers(1, 2**31 - 1))
        model.write_params(self.folder / "juris_adc_model.params", self.values)
        done = subprocess.run(["vvp", "-n", str(self.target), f"+trim={trim_code}", f"+dac={dac_code}",
                               f"+count={count}", f"+vcm={self.values['vcm']}", f"+input={input_v:.9e}"],
                              cwd=self.folder, capture_output=True, text=True, timeout=60)
        answers = [line.split()[1] == "1" for line in done.stdout.splitlines() if line.startswith("decision ")]
        if done.returncode != 0 or len(answers) != count:
            raise RuntimeError(f"the model gave {len(answers)} of {count} decisions: {done.stdout[-300:]}")
        return answers


def converter_offset(bench, trim_code, resolution_mv=0.01):
    """Differential input in mV at which the decision at mid-scale flips, without noise.

    It holds the array's own mismatch at mid-scale as well as the comparator's offset.
    """
    quiet = dict(bench.values, noise_rms=0.0)
    saved, bench.values = bench.values, quiet
    low, high = -100.0, 100.0
    try:
        if bench(trim_code, 512, 1, low * 1e-3) != [True] or bench(trim_code, 512, 1, high * 1e-3) != [False]:
            raise RuntimeError(f"trim code {trim_code}: the offset lies outside {low:g} to {high:g} mV")
        while high - low > resolution_mv:
            middle = (low + high) / 2
            if bench(trim_code, 512, 1, middle * 1e-3)[0]:
                low = middle
            else:
                high = middle
    finally:
        bench.values = saved
    return (low + high) / 2


def residue(case, folder):
    """Trim code and the offset that it leaves at the input, in mV, for one case."""
    bench = ModelBench(params(case["offset_mv"], case["step_mv"], case["seed"]), folder)
    found = trim(bench, SLOPE, search_votes=5, final_votes=31)
    return found.code, converter_offset(bench, found.code)


def cases(path=CASES):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, offset_mv, step_mv, seed = line.split()
            rows.append({"name": name, "offset_mv": float(offset_mv), "step_mv": float(step_mv), "seed": int(seed)})
    return rows


def main():
    with tempfile.TemporaryDirectory() as folder:
        for case in cases():
            code, left = residue(case, folder)
            verdict = "ok" if abs(left) <= LIMIT_MV else "MISS"
            print(f"{case['name']:>10}  offset {case['offset_mv']:+7.2f} mV  step {case['step_mv']:.2f} mV  "
                  f"trim code {code:2d}  residue {left:+6.3f} mV  {verdict}")


if __name__ == "__main__":
    sys.exit(main())
