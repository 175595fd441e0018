import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, ngspice

BENCH = model.ROOT / "benches/linearity/juris_ramp_tb.sv"
CODES = 1024
HITS = 16  # ramp steps a code, so each code's width reads to 1/16 LSB
OVERRANGE = 2  # LSB beyond full scale at each end
DNL_LIMIT = 0.5
RUN_SECONDS = 60


def read_codes(path):
    """Codes of a ramp record, one integer from 0 to 1023 a line."""
    text = Path(path).read_text()
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            code = int(line)
        except ValueError:
            raise ValueError(f"{path}, line {number}: {line!r} is not a code") from None
        if not 0 <= code < CODES:
            raise ValueError(f"{path}, line {number}: {code} is not a 10-bit code")
        codes.append(code)
    if not codes:
        raise ValueError(f"{path} holds no codes")
    return np.array(codes)


def dnl_inl(codes):
    """DNL and end-point INL in LSB of codes 1 to 1022 from the code histogram of a linear ramp.

    The ramp must run past both ends of full scale, so the end codes are excluded and the
    mean count of the others is the width of one LSB.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("a ramp record is a non-empty list of integer codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError("a code lies outside 0 to 1023")
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both ends of full scale")
    inner = counts[1:-1]
    width = inner.mean()
    if width < 4:
        raise ValueError(f"{width:.2f} hits a code are too few for a DNL")
    dnl = inner / width - 1
    edges = np.concatenate([[0.0], np.cumsum(dnl)])
    inl = edges[:-1] - np.linspace(edges[0], edges[-1], len(dnl) + 1)[:-1]
    return dnl, inl


def dnl_ok(dnl):
    return bool(np.abs(dnl).max() <= DNL_LIMIT)


def array_params(arrays):
    """Model parameters for a ramp: the arrays measured, no offset, noise or sampled error."""
    params = model.ideal()
    for side in "pn":
        params.update({f"cap_{side}_{bit}": value for bit, value in enumerate(getattr(arrays, side))})
    params.update(cap_top_p=arrays.top_p, cap_top_n=arrays.top_n)
    params.update(track_tau_ns=1.0, track_step_ns=4.0)  # any settled tracking, since DNL is static
    return params


def ramp(folder, params, vcm):
    """Run the ramp through juris_sar and the model and return its codes."""
    model.write_params(folder / "juris_adc_model.params", params)
    target = model.compile_model(folder, [BENCH], name="juris_ramp_tb.vvp")
    model.run_vvp(folder, target, [f"+hits={HITS}", f"+overrange={OVERRANGE}", f"+vcm={vcm}"],
                  log="juris_ramp_tb.log", timeout=RUN_SECONDS)
    codes = read_codes(folder / "codes.txt")
    expected = (CODES + 2 * OVERRANGE) * HITS
    if len(codes) != expected:
        raise ngspice.SimulationError(f"the ramp gave {len(codes)} codes, not {expected}")
    return codes


def main():
    corner = ngspice.corner()
    codes = ramp(corner["folder"], array_params(model.array_caps(corner)), corner["vcm"])
    dnl, inl = dnl_inl(codes)
    worst = 1 + int(np.argmax(np.abs(dnl)))
    np.savetxt(corner["folder"] / "dnl_inl.txt", np.column_stack([np.arange(1, CODES - 1), dnl, inl]),
               fmt=["%d", "%.5f", "%.5f"], header="code dnl_lsb inl_lsb")
    print(f"largest DNL at code {worst}, INL within {np.abs(inl).max():.3f} LSB")
    print(f"dnl_max_lsb = {np.abs(dnl).max():.4f}")
    print(f"inl_max_lsb = {np.abs(inl).max():.4f}")
    print(f"dnl_ok = {int(dnl_ok(dnl))}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"linearity: {error}")
