"""Datasheet of the Glotch channel from the last sign-off's records and the model's results."""

import argparse
import csv
import io
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "glotch.toml"
PENDING = ROOT / "signoff" / "pending"
NETLIST = ROOT / "cells" / "glotch.spice"
SEQUENCER = ROOT / "rtl" / "glotch_seq.sv"
LAYOUT_PICTURE = ROOT / "doc" / "notch_core_layout.png"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_FILES = {                 # required columns, prefix of the swept columns, text columns
    "gain_response": (["frequency_hz"], "code", []),
    "notch_response": (["frequency_hz"], "cbank", []),
    "notch_map": (["corner", "cbank", "notch", "centre_mhz", "depth_db"], None, ["corner"]),
    "noise": (["frequency_hz", "total_nv_rthz"], None, []),
    "im3": (["corner", "gain", "level_mvpp", "im3_dbc"], None, ["corner"]),
    "desense": (["source", "corner", "notch", "wanted_dbv", "leakage_dbv", "margin_db"], None,
                ["source", "corner", "notch"]),
}
BENCH_SOURCES = {
    "model": "model against the extracted core",
    "testmode": "transistors (extracted core) against the model",
    "sequencer": "RTL in Icarus",
    "sequencer_flow": "routed layout (OpenROAD, slow and fast Liberty)",
}

# PINS
# Described as in the architecture's port list; the netlist and the RTL give the names.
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
    ("BYPASS", "bypass", "in", "1 disconnects the notch, clamps it and turns its Gm cells down to a keep-alive current (one of the 12 to 43 units of each DAC output)"),
    ("LOOPBACK", "loopback", "in", "1 feeds TIN_P and TIN_N to the channel in place of INP and INN"),
    ("ATSEL[1:0]", "as0 as1", "in", "test output: 0 off, 1 biquad output, 2 notch node, 3 PGA A output"),
]
SEQUENCER_PINS = [
    ("CLK", "clk", "in", "clock, at most 50 MHz"),
    ("RST_N", "rst_n", "in", "reset, active low"),
    ("TEST_EN", "test_en", "in", "1 hands CBANK, LOOPBACK and BYPASS to the sequencer"),
    ("STROBE", "strobe", "in", "each rising edge steps CBANK by one code. It is sampled on CLK through a two-stage "
     "synchroniser, so it is held high and low for more than one CLK period each, and its first rise comes more "
     "than one CLK period after TEST_EN rises (STROBE already high at the first CLK edge that sees TEST_EN high "
     "is not taken for a rise). CBANK steps two to three CLK periods after each rise"),
    ("DONE", "done", "out", "1 once the sweep has passed CBANK 15"),
]


# The testmode bench's conditions (glotch/benches/testmode.py), and the C2 steps of the model's notch map at tt.
PRODUCTION_TEST = (
    "The production test, as the testmode bench runs it: GAIN 8, NOTCH 17, a 20 MHz tone of 100 mVpp differential "
    "on TIN_P and TIN_N, CLK at 50 MHz, and a strobe every 0.5 µs (100 ns high), so that each C2 code is held 0.5 µs "
    "and OUTP and OUTN are read over its last 0.2 µs. The C2 code of least output is the sequencer's code. Adjacent "
    "C2 codes lie 3 to 23 % apart in notch centre (NOTCH 17 at tt, doc/model/notch_map.csv), so with TEST_EN low, "
    "LOOPBACK 1 and that code on CBANK, the NOTCH code is then stepped about 17 to the least output.")
# From the gain_steps bench's printout at each corner in the CI run of 3fa8db5.
BANDWIDTH_SPREAD = (
    "channel_bandwidth is judged at tt alone. Untrimmed, the -3 dB point at GAIN 0 follows the res and cap corners: "
    "the gain_steps bench printed 7.53 MHz at ss_hot, 7.91 MHz at ss_cold, 9.97 MHz at tt and 13.56 MHz at ff_cold "
    "in the CI run of commit 3fa8db5.")
# The search of glotch/benches/common.py (best_code) reads the two C2 codes whose centres at NOTCH 16 lie
# nearest the blocker; blocker_rejection takes the code it picks. The figures at NOTCH 9, CBANK 12 come from a
# hand run recorded in the design notes.
BLOCKER_AT_BEST_CODE = (
    "Outside the rows: at ff_cold and GAIN 24 the 200 mVpp blocker at 12 MHz fails 15 dB at the code of most "
    "small-signal rejection, NOTCH 9, CBANK 12 (12.7 dB in a hand run of commit 3fa8db5, design notes, “Notch "
    "codes away from their search”). blocker_rejection takes the code that its bench's search picks, the best of "
    "the two C2 codes whose centres at NOTCH 16 lie nearest the blocker (NOTCH 11, CBANK 14 at ff_cold in the CI "
    "run of commit 3fa8db5), and holds there.")


class DatasheetError(Exception):
    pass


# READERS

def text(path, maker=None):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing" + (f", {maker} writes it" if maker else ""))
    return path.read_text()


def cells(line):
    return [cell.strip() for cell in line.strip().removeprefix("|").removesuffix("|").split("|")]


def read_table(path):
    """Rows of the sign-off's table.md, keyed by their about text."""
    lines = [line for line in text(path, "make record").splitlines() if line.startswith("|")]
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
    reader = csv.DictReader(text(path, "make record").splitlines())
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
    """The comment lines naming the run, and the columns, of one of the model's CSV files."""
    lines = text(path, "make model").splitlines()
    comments = [line.removeprefix("# ").strip() for line in lines if line.startswith("# ")]
    reader = csv.DictReader(line for line in lines if line.strip() and not line.startswith("#"))
    required, prefix, words = MODEL_FILES[path.stem]
    names = reader.fieldnames or []
    missing = [name for name in required if name not in names]
    if prefix and not any(re.fullmatch(prefix + r"\d+", name) for name in names):
        missing.append(prefix + "0")
    if missing:
        raise DatasheetError(f"{path} lacks the columns {', '.join(missing)}")
    if not comments:
        raise DatasheetError(f"{path} lacks the comment lines that name its run")
    columns = {name: [] for name in names}
    for line, entry in enumerate(reader, start=len(comments) + 2):
        for name in names:
            try:
                columns[name].append(entry[name].strip() if name in words else float(entry[name]))
            except (TypeError, ValueError, AttributeError):
                raise DatasheetError(f"{path} line {line}: {name} = {entry[name]!r}") from None
    if not columns[names[0]]:
        raise DatasheetError(f"{path} has no data")
    return comments, columns


def read_config(path):
    config = tomllib.loads(text(path))
    included = tomllib.loads(text(ROOT / config["include"])) if "include" in config else {}
    for key in ("spec", "corner", "cell"):
        config[key] = included.get(key, []) + config.get(key, [])
    return config


def read_pending(path):
    """Open rows of signoff/pending with their reasons."""
    reasons = {}
    for line in text(path).splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("glotch:spec:"):
            reasons[key.removeprefix("glotch:spec:")] = reason.strip()
    return reasons


def pin_rows(pins, path, found, exact):
    """The pin table, failing where the described pins and the design's own differ."""
    described = [node for _, nodes, _, _ in pins for node in nodes.split()]
    differ = (set(described) ^ set(found)) if exact else set(described) - set(found)
    if not found or differ:
        listed = ", ".join(sorted(differ)) or "none found"
        raise DatasheetError(f"the pins of {path} differ from the datasheet's: {listed}")
    return [[name, direction, description] for name, _, direction, description in pins]


# FIGURES OF THE ROWS

def margin(spec, value):
    margins = ([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else [])
    return min(margins)


def worst(spec, entries):
    """The (where, value) entry nearest to failing its limit, the first one on a tie."""
    return min(entries, key=lambda entry: margin(spec, entry[1])) if entries else None


def typical(spec, entries):
    """The worst entry at tt: over the mismatch samples, or over the settings that the row names."""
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


def source(spec, extracted):
    channel = f"transistors, {' and '.join(extracted)} extracted" if extracted else "transistors, schematic"
    return BENCH_SOURCES.get(spec["figure"].split(".")[0], channel)


def corners_text(spec, config):
    """Names the corners of a row judged at fewer than all of them, where its bench runs at corners at all."""
    named = spec.get("corners")
    cornerless = {bench["name"] for bench in config.get("bench", []) if bench.get("no_corners")}
    if (not named or spec["figure"].split(".")[0] in cornerless
            or set(named) >= {corner["name"] for corner in config["corner"]}):
        return ""
    return f", at {' and '.join(named)} only"


def check_worst(spec, recorded, least):
    """Fails where table.md and values.csv disagree, as they would if copied from different runs."""
    shown = recorded["Worst"]
    if (least is None) != (not shown) or least and abs(float(shown) - least[1]) > 1e-3 * max(1, abs(least[1])):
        found = "nothing" if least is None else f"{least[1]:.6g}"
        raise DatasheetError(f"{spec['name']}: table.md gives the worst as {shown!r} and values.csv {found}")


def row_table(config, table, values, extracted):
    unknown = set(table) - {spec["about"] for spec in config["spec"]}
    if unknown:
        raise DatasheetError(f"the sign-off table has rows that {CONFIG.name} lacks: {'; '.join(sorted(unknown))}")
    rows = []
    for spec in config["spec"]:
        if spec["about"] not in table:
            raise DatasheetError(f"the sign-off table has no row for {spec['name']} ({spec['about']!r})")
        recorded, entries, unit = table[spec["about"]], values.get(spec["name"], []), spec.get("unit", "")
        least = worst(spec, entries)
        check_worst(spec, recorded, least)
        rows.append([f"`{spec['name']}`", spec["about"] + corners_text(spec, config), limit_text(spec),
                     figure_text(typical(spec, entries), unit), figure_text(least, unit), where_text(least),
                     recorded["Status"].replace(" on the schematic", ""), source(spec, extracted)])
    return rows


def open_rows(config, table, pending):
    reasons = dict(pending)
    for spec in config["spec"]:
        recorded = table[spec["about"]]
        status = recorded["Status"].replace(" on the schematic", "")
        if spec["name"] in reasons or not status.startswith(("missed", "not measured")):
            continue
        reasons[spec["name"]] = f"{status.replace(' (stretch)', '')} in the recorded run" + (
            f", worst {recorded['Worst']} {recorded['Unit']} at {recorded['Where']} against {limit_text(spec)}"
            if recorded["Worst"] else "")
    return [[f"`{name}`", reason] for name, reason in reasons.items()]


# PLOTS

def save(figure, axes, path, xlabel, ylabel):
    """Writes the figure as a PNG of 128 colours, which keeps each plot near 30 kB."""
    axes.set(xlabel=xlabel, ylabel=ylabel)
    axes.grid(True, which="both", alpha=0.3)
    for axis, steps in ((axes.xaxis, (1,)), (axes.yaxis, (1, 2, 5))):
        if axis.get_scale() == "log":
            axis.set_major_locator(ticker.LogLocator(subs=steps))
            axis.set_major_formatter(ticker.FormatStrFormatter("%g"))
            axis.set_minor_formatter(ticker.NullFormatter())
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(128).save(path, optimize=True)


def family_plot(path, frequency, columns, prefix, ylabel):
    """One curve for each code of a swept column, coloured by its code."""
    curves = sorted((int(name.removeprefix(prefix)), values) for name, values in columns.items()
                    if re.fullmatch(prefix + r"\d+", name))
    figure, axes = plt.subplots(figsize=(6, 4))
    colours = plt.get_cmap("viridis", len(curves))
    for index, (_, values) in enumerate(curves):
        axes.semilogx([f / 1e6 for f in frequency], values, color=colours(index), linewidth=1)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(curves[0][0], curves[-1][0]))
    figure.colorbar(scale, ax=axes, label=prefix.upper().replace("CODE", "GAIN"))
    save(figure, axes, path, "Frequency (MHz)", ylabel)


def map_plot(path, columns, corner):
    figure, axes = plt.subplots(figsize=(6, 4))
    points = [point for point in zip(columns["corner"], columns["cbank"], columns["notch"], columns["centre_mhz"])
              if point[0] == corner]
    banks = sorted({bank for _, bank, _, _ in points})
    colours = plt.get_cmap("viridis", len(banks))
    for index, bank in enumerate(banks):
        line = sorted((notch, centre) for _, code, notch, centre in points if code == bank)
        axes.semilogy(*zip(*line), color=colours(index), linewidth=1)
    axes.axhspan(12, 30, color="tab:orange", alpha=0.15, label="12 to 30 MHz")
    axes.legend(loc="lower right")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(banks[0], banks[-1]))
    figure.colorbar(scale, ax=axes, label="CBANK")
    save(figure, axes, path, "NOTCH", "Notch centre (MHz)")


def noise_plot(path, columns):
    figure, axes = plt.subplots(figsize=(6, 4))
    frequency = [f / 1e6 for f in columns["frequency_hz"]]
    for name, values in columns.items():
        if name.endswith("_nv_rthz"):
            words = name.removesuffix("_nv_rthz").split("_")
            total = name == "total_nv_rthz"
            axes.loglog(frequency, values, color="black" if total else None, linewidth=2 if total else 1,
                        label=" ".join(word.upper() if len(word) <= 3 else word for word in words))
    axes.legend()
    save(figure, axes, path, "Frequency (MHz)", "Input-referred noise (nV/√Hz)")


# DOCUMENT

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def shown(path):
    return os.path.relpath(path.resolve(), ROOT) if path.resolve().is_relative_to(ROOT) else str(path)


def model_section(model, results, plots):
    gain, notch, notch_map, noise, im3, desense = (results[name][1] for name in MODEL_FILES)
    family_plot(plots / "gain_response.png", gain["frequency_hz"], gain, "code", "Gain (dB)")
    family_plot(plots / "notch_response.png", notch["frequency_hz"], notch, "cbank", "Against bypassed (dB)")
    map_plot(plots / "notch_map.png", notch_map, "tt")
    noise_plot(plots / "noise.png", noise)

    def origin(name):
        return f"`{shown(model / (name + '.csv'))}`"

    headings = list(dict.fromkeys(" ".join(results[name][0]) for name in MODEL_FILES))

    def picture(number, name, what):
        return f"![{what}](plots/{name}.png)\n\n*Figure {number}. {what} From {origin(name)}.*"

    spans = []
    for corner in dict.fromkeys(notch_map["corner"]):
        centres = [c for where, c in zip(notch_map["corner"], notch_map["centre_mhz"]) if where == corner]
        spans.append([corner, len(centres), f"{min(centres):.3g}", f"{max(centres):.3g}"])
    settings = list(dict.fromkeys(zip(im3["corner"], im3["gain"])))
    levels = {}
    for corner, setting, level, value in zip(im3["corner"], im3["gain"], im3["level_mvpp"], im3["im3_dbc"]):
        levels.setdefault(level, {})[corner, setting] = f"{value:.4g}"
    im3_rows = [[f"{level:g}"] + [row.get(key, "") for key in settings] for level, row in sorted(levels.items())]
    desense_rows = [list(row[:3]) + [f"{value:.4g}" for value in row[3:]]
                    for row in zip(*(desense[name] for name in MODEL_FILES["desense"][0]))]
    return [
        "## Model",
        "The behavioural model takes its parameters from block runs of the transistors at each corner "
        "(the extracted notch core's admittances at every code, the Gm cells' large-signal transfer, the drawn "
        "passives and the op-amps' open-loop gain and noise). Its results below come from "
        + " and ".join(f"“{heading}”" for heading in headings) + ".",
        picture(1, "gain_response", "Gain against frequency at every GAIN code at tt, notch bypassed."),
        picture(2, "notch_response",
                "Response at the notch node for every CBANK code at NOTCH 16 and tt, enabled against bypassed."),
        picture(3, "notch_map",
                "Notch centre of every code at tt, one line for each CBANK, with the 12 to 30 MHz band marked."),
        f"The span of the notch centres over every code at each corner, from {origin('notch_map')}:",
        markdown_table(["Corner", "Codes", "Lowest centre (MHz)", "Highest centre (MHz)"], spans),
        picture(4, "noise", "Input-referred noise density at GAIN 31 and tt, in total and from each block."),
        "Third-order product of the notch's Gm cells against each of two equal tones near 20 MHz, with the "
        "notch at its best code for 20 MHz, in dBc, against the level of each tone at the input (differential), "
        f"from {origin('im3')}:",
        markdown_table(["Level (mVpp)"] + [f"{corner}, GAIN {setting:g}" for corner, setting in settings], im3_rows),
        "The desense case: a 1 MHz wanted tone of 20 mVpp and a 20 MHz leakage tone 20 dB above it at the input, "
        "GAIN 24, the notch at its best code for 20 MHz, enabled (on) and bypassed (off). The levels are at the "
        "output, in dBV of the differential peak, and the margin is the wanted tone's over the leakage. The "
        f"transistor rows are the channel with the extracted core. From {origin('desense')}:",
        markdown_table(["Source", "Corner", "Notch", "Wanted (dBV)", "Leakage (dBV)", "Margin (dB)"], desense_rows),
    ]


def write(records, model, out):
    config = read_config(CONFIG)
    table = read_table(records / "table.md")
    values = read_values(records / "values.csv")
    run = " ".join(text(records / "run.txt", "make record").split())
    pending = read_pending(PENDING)
    results = {name: read_model(model / f"{name}.csv") for name in MODEL_FILES}
    netlist = re.search(r"^\.subckt glotch (.*\n(?:\+.*\n)*)", text(NETLIST), re.MULTILINE)
    channel_pins = pin_rows(CHANNEL_PINS, NETLIST, netlist[1].replace("+", " ").split() if netlist else [], True)
    port = r"^\s*(?:input|output)\s+logic\s*(?:\[[^]]*\])?\s*(\w+)"
    sequencer_ports = re.findall(port, text(SEQUENCER), re.MULTILINE)
    sequencer_pins = pin_rows(SEQUENCER_PINS, SEQUENCER, sequencer_ports, False)
    corners = config["corner"]
    extracted = [cell["name"].replace("_", " ") for cell in config["cell"] if cell.get("layout")]
    rows = row_table(config, table, values, extracted)
    unresolved = open_rows(config, table, pending)
    if not LAYOUT_PICTURE.is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing, make notch-layout renders it")
    plots = out.parent / "plots"
    plots.mkdir(parents=True, exist_ok=True)

    def span(key):
        return f"{min(c[key] for c in corners):g} to {max(c[key] for c in corners):g}"

    sections = [
        "<!-- Written by make datasheet (glotch/datasheet.py). Edit its sources, not this file. -->",
        "# Glotch datasheet",
        "Glotch is the receive baseband channel of a W-band FMCW radar sensor, built on SKY130 at 1.8 V. "
        "It takes the mixer's differential beat signal, limits it to a 10 MHz channel with an active-RC biquad, "
        "removes one close-in blocker (transmitter leakage) with a tunable Gm-C gyrator notch, and amplifies it "
        "by 0 to 31 dB in 1 dB steps. Every signal is fully differential around VCM, which is half the supply. "
        "A loopback input, an analog test output and a small sequencer let the tester find each part's notch code. "
        "The notch code does not track temperature or supply. A code found at one temperature fails the 20 MHz "
        "rejection at the ends of the temperature range, so the code is found again at the operating temperature "
        "(design notes, “Notch codes away from their search”).",
        "## Pins",
        markdown_table(["Pin", "Direction", "Description"], channel_pins),
        "Control pins take 1.8 V CMOS levels. The test sequencer adds the pins below, and while TEST_EN is high "
        "it drives CBANK, LOOPBACK and BYPASS itself.",
        markdown_table(["Pin", "Direction", "Description"], sequencer_pins),
        PRODUCTION_TEST,
        "## Operating conditions",
        f"The supply range is {span('vdd')} V and the temperature range is {span('temp')} C. "
        "Each row is judged at the corners below unless it names fewer, and the mismatch rows run at tt.",
        markdown_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                       [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical"),
                         c.get("cap", "typical")] for c in corners]),
        "## Specification",
        f"The figures come from the recorded sign-off run ({run}). The typical figure is the worst at tt, "
        "which for a mismatch row is the worst of its samples and for a row set at several codes the worst of those. "
        "Sign-off marks its rows \"on the schematic\", but every channel bench places the netlist extracted from "
        f"the layout of the {' and '.join(extracted)} and keeps the other cells as schematics.",
        markdown_table(["Row", "Parameter", "Limit", "Typical", "Worst", "Worst at", "Status", "Source"], rows),
        BANDWIDTH_SPREAD,
        "## Open rows",
        markdown_table(["Row", "Reason"], unresolved) if unresolved else "No row is open in the recorded run.",
        BLOCKER_AT_BEST_CODE,
        *model_section(model, results, plots),
        "## Layout",
        f"![Notch core layout]({os.path.relpath(LAYOUT_PICTURE, out.parent.resolve())})\n\n"
        "*The notch core as drawn. Only the core is drawn, and the other cells are schematics.*",
        "## Sources",
        f"This file and its plots are written by `make datasheet` from `{shown(records / 'table.md')}`, "
        f"`{shown(records / 'values.csv')}`, `{shown(records / 'run.txt')}`, `{shown(CONFIG)}` with the limits it "
        f"includes, `{shown(PENDING)}`, `{shown(NETLIST)}`, `{shown(SEQUENCER)}` and the model's results "
        f"in `{shown(model)}`.",
    ]
    out.write_text("\n\n".join(sections) + "\n")
    return rows, unresolved, run


README_START = "<!-- datasheet table: written by make datasheet -->"
README_END = "<!-- end of datasheet table -->"


def update_readme(path, rows, unresolved, run):
    """Puts the datasheet's row table and open rows between the README's markers."""
    readme = text(path)
    if readme.count(README_START) != 1 or readme.count(README_END) != 1:
        raise DatasheetError(f"{path} must hold each datasheet table marker once")
    head, rest = readme.split(README_START)
    _, tail = rest.split(README_END)
    block = [README_START, f"From the recorded sign-off run ({run}), as in doc/datasheet.md.", "",
             markdown_table(["Row", "Parameter", "Limit", "Typical", "Worst", "Worst at", "Status", "Source"], rows), "",
             BANDWIDTH_SPREAD, "",
             "Open rows:", "",
             markdown_table(["Row", "Reason"], unresolved) if unresolved else "No row is open in the recorded run.", "",
             BLOCKER_AT_BEST_CODE,
             README_END]
    path.write_text(head + "\n".join(block) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records" / "signoff",
                        help="folder of table.md, values.csv and run.txt")
    parser.add_argument("--model", type=Path, default=ROOT / "doc" / "model", help="folder of the model's CSV files")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md", help="plots go to plots/ beside it")
    parser.add_argument("--readme", type=Path, default=None, help="README whose datasheet table is rewritten")
    args = parser.parse_args(argv)
    try:
        rows, unresolved, run = write(args.records, args.model, args.out)
        if args.readme:
            update_readme(args.readme, rows, unresolved, run)
    except (DatasheetError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {shown(args.out)} and its plots in {shown(args.out.parent / 'plots')}")


if __name__ == "__main__":
    main()
