# ==============================================================================
# spice.py   ngspice runs of the command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"doAnalyses: |Too (few|many) parameters for subcircuit|Unable to open")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner, models and cells that signoff hands a command bench."""

    NAMES = ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in self.NAMES if not environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise SimulationError("this bench runs under signoff (signoff sim signoff/dq.toml BENCH --corner tt); "
                                  "missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS")
        self.temp = float(environ["SIGNOFF_TEMP"]) if environ.get("SIGNOFF_TEMP") else None
        self.cpu = {}

    def head(self, title, includes=()):
        lines = [f"* {title} at {self.name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        return lines + [f'.include "{path}"' for path in includes]

    def run(self, name, lines):
        """Run one deck in the run folder; any error fails the bench."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(list(lines) + [".end", ""]))
        # Shared model cards cut the expansion of a large deck from minutes to
        # seconds; ngspice reads this file before the netlist.
        (self.folder / ".spiceinit").write_text("set ngbehavior=hs\nset num_threads=1\n")
        begin = os.times()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        end = os.times()
        self.cpu[name] = (end.children_user + end.children_system) - (begin.children_user + begin.children_system)
        log.write_text(done.stdout + done.stderr)
        found = ERROR.search(done.stdout + done.stderr)
        if done.returncode != 0 or found:
            why = found.group(0) if found else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice failed on {name}: {why.strip()}; see {log}")
        return done.stdout
