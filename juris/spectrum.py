import math
import sys
import time
from pathlib import Path

import numpy as np

from . import model, ngspice

# RECORD
# 2048 conversions at 4 MS/s with 1021 input cycles, a prime and so coprime with the record:
# every conversion sees its own phase, and the tone is 1.994 MHz, 6 bins below Nyquist. The
# harmonics up to the ninth fold at least 6 bins from the carrier and from DC.
CONVERSIONS = 2048
CYCLES = 1021
SAMPLE_RATE = 4e6
FULL_SCALE = 0.9
# The amplitude is 0.5 dB below full scale, which leaves about 28 LSB at either end for the
# offset and gain error, so that the codes never clip.
AMPLITUDE = FULL_SCALE * 10 ** (-0.5 / 20)
PHASE = 0.1  # rad, keeps the first sample off a zero crossing
LEAKAGE_DBC = -40.0
CODES = 1024


def read_record(path, count=CONVERSIONS):
    """Codes of a record, one a line; an empty file, a non-number, a code out of range or a wrong count fails."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    words = text.split()
    if not words:
        raise ValueError(f"{path}: the record is empty")
    codes = []
    for word in words:
        if not word.isdigit():
            raise ValueError(f"{path}: {word!r} is not a code")
        if int(word) >= CODES:
            raise ValueError(f"{path}: {word} is out of the 10-bit range")
        codes.append(int(word))
    if len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes, not {count}")
    return codes


def figures(samples, cycles):
    """SNDR and SFDR in dB of a coherent record whose carrier lies in bin cycles.

    The bins from 1 to Nyquist are used, without a window, and DC is left out.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16 or samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError(f"a record of {count} finite samples is too short")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent: they must be coprime, below Nyquist")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0
    carrier = power[cycles]
    if carrier <= 0 or int(np.argmax(power)) != cycles:
        raise ValueError(f"the carrier is not in bin {cycles}; the largest bin is {int(np.argmax(power))}")
    neighbours = max(power[cycles - 1], power[cycles + 1])
    if neighbours > carrier * 10 ** (LEAKAGE_DBC / 10):
        raise ValueError(f"the carrier leaks {10 * math.log10(neighbours / carrier):.1f} dBc into its neighbours; "
                         "the record is not coherent")
    rest = np.delete(power, [0, cycles])
    if rest.sum() <= 0:
        raise ValueError("the record holds nothing but its carrier")
    return 10 * math.log10(carrier / rest.sum()), 10 * math.log10(carrier / rest.max())


def main():
    corner = ngspice.corner()
    folder = corner["folder"]
    started = time.process_time()

    # BLOCK RUNS
    params, report = model.block_params(corner)
    for line in report:
        print(line)

    # CONVERSIONS
    frequency = CYCLES / CONVERSIONS * SAMPLE_RATE
    trim_code = model.best_trim(params)
    before = model.child_seconds()
    codes = model.run_model(folder / "spectrum", params, trim_code, CONVERSIONS, sine=(AMPLITUDE, frequency, PHASE))
    sndr, sfdr = figures(codes, CYCLES)
    print(f"model run: {CONVERSIONS} conversions at trim code {trim_code}, {frequency / 1e6:.5f} MHz, "
          f"{AMPLITUDE:.4f} V peak, codes {min(codes)} to {max(codes)}, "
          f"{model.child_seconds() - before:.1f} s CPU")
    print(f"whole bench: {time.process_time() - started + model.child_seconds():.1f} s CPU")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")


if __name__ == "__main__":
    sys.exit(main())
