import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
TROUBLE = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*\bfailed!.*"
                     r"|.*no such vector.*|.*unable to open.*|.*could not find a valid modelname.*)$")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name):
    """Run a deck in batch mode in its own folder and return the values it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = TROUBLE.findall(log)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{folder / name}.log: {trouble[0].strip() if trouble else f'ngspice exit {done.returncode}'}")
    return values(log)


def values(log):
    found = {}
    for name, number in VALUE.findall(log):
        found[name.lower()] = float(number)
    return found


def corner():
    """The conditions that signoff sets for a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
