import os
import re
import subprocess
import sys
from pathlib import Path

from . import model

BENCH = model.ROOT / "benches/logic/juris_sar_tb.sv"
RESET_BENCH = model.ROOT / "benches/logic/juris_sar_reset_tb.sv"
PARAMS = "juris_adc_model.params"  # the model's default file name, read from the run folder
RUN_SECONDS = 120

# Each bench ends with one summary line, and reports every count it adds in a line of its own.
SUMMARY = re.compile(r"SUMMARY checks=(\d+) (\w+)=(\d+)(?: codes=(\d+))?")
REPORTED = {"failures": "FAIL ", "unknowns": "UNKNOWN "}


class BenchError(RuntimeError):
    pass


def summary(log, counted):
    """The count named counted and the number of checks from a bench's log, which must agree with its report lines."""
    lines = [line.strip() for line in log.splitlines() if line.lstrip().startswith("SUMMARY")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match or match[2] != counted:
        raise BenchError(f"garbled summary line {lines[0]!r}")
    checks, count = int(match[1]), int(match[3])
    if checks == 0 or count > checks:
        raise BenchError(f"{count} {counted} of {checks} checks in {lines[0]!r}")
    reported = sum(line.startswith(REPORTED[counted]) for line in log.splitlines())
    if reported != count:
        raise BenchError(f"the summary counts {count} {counted}, and {reported} lines report one")
    return count, checks


def run(folder, name, target):
    """Run a compiled bench in the run folder and keep its log there."""
    try:
        done = subprocess.run(["vvp", "-n", str(target)], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in {RUN_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp exit {done.returncode} on {name}; see {folder / name}.log")
    return log


def compile_reset_bench(folder):
    target = folder / "juris_sar_reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(RESET_BENCH), str(model.SAR)], check=True)
    return target


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # SELF-CHECKING BENCH
    model.write_params(folder / PARAMS, model.ideal())
    log = run(folder, "juris_sar_tb", model.compile_model(folder, [BENCH], name="juris_sar_tb.vvp"))
    failures, checks = summary(log, "failures")
    for line in log.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"logic bench: {failures} of {checks} checks failed")

    # RESET TEST
    log = run(folder, "juris_sar_reset_tb", compile_reset_bench(folder))
    unknowns, checks = summary(log, "unknowns")
    for line in log.splitlines():
        if line.startswith("UNKNOWN "):
            print(line)
    print(f"reset test: {unknowns} unknown output bits in {checks} bit checks")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"logic bench: {error}")
