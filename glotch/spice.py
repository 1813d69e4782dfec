"""Decks and ngspice runs for the benches that search codes or post-process."""

import ctypes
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


DEFAULTS = {"gain": 24, "notch": 16, "cbank": 8, "bypass": 0, "loopback": 0, "atsel": 0,
            "ramp": 0, "tramp": 10e-6, "tbypass": 1.0}


def input_common_mode():
    """The input common mode of this run: signoff's --at incm=..., else 0.9 V."""
    return float(os.environ.get("SIGNOFF_INCM", 0.9))


def settings(**codes):
    """.param lines for a fixture; unnamed settings take their defaults."""
    values = dict(DEFAULTS, incm=input_common_mode())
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


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if not value:
        raise SimulationError("SIGNOFF_TEMP is unset")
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


def split_deck(text):
    """The circuit of a deck, and the lines of its control block."""
    circuit, control, inside = [], [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    return "\n".join(circuit), control


class _Library:
    """ngspice's shared library, holding one circuit at a time.

    Reading the channel with the extracted notch core takes 15 to 25 s, longer than
    a dozen operating points, so the AC searches read it once and run each of their
    control blocks against it.
    """

    def __init__(self):
        try:
            self.lib = ctypes.CDLL("libngspice.so")
        except OSError as error:
            raise SimulationError(f"ngspice's shared library: {error}") from None
        self.output = []
        self.exited = []
        self.circuit = None
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        ended = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                 ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

        def printed(line, _ident, _user):
            # each line comes as "stdout ..." or "stderr ..."
            self.output.append(line.decode(errors="replace").split(" ", 1)[-1])
            return 0

        def status(_line, _ident, _user):
            return 0

        def exit_(code, _unload, _quit, _ident, _user):
            self.exited.append(code)
            return 0

        def background(_running, _ident, _user):
            return 0

        # kept on the object, so that ctypes does not free them while ngspice holds them
        self.callbacks = (text(printed), text(status), ended(exit_), running(background))
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                              self.callbacks[3], None)
        for line in SPICEINIT.splitlines():
            self.command(line)

    def command(self, line):
        failed = self.lib.ngSpice_Command(line.encode())
        if failed or self.exited:
            raise SimulationError(f"ngspice failed on '{line}'" + "".join(
                f"; {text}" for text in self.output[-3:]))

    def run(self, circuit, control, folder):
        """Reads the circuit unless it is the one held, then runs the control lines."""
        self.output = []
        if circuit != self.circuit:
            if self.circuit is not None:
                self.circuit = None
                self.command("remcirc")
            path = folder / "circuit.sp"
            path.write_text(circuit + "\n.end\n")
            self.command(f"source {path}")
            self.circuit = circuit
            check_log("\n".join(self.output), path.name)
        self.command(f"cd {folder}")
        for line in control:
            self.command(line)
        return "\n".join(self.output)


_LIBRARY = None


def run_held(text, folder, name):
    """Runs a deck in ngspice's shared library; a deck with the circuit of the last one
    is not read again. The deck is kept as it would run in batch mode, with its log."""
    global _LIBRARY
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    circuit, control = split_deck(text)
    if _LIBRARY is None:
        _LIBRARY = _Library()
    try:
        log = _LIBRARY.run(circuit, control, folder)
    except SimulationError:
        (folder / f"{name}.log").write_text("\n".join(_LIBRARY.output))
        raise
    (folder / f"{name}.log").write_text(log)
    check_log(log, path.name)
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


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 3k, 2p or 1.5meg; units after the scale are ignored."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)
