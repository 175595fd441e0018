import ctypes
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


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class Session:
    """One transient in libngspice that stops at given times, takes new source values and goes on.

    ngspice keeps its state in the library, so a process holds one session at a time.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(self.folder / f"{name}.log", "w")
        self.lines = []
        self.library = ctypes.CDLL("libngspice.so")

        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self.callbacks = [text(self._text), status(lambda *_: 0), leave(self._exit)]
        self.exited = None
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # The library reads no .spiceinit, so its lines are given as commands.
        init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
        if not init.is_file():
            raise SimulationError(f"{init} is missing; run this bench through signoff")
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line)

        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.command(f"source {path}")
        self.started = False

    def _text(self, line, _ident, _user):
        line = line.decode(errors="replace")
        line = line.removeprefix("stdout ").removeprefix("stderr ")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        self.lines = []
        self.log.write(f"> {text}\n")
        failed = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        trouble = TROUBLE.findall("\n".join(self.lines))
        if failed or trouble or self.exited is not None:
            raise SimulationError(f"{self.log.name}: {text}: {trouble[0].strip() if trouble else 'ngspice failed'}")

    def run_to(self, time_ns, step_ns=0.5):
        """Go on with the transient to just past time_ns."""
        self.command("delete all")
        # Six decimals of a nanosecond, since %g would round the stop below the time asked for.
        self.command(f"stop when time > {time_ns:.6f}n")
        if self.started:
            self.command("resume")
        else:
            self.command(f"tran {step_ns:g}n 1")
            self.started = True
        reached = self.vector("time")[-1] * 1e9
        if reached < time_ns - 1e-6:
            raise SimulationError(f"{self.log.name}: the transient stopped at {reached:g} ns, before {time_ns:g} ns")

    def alter(self, source, volts):
        self.command(f"alter {source} dc={volts:.9g}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SimulationError(f"{self.log.name}: no vector {name}")
        length = info.contents.v_length
        return info.contents.v_realdata[:length]
