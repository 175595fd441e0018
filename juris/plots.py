import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/juris/spec"
OUT = ROOT / "doc/datasheet"
CORNERS = ["tt", "slow", "fast"]
EDGES_PS = [20, 100, 500, 2000]
FIGURE = dict(figsize=(6.4, 3.6), dpi=100)


def values_of(log, name):
    """Every value printed as 'name = number' in a log, in order."""
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", Path(log).read_text())
    if not found:
        raise ValueError(f"{log} prints no {name}")
    return [float(value) for value in found]


def worst_corner(figure):
    """The corner with the lowest value of a figure in the run's values.csv."""
    rows = [line.split(",") for line in (RUN / "values.csv").read_text().splitlines()[1:]]
    found = {row[1]: float(row[2]) for row in rows if row[0] == figure and row[1] in CORNERS}
    if not found:
        raise ValueError(f"values.csv holds no {figure}")
    return min(found, key=found.get)


def plot_spectrum():
    corner = worst_corner("sndr")
    codes = np.array(spectrum.read_record(RUN / "spectrum" / corner / "spectrum/codes.txt"), dtype=float)
    sndr, sfdr = spectrum.figures(codes, spectrum.CYCLES)
    count = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    full_scale = (spectrum.CODES / 2) ** 2 * count ** 2 / 2  # the bin of a full-scale sine
    frequency = np.arange(len(power)) / count * spectrum.SAMPLE_RATE
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(frequency[1:] / 1e6, 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.set(xlabel="Frequency (MHz)", ylabel="Power (dBFS)", ylim=(-130, 5),
             title=f"Model at {corner}, {count} conversions: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
    axes.grid(alpha=0.3)
    save(figure, "spectrum.png")


def plot_linearity():
    data = np.loadtxt(RUN / "linearity/tt_sample_1/dnl_inl.txt")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(data[:, 0], data[:, 1], linewidth=0.6)
    upper.set(ylabel="DNL (LSB)", title="Model with the array of mismatch sample 1 at tt")
    lower.plot(data[:, 0], data[:, 2], linewidth=0.6)
    lower.set(xlabel="Code", ylabel="INL (LSB)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, "dnl_inl.png")


def plot_overlap():
    figure, (left, right) = plt.subplots(1, 2, **FIGURE)
    for corner in CORNERS:
        log = RUN / "overlap" / corner / "run.log"
        qv = [values_of(log, f"qv_{name}_ff")[0] for name in ("20p", "100p", "500p", "2n")]
        charges = values_of(log, "charge")
        if len(charges) != 10:
            raise ValueError(f"{log} prints {len(charges)} charges, not 10")
        drawn = [(charges[2 * index] - charges[2 * index + 1]) * 1e15 for index in range(1, 5)]
        left.plot(EDGES_PS, qv, marker="o", label=corner)
        right.plot(EDGES_PS, drawn, marker="o", label=corner)
    left.set(xscale="log", xlabel="Edge time (ps)", ylabel="Qv (fF)")
    right.set(xscale="log", xlabel="Edge time (ps)", ylabel="Charge drawn from the input (fC)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend()
    figure.suptitle("Overlap of the bottom-plate switch pairs, one side")
    save(figure, "overlap.png")


def plot_trim():
    figure, axes = plt.subplots(**FIGURE)
    for temperature in (-40, 27, 85):
        log = RUN / "comparator_trim" / f"tt_temp_{temperature}" / "run.log"
        rows = re.findall(r"(?m)^code (\d+) offset ([-+0-9.eE]+) mV", log.read_text())
        if len(rows) != 32:
            raise ValueError(f"{log} prints {len(rows)} trim codes, not 32")
        codes, offsets = zip(*((int(code), float(offset)) for code, offset in rows))
        axes.plot(codes, offsets, marker=".", label=f"{temperature} C")
    axes.set(xlabel="Trim code", ylabel="Comparator offset (mV)", title="Offset against trim code at tt")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "trim.png")


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def main():
    for plot in (plot_spectrum, plot_linearity, plot_overlap, plot_trim):
        plot()


if __name__ == "__main__":
    sys.exit(main())
