"""ngspice runs of a command bench, inside signoff's run folder, with the corner's models and cells."""

import fcntl
import hashlib
import os
import re
import shutil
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
        # added to the niceness of each ngspice run: a bench that is off CI's longest path runs behind the others
        self.niceness = 0

    def includes(self):
        # an extra file goes first, since ngspice keeps the first definition of a subcircuit
        files = [self.header, *self.extra, self.netlist, self.root / "spice" / "andsam.spice"]
        return "\n".join(f'.include "{path}"' for path in files)

    def simulate(self, name, body, shared=False):
        """Run one deck in the run folder and return its log. Any ngspice error fails the bench.

        Safe to call from several threads at once: each run's CPU time is its own process's. A shared run is made
        once for every bench of the same signoff run that asks for it with the same body, header and cells (see
        shared_log); it runs at normal priority, since another bench may be waiting for it.
        """
        if shared:
            return self.shared_log(name, body)
        return self._run(name, body, self.niceness)

    def _run(self, name, body, niceness):
        deck = self.folder / f"{name}.spice"
        deck.write_text(f"* {name}\n{self.includes()}\n{body}\n.end\n")
        path = self.folder / f"{name}.log"
        with open(path, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        log = path.read_text(errors="replace")
        if process.returncode or (found := ERRORS.search(log)):
            raise Failed(f"ngspice failed in {name}: {found[0] if process.returncode == 0 else f'exit code {process.returncode}'}; see {name}.log")
        return log

    def shared_key(self, body):
        """The run's identity: its body and the text of every file that it includes, without comment lines (signoff
        names the bench in a comment atop its cells)."""
        texts = [body] + [Path(path).read_text(errors="replace") for path in
                          [self.header, *self.extra, self.netlist, self.root / "spice" / "andsam.spice"]]
        digest = hashlib.sha256()
        for text in texts:
            digest.update("\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")).encode() + b"\0")
        return digest.hexdigest()[:24]

    def shared_log(self, name, body):
        """A block measurement that the loop and model benches both make at a corner, made once.

        signoff runs each bench in .../spec/BENCH/POINT, so spec/shared_runs/KEY holds the log of each such run of
        this signoff run, and signoff empties it before every run; in any other folder the run is made alone. The
        first bench to ask runs the deck while it holds the key's lock; a bench that asks meanwhile waits, then
        copies the log. A run that failed leaves no log, so the next bench runs it again itself.
        """
        spec = self.folder.parent.parent
        if spec.name != "spec":
            return self._run(name, body, 0)  # not signoff's layout, so no folder is known to be emptied
        store = spec / "shared_runs" / self.shared_key(body)
        store.mkdir(parents=True, exist_ok=True)
        with open(store / "lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            kept = store / "run.log"
            if kept.exists():
                origin = (store / "origin").read_text().strip()
                log = kept.read_text(errors="replace")
                (self.folder / f"{name}.log").write_text(f"* the same deck, header and cells as {origin}, so its log\n{log}")
                self.cpu[name] = 0.0
                return log
            log = self._run(name, body, 0)
            shutil.copyfile(self.folder / f"{name}.log", kept)
            (store / "origin").write_text(str(self.folder / f"{name}.spice") + "\n")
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
