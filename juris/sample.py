import os
import sys
from pathlib import Path

from .line import minimax_line
from .ngspice import SimulationError, values

LEVELS = 9


def sampled_error_mv(found):
    """Worst distance of the top-plate difference from its best straight line, referred to the input."""
    try:
        inputs = [found[f"vin_{level}"] for level in range(LEVELS)]
        tops = [found[f"top_{level}"] for level in range(LEVELS)]
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} was not measured") from None
    offset, slope, deviation = minimax_line(inputs, tops)
    if abs(slope) < 0.5:
        raise SimulationError(f"the top plates follow the input with a gain of only {slope:.3f}")
    return 1000 * deviation / abs(slope), slope, offset


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    error, slope, offset = sampled_error_mv(values(log.read_text()))
    print(f"sampled gain {slope:.5f}, offset {offset * 1000:.3f} mV")
    print(f"sampled_error_mv = {error:.4f}")


if __name__ == "__main__":
    sys.exit(main())
