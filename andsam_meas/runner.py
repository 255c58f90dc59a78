"""ngspice runs of a command bench, inside signoff's run folder, with the corner's models and cells."""

import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|Too (few|many) parameters|is not a valid|no such vector", re.M)


class Failed(Exception):
    pass


class Runner:
    """signoff sets SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment.get("SIGNOFF_TEMP", "27"))
        except (KeyError, ValueError) as error:
            raise Failed(f"run this under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD ({error})") from None
        self.corner = environment.get("SIGNOFF_CORNER", "")
        self.root = Path.cwd()
        self.cpu = {}
        self.extra = []

    def includes(self):
        # an extra file goes first, since ngspice keeps the first definition of a subcircuit
        files = [self.header, *self.extra, self.netlist, self.root / "spice" / "andsam.spice"]
        return "\n".join(f'.include "{path}"' for path in files)

    def simulate(self, name, body):
        """Run one deck in the run folder and return its log. Any ngspice error fails the bench.

        Safe to call from several threads at once: each run's CPU time is its own process's.
        """
        deck = self.folder / f"{name}.spice"
        deck.write_text(f"* {name}\n{self.includes()}\n{body}\n.end\n")
        path = self.folder / f"{name}.log"
        with open(path, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        log = path.read_text(errors="replace")
        if process.returncode or (found := ERRORS.search(log)):
            raise Failed(f"ngspice failed in {name}: {found[0] if process.returncode == 0 else f'exit code {process.returncode}'}; see {name}.log")
        return log

    def bench_deck(self, path):
        """A bench deck's body without its title line and .end, to be run through simulate."""
        lines = (self.root / path).read_text().splitlines()
        return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def figures(log, names):
    """The last 'name = number' that a log prints for each name."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise Failed(f"the log printed no {name}")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise Failed(f"{name} = {match[-1]} is not a number") from None
    return found
