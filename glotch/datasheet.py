"""Datasheet of the Glotch channel from the last sign-off's records and the model's results."""

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "glotch.toml"
PENDING = ROOT / "signoff" / "pending"
NETLIST = ROOT / "cells" / "glotch.spice"
SEQUENCER = ROOT / "rtl" / "glotch_seq.sv"
LAYOUT_PICTURE = ROOT / "doc" / "notch_core_layout.png"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COLUMNS = {                               # required columns, then the prefix of the swept ones
    "gain_response": (["frequency_hz"], "code"),
    "notch_response": (["frequency_hz"], "cbank"),
    "notch_map": (["corner", "cbank", "notch", "centre_mhz", "depth_db"], None),
    "noise": (["frequency_hz", "total_nv_rthz"], None),
    "im3": (["corner", "gain", "level_mvpp", "im3_dbc"], None),
    "desense": (["source", "corner", "notch", "wanted_dbv", "leakage_dbv", "margin_db"], None),
}
TEXT_COLUMNS = {"corner", "source"}
OTHER_SOURCES = {
    "model": "model against the extracted core",
    "testmode": "transistors (extracted core) against the model",
    "sequencer": "RTL in Icarus",
    "sequencer_flow": "routed layout (OpenROAD, slow and fast Liberty)",
}

# Pins as in the architecture's port list, by the netlist's node names
CHANNEL_PINS = [
    ("VDD, VSS", "vdd vss", "supply", "1.71 to 1.89 V"),
    ("INP, INN", "inp inn", "in", "beat signal, DC-coupled, common mode 0.8 to 1.0 V, source at most 200 Ω per side"),
    ("TIN_P, TIN_N", "tin_p tin_n", "in", "loopback tone from the tester, same levels as INP and INN"),
    ("OUTP, OUTN", "outp outn", "out", "common mode VCM, load 2 pF per side and 20 kΩ differential"),
    ("ATP, ATN", "atp atn", "out", "analog test output through followers, load 10 pF per side"),
    ("IREF", "iref", "in", "10 µA sourced into the pin"),
    ("GAIN[4:0]", "g0 g1 g2 g3 g4", "in", "gain in dB"),
    ("NOTCH[4:0]", "n0 n1 n2 n3 n4", "in", "Gm DAC code"),
    ("CBANK[3:0]", "c0 c1 c2 c3", "in", "C2 code, a higher code gives a lower notch centre"),
    ("BYPASS", "bypass", "in", "1 disconnects the notch, clamps it and turns its Gm cells off"),
    ("LOOPBACK", "loopback", "in", "1 feeds TIN_P and TIN_N to the channel in place of INP and INN"),
    ("ATSEL[1:0]", "as0 as1", "in", "test output: 0 off, 1 biquad output, 2 notch node, 3 PGA A output"),
]
SEQUENCER_PINS = [
    ("CLK", "clk", "in", "clock, at most 50 MHz"),
    ("RST_N", "rst_n", "in", "reset, active low"),
    ("TEST_EN", "test_en", "in", "1 hands CBANK, LOOPBACK and BYPASS to the sequencer"),
    ("STROBE", "strobe", "in", "asynchronous, each pulse steps CBANK by one code"),
    ("DONE", "done", "out", "1 once the sweep has passed CBANK 15"),
]


class DatasheetError(Exception):
    pass


# READERS

def text(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def cells(line):
    return [cell.strip() for cell in line.strip().removeprefix("|").removesuffix("|").split("|")]


def read_table(path):
    """Rows of the sign-off's table.md, keyed by their about text."""
    lines = [line for line in text(path).splitlines() if line.startswith("|")]
    if not lines or cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    rows = {}
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: {len(row)} cells in {line!r}")
        rows[row[0]] = dict(zip(TABLE_COLUMNS, row))
    return rows


def read_values(path):
    """Each row's (where, value) pairs from the sign-off's values.csv."""
    reader = csv.DictReader(text(path).splitlines())
    if reader.fieldnames != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not have the columns {','.join(VALUE_COLUMNS)}")
    values = {}
    for line, entry in enumerate(reader, start=2):
        try:
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} line {line}: {entry['value']!r} is not a number") from None
    return values


def read_model(path):
    """Comment lines and columns of one of the model's CSV files."""
    lines = text(path).splitlines()
    comments = [line.removeprefix("# ").strip() for line in lines if line.startswith("# ")]
    reader = csv.DictReader(line for line in lines if not line.startswith("#") and line.strip())
    required, prefix = MODEL_COLUMNS[path.stem]
    names = reader.fieldnames or []
    missing = [name for name in required if name not in names]
    if missing or (prefix and not any(name.startswith(prefix) for name in names)):
        raise DatasheetError(f"{path} lacks the columns {', '.join(missing or [prefix + 'N'])}")
    if not comments:
        raise DatasheetError(f"{path} has no comment line naming its run")
    columns = {name: [] for name in names}
    for line, entry in enumerate(reader, start=len(comments) + 2):
        for name in names:
            value = entry[name]
            numeric = name not in TEXT_COLUMNS and not (path.stem == "desense" and name == "notch")
            try:
                columns[name].append(float(value) if numeric else value.strip())
            except (TypeError, ValueError, AttributeError):
                raise DatasheetError(f"{path} line {line}: {name} = {value!r}") from None
    if not columns[names[0]]:
        raise DatasheetError(f"{path} has no data")
    return comments, columns


def read_config(path):
    config = tomllib.loads(text(path))
    included = tomllib.loads(text(ROOT / config["include"])) if "include" in config else {}
    for key in ("spec", "corner", "bench", "cell"):
        config[key] = included.get(key, []) + config.get(key, [])
    return config


def read_pending(path):
    """Open rows of signoff/pending with their reasons."""
    reasons = {}
    for line in text(path).splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if key.startswith("glotch:spec:"):
            reasons[key.removeprefix("glotch:spec:")] = reason.strip()
    return reasons


def netlist_ports(path, name):
    match = re.search(rf"^\.subckt {name} (.*\n(?:\+.*\n)*)", text(path), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path} has no .subckt {name}")
    return [word for word in match[1].replace("+", " ").split() if "=" not in word]


def module_ports(path):
    found = re.findall(r"^\s*(?:input|output)\s+logic\s*(?:\[[^]]*\])?\s*(\w+)", text(path), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path} has no port list")
    return found


def pin_rows(pins, path, names, exact):
    described = [node for _, nodes, _, _ in pins for node in nodes.split()]
    unknown = set(described) - set(names)
    undescribed = set(names) - set(described) if exact else set()
    if unknown or undescribed:
        raise DatasheetError(f"pins of {path} differ from the datasheet's: {', '.join(sorted(unknown | undescribed))}")
    return [[name, direction, description] for name, _, direction, description in pins]


# FIGURES OF THE ROWS

def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, entries):
    """The (where, value) entry nearest to failing its limit, the first one on a tie."""
    return min(entries, key=lambda entry: margin(spec, entry[1])) if entries else None


def typical(spec, entries):
    """Worst entry at tt: over the mismatch samples, or over the settings of the row's `at`."""
    return worst(spec, [entry for entry in entries if entry[0].split()[0] == "tt"])


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        limit = f"{spec['min']:g} to {spec['max']:g}{unit}"
    else:
        limit = f"≥ {spec['min']:g}{unit}" if "min" in spec else f"≤ {spec['max']:g}{unit}"
    return limit + (" (stretch)" if spec.get("stretch") else "")


def figure_text(entry, unit):
    return "" if entry is None else f"{entry[1]:.4g} {unit}".strip()


def where_text(entry):
    return "" if entry is None else re.sub(r" (\w+)=", lambda match: f", {match[1].upper()} ", entry[0])


def source(spec, config):
    bench = spec["figure"].split(".")[0]
    extracted = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    channel = f"transistors, {' and '.join(extracted)} extracted" if extracted else "transistors, schematic"
    return OTHER_SOURCES.get(bench, channel).replace("notch_core", "notch core")


def row_table(config, table, values):
    rows = []
    for spec in config["spec"]:
        entries = values.get(spec["name"], [])
        recorded = table.get(spec["about"])
        if recorded is None:
            raise DatasheetError(f"the sign-off table has no row for {spec['name']} ({spec['about']!r})")
        least = worst(spec, entries)
        if least and (not recorded["Worst"] or abs(float(recorded["Worst"]) - least[1]) > 1e-3 * max(1, abs(least[1]))):
            raise DatasheetError(f"{spec['name']}: table.md gives {recorded['Worst']!r}, values.csv {least[1]:.6g}")
        unit = spec.get("unit", "")
        status = recorded["Status"].replace(" on the schematic", "")
        rows.append([f"`{spec['name']}`", spec["about"], limit_text(spec), figure_text(typical(spec, entries), unit),
                     figure_text(least, unit), where_text(least), status, source(spec, config)])
    unknown = set(table) - {spec["about"] for spec in config["spec"]}
    if unknown:
        raise DatasheetError(f"the sign-off table has rows that {CONFIG.name} lacks: {'; '.join(sorted(unknown))}")
    return rows


def open_rows(config, table, pending):
    reasons = dict(pending)
    for spec in config["spec"]:
        status = table[spec["about"]]["Status"]
        if spec["name"] not in reasons and status.startswith(("missed", "not measured")):
            worst_at = f", {table[spec['about']]['Worst']} {spec.get('unit', '')} at {table[spec['about']]['Where']}"
            reasons[spec["name"]] = status.replace(" on the schematic", "") + (worst_at if table[spec["about"]]["Worst"] else "")
    return [[f"`{name}`", reason] for name, reason in reasons.items()]


# PLOTS

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def swept(columns, prefix):
    return sorted((int(name.removeprefix(prefix)), values) for name, values in columns.items()
                  if re.fullmatch(prefix + r"\d+", name))


def family_plot(path, frequency, curves, label, ylabel):
    figure, axes = plt.subplots(figsize=(6, 4))
    colours = plt.get_cmap("viridis", len(curves))
    for index, (code, values) in enumerate(curves):
        axes.semilogx([f / 1e6 for f in frequency], values, color=colours(index), linewidth=1)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(curves[0][0], curves[-1][0]))
    figure.colorbar(scale, ax=axes, label=label)
    axes.set(xlabel="Frequency (MHz)", ylabel=ylabel)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def map_plot(path, columns, corner):
    figure, axes = plt.subplots(figsize=(6, 4))
    codes = sorted(set(columns["cbank"]))
    colours = plt.get_cmap("viridis", len(codes))
    points = list(zip(columns["corner"], columns["cbank"], columns["notch"], columns["centre_mhz"]))
    for index, cbank in enumerate(codes):
        line = sorted((notch, centre) for where, bank, notch, centre in points if where == corner and bank == cbank)
        axes.semilogy([notch for notch, _ in line], [centre for _, centre in line], color=colours(index), marker=".")
    axes.axhspan(12, 30, color="tab:orange", alpha=0.15, label="12 to 30 MHz")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(codes[0], codes[-1]))
    figure.colorbar(scale, ax=axes, label="CBANK")
    axes.set(xlabel="NOTCH", ylabel="Notch centre (MHz)")
    axes.legend(loc="upper left")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def noise_plot(path, columns):
    figure, axes = plt.subplots(figsize=(6, 4))
    frequency = [f / 1e6 for f in columns["frequency_hz"]]
    for name, values in columns.items():
        if name.endswith("_nv_rthz"):
            words = name.removesuffix("_nv_rthz").split("_")
            label = " ".join(word.upper() if len(word) <= 3 else word for word in words)
            total = name == "total_nv_rthz"
            axes.loglog(frequency, values, label=label, color="black" if total else None, linewidth=2 if total else 1)
    axes.set(xlabel="Frequency (MHz)", ylabel="Input-referred noise (nV/√Hz)")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


# DOCUMENT

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def shown(path):
    return os.path.relpath(path, ROOT) if path.resolve().is_relative_to(ROOT) else str(path)


def caption(number, what, path, comments):
    return f"*Figure {number}. {what} From `{shown(path)}` ({'; '.join(comments)}).*"


def write(records, model, out):
    config = read_config(CONFIG)
    table = read_table(records / "table.md")
    values = read_values(records / "values.csv")
    run = " ".join(text(records / "run.txt").split())
    pending = read_pending(PENDING)
    results = {name: read_model(model / f"{name}.csv") for name in MODEL_COLUMNS}
    channel_pins = pin_rows(CHANNEL_PINS, NETLIST, netlist_ports(NETLIST, "glotch"), True)
    sequencer_pins = pin_rows(SEQUENCER_PINS, SEQUENCER, module_ports(SEQUENCER), False)
    corners = config["corner"]
    extracted = [cell["name"].replace("_", " ") for cell in config["cell"] if cell.get("layout")]

    # Plots
    plots = out.parent / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    gain, notch, notch_map, noise = (results[name][1] for name in ("gain_response", "notch_response", "notch_map", "noise"))
    family_plot(plots / "gain_response.png", gain["frequency_hz"], swept(gain, "code"), "GAIN", "Gain (dB)")
    family_plot(plots / "notch_response.png", notch["frequency_hz"], swept(notch, "cbank"), "CBANK", "Response at the notch node (dB)")
    map_plot(plots / "notch_map.png", notch_map, "tt")
    noise_plot(plots / "noise.png", noise)

    # Model tables
    ranges = []
    for corner in dict.fromkeys(notch_map["corner"]):
        centres = [c for where, c in zip(notch_map["corner"], notch_map["centre_mhz"]) if where == corner]
        depths = [d for where, d in zip(notch_map["corner"], notch_map["depth_db"]) if where == corner]
        ranges.append([corner, len(centres), f"{min(centres):.3g}", f"{max(centres):.3g}", f"{max(depths):.3g}"])
    im3 = results["im3"][1]
    settings = list(dict.fromkeys(zip(im3["corner"], im3["gain"])))
    by_level = {}
    for corner, setting, level, value in zip(im3["corner"], im3["gain"], im3["level_mvpp"], im3["im3_dbc"]):
        by_level.setdefault(level, {})[(corner, setting)] = f"{value:.4g}"
    im3_rows = [[f"{level:g}"] + [row.get(key, "") for key in settings] for level, row in sorted(by_level.items())]
    desense = results["desense"][1]
    desense_rows = [[origin, corner, state, f"{wanted:.4g}", f"{leakage:.4g}", f"{excess:.4g}"]
                    for origin, corner, state, wanted, leakage, excess in zip(*(desense[name] for name in MODEL_COLUMNS["desense"][0]))]

    def quoted(name):
        return model / f"{name}.csv", results[name][0]

    sections = [
        "<!-- Generated by `make datasheet` (glotch/datasheet.py); edit its sources, not this file. -->",
        "# Glotch datasheet",
        "Glotch is the receive baseband channel of a W-band FMCW radar sensor, built on SKY130 at 1.8 V. "
        "It takes the mixer's differential beat signal, limits it to a 10 MHz channel with an active-RC biquad, "
        "removes one close-in blocker (transmitter leakage between 12 and 30 MHz) with a tunable Gm-C gyrator notch, "
        "and amplifies it by 0 to 31 dB in 1 dB steps. Every signal is fully differential around VCM, which is half the supply. "
        "A loopback input, an analog test output and a small sequencer let the tester find the notch code of a part.",
        "## Pins",
        markdown_table(["Pin", "Direction", "Description"], channel_pins),
        "Control pins take 1.8 V CMOS levels. The test sequencer adds the pins below, and while TEST_EN is high "
        "it drives CBANK, LOOPBACK and BYPASS itself.",
        markdown_table(["Pin", "Direction", "Description"], sequencer_pins),
        "## Operating conditions",
        f"The supply range is {min(c['vdd'] for c in corners):g} to {max(c['vdd'] for c in corners):g} V and the "
        f"temperature range is {min(c['temp'] for c in corners):g} to {max(c['temp'] for c in corners):g} C. "
        "Every row is judged at the corners below unless it names fewer, and mismatch rows run at tt.",
        markdown_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                         c.get("res", "typical") if c.get("res") == c.get("cap") else f"{c.get('res')}, {c.get('cap')}"]
                        for c in corners]),
        "## Specification",
        f"The figures come from the sign-off run recorded with them ({run}). The typical figure is the worst at tt, "
        "which for a mismatch row is the worst of its samples and for IM3 the worst of GAIN 0 and 24. "
        f"Sign-off marks its rows \"on the schematic\", but every channel bench places the netlist extracted from the "
        f"{' and '.join(extracted) or 'drawn'} layout and keeps the other cells as schematics.",
        markdown_table(["Row", "Parameter", "Limit", "Typical", "Worst", "Worst at", "Status", "Source"],
                       row_table(config, table, values)),
        "## Open rows",
        "These rows are open in the sign-off, each with the reason it is open.",
        markdown_table(["Row", "Reason"], open_rows(config, table, pending)),
        "## Model",
        "The behavioural model takes its parameters from block runs of the transistors, never from typed values, "
        "and gives the curves below.",
        f"![Gain against frequency](plots/gain_response.png)\n\n"
        + caption(1, "Gain against frequency at every GAIN code, notch bypassed, at tt.", *quoted("gain_response")),
        f"![Notch response](plots/notch_response.png)\n\n"
        + caption(2, "Response at the notch node, enabled against bypassed, for every CBANK code at NOTCH 16, at tt.",
                  *quoted("notch_response")),
        f"![Notch centres](plots/notch_map.png)\n\n"
        + caption(3, "Notch centre of every code at tt, one line for each CBANK, with the blocker band marked.",
                  *quoted("notch_map")),
        "The notch centres over every code at each corner are:",
        markdown_table(["Corner", "Codes", "Lowest centre (MHz)", "Highest centre (MHz)", "Shallowest depth (dB)"], ranges),
        f"![Input noise](plots/noise.png)\n\n"
        + caption(4, "Input-referred noise density at GAIN 31 and tt, in total and from each block.", *quoted("noise")),
        f"IM3 in dBc against the level of each output tone, from `{shown(model / 'im3.csv')}` "
        f"({'; '.join(results['im3'][0])}):",
        markdown_table(["Level (mVpp)"] + [f"{corner}, GAIN {setting:g}" for corner, setting in settings], im3_rows),
        f"The desense case, from `{shown(model / 'desense.csv')}` ({'; '.join(results['desense'][0])}):",
        markdown_table(["Source", "Corner", "Notch", "Wanted (dBV)", "Leakage (dBV)", "Margin (dB)"], desense_rows),
        "## Layout",
        f"![Notch core layout]({os.path.relpath(LAYOUT_PICTURE, out.parent.resolve())})\n\n"
        "*The notch core as drawn. The Gm cells' input pairs sit in common centroid with dummies beside the C2 bank's unit array.*",
        "## Sources",
        f"This file and its plots are written by `make datasheet` from `{shown(records / 'table.md')}`, "
        f"`{shown(records / 'values.csv')}` and `{shown(records / 'run.txt')}`, from `{shown(CONFIG)}` with the limits it "
        f"includes, `{shown(PENDING)}`, `{shown(NETLIST)}`, `{shown(SEQUENCER)}` and the model's results in `{shown(model)}`.",
    ]
    out.write_text("\n\n".join(sections) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records" / "signoff")
    parser.add_argument("--model", type=Path, default=ROOT / "doc" / "model")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        write(args.records, args.model, args.out)
    except (DatasheetError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {args.out} and its plots in {args.out.parent / 'plots'}")


if __name__ == "__main__":
    main()
