import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build/signoff/juris/spec/values.csv"
LIMITS = ROOT / "signoff/juris.limits.toml"
PROJECT = ROOT / "signoff/juris.toml"
DATASHEET = ROOT / "doc/datasheet.md"
START = "<!-- Rows below are written by `make datasheet` from build/signoff/juris/spec/values.csv. -->"
END = "<!-- End of the written rows. -->"
CORNERS = ["tt", "slow", "fast"]

# Where each bench's figures come from.
SOURCES = {
    "convert": "transistors, drawn cells extracted, array schematic",
    "trim": "transistors, drawn cells extracted, reduced array",
    "memory": "transistors, drawn cells extracted, reduced array",
    "sample": "transistors, drawn cells extracted, array schematic",
    "overlap": "transistors, phase and front end extracted, array schematic",
    "noise": "extracted comparator, .noise estimate",
    "startup": "extracted comparator",
    "spectrum": "model, parameters from block runs at the corner",
    "linearity": "model, array from a .ac of juris_dac under mismatch",
    "logic": "RTL and model in Icarus",
    "flow": "logic after the OpenROAD flow",
    "area": "drawn cells and the estimated array",
    "comparator_trim": "extracted comparator",
    "dac_settle": "schematic array",
    "phase": "extracted phase drivers",
    "frontend": "extracted front end",
    "comparator": "extracted comparator",
}


# Rows whose figure comes from elsewhere than the rest of their bench.
ROW_SOURCES = {"model_agreement": "model against the transistor codes of convert"}


def rows():
    limits = tomllib.loads(LIMITS.read_text())["spec"]
    project = tomllib.loads(PROJECT.read_text()).get("spec", [])
    return limits + project


def values():
    found = {}
    with open(VALUES, newline="") as table:
        for record in csv.DictReader(table):
            found.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return found


def worst(row, measured):
    """The value furthest on the wrong side of the row's limit, of those given."""
    if "max" in row and "min" not in row:
        return max(measured)
    if "min" in row and "max" not in row:
        return min(measured)
    if "min" in row:
        return max(measured, key=lambda value: max(row["min"] - value, value - row["max"]))
    return max(measured, key=abs)


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "reported"


def corners_of(row):
    """The corners a row is judged at: its own list, typical alone for samples, or all three."""
    return row.get("corners") or (["tt"] if row.get("samples") else CORNERS)


def cell(row, measured, corner):
    here = [(where, value) for where, value in measured if re.match(r"[\w-]+", where)[0] == corner]
    if not here:
        return "" if corner not in corners_of(row) else "not run"
    if row.get("statistic"):
        # signoff gives the statistic of all samples as one value, with their count in its place
        where, value = here[0]
        count = re.search(r"of (\d+) samples", where)
        if len(here) != 1 or not count:
            raise ValueError(f"{row['name']}: no single {row['statistic']} of samples at {corner}")
        return f"{value:.3g} ({row['statistic']} of {count[1]} samples)"
    return f"{worst(row, [value for _, value in here]):.5g}"


def table():
    measured = values()
    lines = ["| Row | Limit | tt | slow | fast | Figure from |", "|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        bench = row["figure"].split(".")[0]
        found = measured.get(row["name"], [])
        cells = [cell(row, found, corner) for corner in CORNERS]
        source = ROW_SOURCES.get(row["name"], SOURCES.get(bench, bench))
        lines.append(f"| {name} | {limit(row)} | {' | '.join(cells)} | {source} |")
    return "\n".join(lines)


def main():
    text = DATASHEET.read_text()
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{DATASHEET} has no place for the rows")
    DATASHEET.write_text(pattern.sub(lambda _: f"{START}\n\n{table()}\n\n{END}", text))


if __name__ == "__main__":
    sys.exit(main())
