"""ngspice runs for the model bench, on the netlists that signoff hands to a command bench."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
# ngspice prints "Timestep too small" and then "simulation aborted", and still exits 0
ABORTED = re.compile(r"timestep too small|simulation aborted", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Setup:
    """What every deck of one corner shares: models, corner, cells, and the [spice] settings."""

    def __init__(self, config, header, netlist, folder):
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing: the model bench must run under signoff")
        with open(config, "rb") as handle:
            spice = tomllib.load(handle).get("spice", {})
        self.options = spice.get("options", "")
        self.includes = [expand(path) for path in spice.get("include", [])]
        self.osdi = [expand(path) for path in spice.get("osdi", [])]
        self.init = list(spice.get("init", []))
        self.cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE))

    def preamble(self):
        """The header, then whatever of [spice] it does not carry already."""
        header = self.header.read_text()
        lines = [f".include {self.header}"]
        if self.options and self.options not in header:
            lines.append(f".options {self.options}")
        lines += [f".include {path}" for path in self.includes if path not in header]
        lines.append(f".include {self.netlist}")
        return "\n".join(lines)

    def spiceinit(self):
        # ng_nomodcheck as in signoff's own runs: without it the program deck at
        # ss_cold gives stop errors 0.02 mV away from the program bench's.
        lines = self.init + ["set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi '{path}'" for path in self.osdi]
        return "\n".join(lines) + "\n"


def expand(path):
    path = os.path.expandvars(path)
    if "$" in path:
        raise SimulationError(f"{path}: an environment variable in it is not set")
    return str(ROOT / path) if not os.path.isabs(path) else path


def inline(path, cells, seen=()):
    """A deck's text with its own includes written out, less the files of the listed cells.

    The cells come from signoff's netlist instead, drawn ones extracted."""
    path = pathlib.Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found:
            target = (path.parent / found.group(1)).resolve()
            if target.parent == ROOT / "spice" and target.stem in cells:
                continue
            if not target.is_file():
                raise SimulationError(f"{path}: included file {target} is missing")
            lines.append(inline(target, cells, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def split_deck(text):
    """(title, circuit, control) of a deck written out by inline."""
    title, _, rest = text.partition("\n")
    circuit, marker, control = rest.partition(".control")
    if not marker or ".endc" not in control:
        raise SimulationError(f"deck '{title}' has no .control ... .endc block")
    control = ".control" + control
    control = control[: control.rindex(".endc") + len(".endc")]
    return title, circuit, control


def run(setup, name, title, circuit, control, timeout=3600):
    """Runs one deck in its own folder and returns its printed figures."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(setup.spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, setup.preamble(), circuit, control, ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice did not finish within {timeout} s; see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    problems = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
                or "failed!" in line or ABORTED.search(line)]
    if problems:
        raise SimulationError(f"{name}: {problems[0].strip()}; see {log}")
    return figures(text, name)


def figures(text, name):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return Results(name, found)


class Results(dict):
    """Printed figures of one run; asking for one that is missing or not finite is an error."""

    def __init__(self, name, values):
        super().__init__(values)
        self.name = name

    def __getitem__(self, key):
        if key not in self:
            raise SimulationError(f"{self.name}: no figure '{key}' was printed")
        value = dict.__getitem__(self, key)
        if value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"{self.name}: figure '{key}' is {value}")
        return value
