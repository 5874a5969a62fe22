# Writes the figures table and the model's parameters of doc/datasheet.md from sign-off runs:
#   python3 tools/datasheet_table.py RUN_NAME CONFIG:FOLDER [CONFIG:FOLDER ...]
# CONFIG is a configuration in signoff/, FOLDER the run's folder (it holds spec/values.csv).
# Each table replaces the lines between its two markers in doc/datasheet.md; the parameters come
# from the model bench's logs in the folder of signoff/mdac.toml.

import csv
import math
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DATASHEET = "doc/datasheet.md"
BEGIN = "<!-- figures table: begin -->"
END = "<!-- figures table: end -->"
PARAMETERS_BEGIN = "<!-- model parameters: begin -->"
PARAMETERS_END = "<!-- model parameters: end -->"
PARAMETERS = [
    ("a0_db", "large-signal A0", "dB"),
    ("beta", "feedback factor", ""),
    ("crossover_mhz", "loop crossover", "MHz"),
    ("pole2_mhz", "second pole", "MHz"),
    ("phase_margin_deg", "phase margin", "deg"),
    ("slew_v_per_us", "slew rate", "V/us"),
    ("offset_mv", "output-referred offset", "mV"),
    ("noise_uv", "hold-phase output noise", "uV"),
    ("cs_ff", "sampling capacitance a side", "fF"),
]

# signoff labels every row "schematic" in values.csv, although the stage's cells come from
# their layouts (the netlist_label row of signoff/pending), so the netlist is named by bench.
NETLIST = {
    "model": "model, parameters from the extracted core",
    "agreement": "model and extracted core",
    "logic": "RTL",
    "thresholds": "schematic (no amplifier in that bench)",
    "power": "extracted core, logic as kit-cell transistors",
    "flow": "routed gates",
}


def fail(message):
    sys.exit(f"datasheet_table: {message}")


def rows_of(config):
    """(name, about, figure, min, max, unit) of every row, the included limits first."""
    with open(config, "rb") as file:
        entry = tomllib.load(file)
    rows = []
    for included in [entry["include"]] if isinstance(entry.get("include"), str) else entry.get("include", []):
        rows += rows_of(included)
    for row in entry.get("spec", []):
        rows.append((row["name"], row.get("about", row["name"]), row["figure"], row.get("min"), row.get("max"), row.get("unit", "")))
    return rows


def values_of(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"missing {path}")
    found = {}
    with open(path) as file:
        for record in csv.DictReader(file):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                fail(f"{path}: no number in {record}")
            if math.isnan(value):
                fail(f"{path}: {record['row']} at {record['where']} is NaN")
            corner = record["where"].split()[0] if record["where"].strip() else "tt"
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def number(value):
    return f"{value:.4g}"


def table(pairs):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |", "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for config, folder in pairs:
        values = values_of(folder)
        for name, about, figure, least, most, unit in rows_of(config):
            limit = " and ".join(part for part in (f"at least {least}" if least is not None else "",
                                                   f"at most {most}" if most is not None else "") if part)
            limit = f"{limit} {unit}".strip()
            cells, missed = [], []
            for corner in CORNERS:
                at = values.get(name, {}).get(corner)
                if not at:
                    cells.append("")
                    continue
                worst = min(at) if least is not None and most is None else max(at)
                cells.append(number(worst))
                if least is not None and min(at) < least or most is not None and max(at) > most:
                    missed.append(corner)
            status = f"missed at {', '.join(missed)}" if missed else "met"
            if not any(cells):
                cells, status = [""] * len(CORNERS), "not run"
            bench = figure.split(".")[0]
            netlist = NETLIST.get(bench, "extracted cell" if os.path.basename(config) == "core.toml" else "extracted core")
            lines.append(f"| {about} (`{name}`) | {limit} | " + " | ".join(cells) + f" | {netlist} | {status} |")
    return lines


def parameters(folder):
    lines = ["| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    found = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        if not os.path.isfile(path):
            fail(f"missing {path}")
        with open(path) as file:
            text = file.read()
        for name, _, _ in PARAMETERS:
            match = re.search(rf"(?m)^{name} = (\S+)$", text)
            if not match:
                fail(f"{path} has no {name}")
            found[name, corner] = float(match[1])
    for name, about, unit in PARAMETERS:
        label = f"{about} ({unit})" if unit else about
        lines.append(f"| {label} | " + " | ".join(number(found[name, corner]) for corner in CORNERS) + " |")
    return lines


def replace(text, begin, end, run, lines):
    if text.count(begin) != 1 or text.count(end) != 1:
        fail(f"{DATASHEET} needs one {begin} and one {end}")
    generated = [begin, f"<!-- generated by tools/datasheet_table.py from {run}; do not edit by hand -->", ""] + lines + ["", end]
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: "\n".join(generated), text, flags=re.S)


def main():
    if len(sys.argv) < 3:
        fail("usage: python3 tools/datasheet_table.py RUN_NAME CONFIG:FOLDER [CONFIG:FOLDER ...]")
    run = sys.argv[1]
    pairs = [argument.split(":", 1) for argument in sys.argv[2:]]
    if any(len(pair) != 2 for pair in pairs):
        fail("each run is CONFIG:FOLDER")
    with open(DATASHEET) as file:
        text = file.read()
    text = replace(text, BEGIN, END, run, table(pairs))
    stage = [folder for config, folder in pairs if os.path.basename(config) == "mdac.toml"]
    if len(stage) != 1:
        fail("give the run of signoff/mdac.toml once, for the model's parameters")
    text = replace(text, PARAMETERS_BEGIN, PARAMETERS_END, run, parameters(stage[0]))
    with open(DATASHEET, "w") as file:
        file.write(text)
    print(f"wrote the figures table and the model's parameters of {DATASHEET} from {run}")


if __name__ == "__main__":
    main()
