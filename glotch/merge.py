"""Parallel fingers of a flat Magic extraction merged into one instance each.

Magic writes every finger of a drawn transistor as its own device, and reading and
solving the notch core's 1260 of them dominates the channel's simulation time.
Fingers that share their model, size and nets become one instance with m set to
their count. The kit scales part of each corner's threshold shift by the instance's
own w (a 7/w term in delvto), so an instance with the fingers' total w and nf would
leave tt by up to 1.3 % in drain current; with m the merged instance is its fingers
exactly at every corner. mult carries the count into the kit's mismatch term, whose
sigma goes with 1/sqrt(l*w*mult), since m copies share one draw.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "pd", "as", "ps")


class MergeError(ValueError):
    """Raised on an extraction line that cannot be read."""


def parameters(words):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"'{word}' is not a parameter")
        found[name.lower()] = value
    return found


def value(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([kmunpf]?)", text.strip().lower())
    if not found:
        raise MergeError(f"'{text}' is not a number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def merge(lines):
    """The lines of a flat subcircuit with its transistors' parallel fingers merged.

    Every other line is kept as it is. A transistor whose drain, gate, source and
    body are one net does nothing and is dropped. Returns (lines, fingers read,
    instances written).
    """
    groups, order, kept = {}, [], []
    fingers = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or not MOS.fullmatch(words[5]):
            kept.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        found = parameters(words[6:])
        for key in ("w", "l") + AREAS:
            if key not in found:
                raise MergeError(f"{name} has no {key}")
        if set(found) - {"w", "l", "nf", "m", "mult"} - set(AREAS) or found.get("nf", "1") != "1" or found.get("m", "1") != "1":
            raise MergeError(f"{name} is not a single finger: {line.strip()}")
        fingers += 1
        if drain == gate == source == body:
            continue
        key = (model, found["w"], found["l"], gate, body, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0, "area": {}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = group["area"].setdefault(net, [0.0, 0.0])
            total[0] += value(found[area])
            total[1] += value(found[perimeter])

    merged = []
    for key in order:
        model, w, l, gate, body, _ = key
        group = groups[key]
        drain, source, count = group["drain"], group["source"], group["count"]
        # m multiplies the junctions too, so each copy carries its share of the areas
        if drain == source:
            area, perimeter = (total / 2 / count for total in group["area"][drain])
            sides = (area, perimeter, area, perimeter)
        else:
            sides = tuple(total / count for net in (drain, source) for total in group["area"][net])
        sizes = " ".join(f"{name}={number:.6g}" for name, number in zip(AREAS, sides))
        merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={w} l={l} {sizes} mult={count} m={count}")

    # transistors go where the first one stood, before the wiring capacitors
    body_start = next((k for k, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if body_start is None:
        raise MergeError("no .subckt line")
    return kept[:body_start + 1] + merged + kept[body_start + 1:], fingers, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    if not args.source.is_file():
        sys.exit(f"merge: {args.source} is missing")
    try:
        lines, fingers, instances = merge(args.source.read_text().splitlines())
    except MergeError as error:
        sys.exit(f"merge: {args.source}: {error}")
    if fingers == 0:
        sys.exit(f"merge: {args.source} holds no transistor")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {args.target.name}: written by glotch/merge.py from {args.source.name}, {fingers} fingers as {instances} instances"
    args.target.write_text("\n".join([header] + lines) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
