"""Block simulations for the model, run by ngspice inside a sign-off command bench.

Each deck in benches/ is a plain deck written for the sign-off command, which adds the
models and the cells. Here the same is done by hand: the run's header ($SIGNOFF_HEADER),
the extracted array ($SIGNOFF_NETLIST), the other leaf blocks from their schematics and
the kit's standard cells from its SPICE, as signoff/gouri.toml lists them.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gouri.toml"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*\S)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|op failed|sweep failed",
                   re.I)


class SimulationError(RuntimeError):
    pass


class Run:
    """One corner or sample of a command bench: its folder, header and netlist."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"not run by the sign-off command: {missing} is unset") from None
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        if "SPICE_USERINIT_DIR" not in environ:
            raise SimulationError("SPICE_USERINIT_DIR is unset: ngspice would run without the "
                                  "sign-off command's start-up file")
        self.cells = self._cells()

    def nominal_header(self):
        """The header with mismatch off, for the circuit's systematic terms."""
        text = self.header.read_text()
        if not self.seed:
            return self.header
        text, count = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$",
                              ".param MC_MM_SWITCH=0", text)
        if count != 1:
            raise SimulationError(f"{self.header}: no single MC_MM_SWITCH=1 to turn off")
        path = self.folder / "header_nominal.spice"
        path.write_text(text)
        return path

    def _cells(self):
        library = tomllib.loads(CONFIG.read_text())["library"]
        own, kit = [], []
        for cell in library["cells"]:
            (kit if cell.startswith("sky130_fd_sc_hd__") else own).append(cell)
        kit_text = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
        blocks = []
        for cell in kit:
            match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends\b[^\n]*", kit_text)
            if not match:
                raise SimulationError(f"the kit's SPICE has no {cell}")
            blocks.append(match.group(0))
        drawn = "gouri_iarray"
        files = [ROOT / library["schematic"].format(cell=cell) for cell in own if cell != drawn]
        return {"files": files, "kit": "\n".join(blocks), "drawn": ROOT / f"spice/{drawn}.spice"}

    def assemble(self, deck, header):
        lines = (ROOT / deck).read_text().splitlines()
        cell_files = {path.resolve() for path in self.cells["files"]} | {self.cells["drawn"].resolve()}
        body = [lines[0], f".include {header}", f".include {self.netlist}"]
        body += [f".include {path}" for path in self.cells["files"]]
        body.append(self.cells["kit"])
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower() == ".include":
                path = (ROOT / words[1]).resolve()
                if path in cell_files:
                    continue
                line = f".include {path}"
            body.append(line.replace("$ROOT", str(ROOT)))
        return "\n".join(body) + "\n"

    def simulate(self, deck, name, nominal=False):
        """Runs deck, returns its printed lines; fails on any ngspice error."""
        header = self.nominal_header() if nominal else self.header
        path = self.folder / f"{name}.sp"
        path.write_text(self.assemble(deck, header))
        log = self.folder / f"{name}.log"
        errors = self.folder / f"{name}.err"
        with open(log, "w") as output, open(errors, "w") as notes:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=output, stderr=notes)
        text = log.read_text()
        bad = [line for line in (text + errors.read_text()).splitlines() if ERROR.search(line)]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{deck} failed (exit {result.returncode}): "
                                  + "; ".join(bad[:3]) + f" (log {log})")
        return text.splitlines()


def values(lines, name):
    """Every number printed as 'name = number', in order."""
    found = []
    for line in lines:
        match = VALUE.match(line)
        if match and match.group(1) == name:
            try:
                number = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed value: {line.strip()}") from None
            if not math.isfinite(number):
                raise SimulationError(f"not a number: {line.strip()}")
            found.append(number)
    return found


def value(lines, name):
    found = values(lines, name)
    if len(found) != 1:
        raise SimulationError(f"{name} printed {len(found)} times, once expected")
    return found[0]


def report(name, number):
    print(f"{name} = {number:.6g}")


def command(name, main):
    """Runs a command bench's main: a failed simulation or read exits 1."""
    try:
        main()
    except SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
