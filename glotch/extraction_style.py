"""The notch core extracted by Magic in another of the kit's extraction styles, named as signoff names the default one.

signoff extracts with the kit's default style only. Magic is run here on the flattened GDS that
signoff extract left, with the style given (ngspice(hrhc) or ngspice(lrlc), the high and low
capacitance corners), and each net takes the name that signoff's extraction of the default
style gives the same device terminal: Magic writes the devices of one GDS in one order in
every style.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{top}"
select top cell
expand
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o style.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


class StyleError(RuntimeError):
    """Raised when Magic fails or its netlist cannot be named."""


def devices(lines):
    return [line.split() for line in lines if line[:1].upper() == "X"]


def terminals(words):
    """The nets of a device line: every word before the model name."""
    model = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
    return words[1:model]


def rename(raw, named):
    """Magic's raw netlist of one style with the nets named as in signoff's netlist of the default style."""
    raw_devices, named_devices = devices(raw), devices(named)
    if len(raw_devices) != len(named_devices):
        raise StyleError(f"{len(raw_devices)} devices against {len(named_devices)} in the default extraction")
    names = {}
    for mine, theirs in zip(raw_devices, named_devices):
        if mine[0] != theirs[0] or mine[len(terminals(mine)) + 1:] != theirs[len(terminals(theirs)) + 1:]:
            raise StyleError(f"device {mine[0]} differs from {theirs[0]} of the default extraction")
        for net, name in zip(terminals(mine), terminals(theirs)):
            if names.setdefault(net, name) != name:
                raise StyleError(f"net {net} is both {names[net]} and {name}")
    head = next(line for line in named if line.lower().startswith(".subckt"))
    body = []
    for line in raw:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][:1].upper() == "C":
            nets = words[1:3]
            if any(net not in names for net in nets):
                continue            # a wire piece on no device: nothing to load
            value = words[3]
            if float(re.sub(r"[a-z]+$", "", value) or 0) == 0:
                continue
            body.append(f"{words[0]} {names[nets[0]]} {names[nets[1]]} {value}")
        elif words[0][:1].upper() == "X":
            nets = terminals(words)
            body.append(" ".join([words[0]] + [names[net] for net in nets] + words[len(nets) + 1:]))
        else:
            raise StyleError(f"unread line: {line.strip()}")
    return [head] + body + [".ends " + head.split()[1]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", default="flat", help="the GDS's top cell (signoff's flattened GDS names it flat)")
    parser.add_argument("default", type=Path, help="signoff's extraction of the default style")
    parser.add_argument("style")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    for path in (args.gds, args.default):
        if not path.is_file():
            sys.exit(f"extraction_style: {path} is missing")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    named = args.default.read_text().splitlines()
    cell = next(line.split()[1] for line in named if line.lower().startswith(".subckt"))
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "extract.tcl"
        script.write_text(SCRIPT.format(gds=args.gds.resolve(), top=args.top, style=args.style))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                                cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        output = Path(folder) / "style.spice"
        if "SCRIPT FINISHED" not in log or not output.is_file():
            sys.exit(f"extraction_style: Magic failed:\n{log[-2000:]}")
        raw = output.read_text().splitlines()
    try:
        lines = rename(raw, named)
    except StyleError as error:
        sys.exit(f"extraction_style: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join([f"* {cell}, extracted by Magic in style {args.style}; written by glotch/extraction_style.py"]
                                     + lines) + "\n")
    print(f"{args.target}: {len(devices(lines))} devices, style {args.style}")


if __name__ == "__main__":
    main()
