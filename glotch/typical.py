"""The whole channel at the typical corner for one set of codes: gain at 1 MHz, 20 MHz rejection, supply current."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from glotch import spice
from glotch.benches.common import AC_SOURCES

RANGES = {"gain": 31, "notch": 31, "cbank": 15}
LAYOUT = spice.ROOT / "build" / "layout" / "notch_core.gds"
MERGED = spice.ROOT / "build" / "layout" / "notch_core.merged.spice"


def code(name, text):
    try:
        value = int(text, 10)
    except ValueError:
        raise SystemExit(f"{name.upper()}={text!r} is not a whole number (0 to {RANGES[name]})") from None
    if not 0 <= value <= RANGES[name]:
        raise SystemExit(f"{name.upper()}={value} is out of range (0 to {RANGES[name]})")
    return value


def sign_off_settings():
    """The leaf cells and the simulator options that the channel's sign-off uses."""
    with open(spice.ROOT / "signoff" / "glotch.toml", "rb") as handle:
        config = tomllib.load(handle)
    return config["library"]["cells"], config["spice"]["options"]


def core_netlist():
    """The notch core's merged extraction when the layout has been drawn, else its schematic."""
    if MERGED.is_file():
        return MERGED, f"extracted from {LAYOUT.relative_to(spice.ROOT)}, fingers merged ({MERGED.relative_to(spice.ROOT)})"
    return spice.ROOT / "cells" / "notch_core.spice", "schematic (cells/notch_core.spice); run make layout for the drawn core"


def kit_lines(core):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is unset")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"{library} is missing")
    # Leaf cells only: the fixture brings the levels above them, and the core's own file its children.
    cells, options = sign_off_settings()
    files = [core if cell == "notch_core" else spice.ROOT / "cells" / f"{cell}.spice" for cell in cells]
    return ([f".lib {library} tt", f".option {options}", ".temp 27", ".param vdd=1.8"]
            + [f".include {path}" for path in files])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name in RANGES:
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    gain, notch, cbank = (code(name, getattr(args, name)) for name in RANGES)

    folder = spice.ROOT / "build" / "typical"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "kit.sp"
    core, described = core_netlist()
    header.write_text("\n".join(kit_lines(core)) + "\n")
    body = "\n".join([
        spice.settings(gain=gain, notch=notch, cbank=cbank, bypass=0), AC_SOURCES,
        ".control", "set num_threads=1",
        "ac lin 20 1meg 20meg",
        "let gain_db = db(v(outp)-v(outn))",
        "let enabled = gain_db[19]", "let wanted = gain_db[0]", 'echo "gain_1mhz_db = $&wanted"',
        'echo "enabled_20mhz_db = $&enabled"',
        "alterparam bypass=1", "reset", "ac lin 1 20meg 20meg",
        "let bypassed = db(v(outp)-v(outn))", 'echo "bypassed_20mhz_db = $&bypassed"',
        "alterparam bypass=0", "reset", "tran 5n 3u",
        "meas tran iavg avg i(vsup) from=2u to=3u",
        "let idd = -1000*iavg", 'echo "supply_ma = $&idd"', ".endc"])
    deck = spice.deck(f"typical GAIN={gain} NOTCH={notch} CBANK={cbank}", header, None, body)
    log = spice.run(deck, folder, "typical")
    print(f"GAIN={gain} NOTCH={notch} CBANK={cbank} at tt (1.8 V, 27 C)")
    print(f"notch core           {described}")
    print(f"gain at 1 MHz        {spice.echoed(log, 'gain_1mhz_db'):8.2f} dB")
    rejection = spice.echoed(log, "bypassed_20mhz_db") - spice.echoed(log, "enabled_20mhz_db")
    print(f"20 MHz rejection     {rejection:8.2f} dB (notch enabled against bypassed)")
    print(f"supply current       {spice.echoed(log, 'supply_ma'):8.3f} mA")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"typical: {error}")
