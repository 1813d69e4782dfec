"""Decks and ngspice runs for the benches that search codes or post-process."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.sp"
PARENTS = ROOT / "benches" / "parents.sp"


class SimulationError(RuntimeError):
    """Raised when ngspice fails or leaves a result out."""


def context():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def settings(**codes):
    """.param lines for a fixture; unnamed settings take their defaults."""
    values = {"gain": 24, "notch": 16, "cbank": 8, "bypass": 0, "loopback": 0, "atsel": 0,
              "ramp": 0, "tramp": 10e-6, "tbypass": 1.0,
              "incm": float(os.environ.get("SIGNOFF_INCM", 0.9))}
    unknown = set(codes) - set(values)
    if unknown:
        raise ValueError("unknown setting " + ", ".join(sorted(unknown)))
    values.update(codes)
    return "\n".join(f".param {name}={value}" for name, value in values.items())


def parent_cells():
    """Files of the levels above the listed cells, as benches/parents.sp names them."""
    files = [line.split()[1] for line in PARENTS.read_text().splitlines() if line.startswith(".include")]
    return {Path(name).stem: ROOT / name for name in files}


def absolute_includes(text):
    return "\n".join(f".include {ROOT / line.split()[1]}" if line.startswith(".include ") else line
                     for line in text.splitlines())


def fixture_text():
    """The channel fixture with absolute includes."""
    files = parent_cells()
    lines = []
    for line in FIXTURE.read_text().splitlines():
        if line.startswith(".include benches/parents.sp"):
            lines += [f".include {path}" for path in files.values()]
        else:
            lines.append(line)
    return "\n".join(lines)


# fixture sources of each code, least significant bit first
SOURCES = {"gain": ["vg0", "vg1", "vg2", "vg3", "vg4"], "notch": ["vn0", "vn1", "vn2", "vn3", "vn4"],
           "cbank": ["vc0", "vc1", "vc2", "vc3"], "bypass": ["vbyp"], "loopback": ["vloop"],
           "atsel": ["va0", "va1"]}


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SimulationError("SIGNOFF_VDD is unset")
    return float(value)


def alter_codes(codes, vdd):
    """alter lines that set the fixture's code sources for .op and .ac."""
    lines = []
    for name, value in codes.items():
        sources = SOURCES[name]
        if not 0 <= value < 2 ** len(sources):
            raise ValueError(f"{name} = {value} is out of range")
        for k, source in enumerate(sources):
            lines.append(f"alter {source} dc={vdd * ((value >> k) & 1):g}")
    return lines


def deck(title, header, netlist, body, fixture=True):
    """A deck with the channel fixture, another fixture file (a path), or none (False)."""
    lines = [f"* {title}"] + [f".include {path}" for path in (header, netlist) if path]
    if fixture is True:
        lines.append(fixture_text())
    elif fixture:
        lines.append(absolute_includes(Path(fixture).read_text()))
    lines += [body, ".end", ""]
    return "\n".join(lines)


# ngspice's last resort for a failed operating point is a transient from zero,
# whose end state depends on its length. "optran 1 1 1 0 0 0" keeps Newton, gmin
# and source stepping and removes that fallback, so a failed operating point
# fails its run.
SPICEINIT = "set num_threads=1\noptran 1 1 1 0 0 0\n"

# log lines that void a run, besides those that begin with "error"
FAILURES = ("fatal", "no such vector", "redefinition", "transient op started",
            "too many iterations without convergence", "simulation(s) aborted")


def check_log(log, source):
    """Raises on the first line of an ngspice log that voids the run."""
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or any(failure in low for failure in FAILURES):
            raise SimulationError(f"{source}: {line.strip()}")


def run(text, folder, name):
    """Runs one deck in batch mode and returns its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads this before the circuit; set later, the thread count is ignored.
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, path.name)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    return log


def echoed(log, name):
    """The value printed as 'name = value' by a deck; a missing one fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(log)
    if not found:
        raise SimulationError(f"{name} was not printed")
    return float(found[-1])


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector comes as two columns under the same name, real then imaginary.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or not rows:
        raise SimulationError(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: columns do not match the {len(names)} names")
    table = {}
    k = 0
    while k < len(names):
        if k + 1 < len(names) and names[k + 1] == names[k]:
            table[names[k]] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            table[names[k]] = data[:, k]
            k += 1
    return table
