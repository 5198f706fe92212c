#!/usr/bin/env python3
"""Writes doc/datasheet.md from a sign-off run, doc/wireload.rst and the README.

Usage: python3 benches/datasheet.py RUN_FOLDER OUTPUT.md
RUN_FOLDER is a `signoff run` folder (build/signoff/flex_reach) with the commit file that
`make signoff` writes beside it.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
PLOTS = [
    ("doc/channel_loss.png", "Channel loss of the short and long traces (ngspice .ac of the generated channels)"),
    ("doc/eye_ss_long.png", "Eye at the sampler input, ss, long trace, 256 bits of the transistor lane (schematic)"),
    ("doc/bathtub_ss_long.png", "Bathtub at ss on the long trace, model and transistor lane"),
    ("doc/training_tt_long.png", "Training trace, long trace at +300 ppm, model at tt"),
]
README_SECTIONS = ["### Analog lane (`circuits/rx_lane.sp`)", "### Logic (`rtl/cdr_logic.sv`)", "### Registers"]


class DatasheetError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"missing input {path}")
    return path.read_text()


# inputs

def rows_of(root):
    """Each [[spec]] row of the configuration and its locked limits, by name."""
    rows = {}
    for name in ("signoff/flex_reach.limits.toml", "signoff/flex_reach.toml"):
        for row in tomllib.loads(read_text(root / name)).get("spec", []):
            rows[row["name"]] = row
    return rows


def values_of(run):
    """values.csv of the run: row -> [(where, value, unit)]."""
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError("values.csv lacks its row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"values.csv: unreadable value {line['value']!r} of {line['row']}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def statuses_of(run):
    report = json.loads(read_text(run / "report.json"))
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    faults = report["checks"].get("faults", {}).get("items", [])
    return report["verdict"], items, faults


def wireload_of(root):
    """Rows of the list-table in doc/wireload.rst, heading first."""
    text = read_text(root / "doc" / "wireload.rst")
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    if len(rows) < 2 or any(len(cells) != 6 for cells in rows):
        raise DatasheetError("doc/wireload.rst has no table of six columns")
    keys = ("figure", "corner", "scale1", "scale2", "move", "run")
    return [dict(zip(keys, (re.sub(r"\\(.)", r"\1", cell).replace("``", "`") for cell in cells)))
            for cells in rows[1:]]


def readme_parts(root):
    text = read_text(root / "README.md")
    diagram = re.search(r"^```\n(.*?)^```", text, flags=re.MULTILINE | re.DOTALL)
    if diagram is None:
        raise DatasheetError("README.md has no block diagram")
    paragraphs = text.split("\n\n")
    parts = {"function": "\n\n".join(paragraphs[1:3]), "diagram": diagram.group(1)}
    for heading in README_SECTIONS:
        start = text.find(heading + "\n")
        if start < 0:
            raise DatasheetError(f"README.md lacks the section {heading}")
        end = text.find("\n#", start + len(heading))
        parts[heading] = text[start + len(heading):end if end > 0 else None].strip()
    return parts


# formatting

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e5 or abs(value) < 1e-3:
        return f"{value:.3g}"
    return f"{value:.4g}"


def source(row):
    bench = row["figure"].split(".")[0]
    if row["name"].startswith("model_eye"):
        return "model against schematic"
    return {"model": "model (estimate)", "logic": "RTL", "flow": "routed logic"}.get(bench, "schematic")


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def corner_cells(points):
    """One cell a corner; points away from the corner's own conditions are listed with them."""
    cells = {corner: [] for corner in CORNERS}
    for where, value, _ in points:
        corner, _, conditions = where.partition(" ")
        text = number(value) + (f" ({conditions})" if conditions else "")
        cells.setdefault(corner, []).append(text)
    return [", ".join(cells[corner]) or "" for corner in CORNERS]


def status_text(item, stretch):
    if item is None:
        return "not in the run"
    if "not measured" in item["text"]:
        return "not measured"
    text = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
    return text + (", printed only" if stretch else "")


def cell(text):
    return text.replace("|", "\\|")


# the document

def performance_table(rows, values, items):
    lines = ["| row | limit | tt | ss | ff | source | status |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        points = values.get(name, [])
        cells = corner_cells(points) if points else ["not measured"] * 3
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| `{name}`: {cell(row['about'])}{stretch} | {limit(row)} | " + " | ".join(cells)
                     + f" | {source(row)} | {status_text(items.get(name), row.get('stretch'))} |")
    return "\n".join(lines)


def wireload_table(records):
    lines = ["| figure | corner | wire loads as estimated | doubled | move | run |", "|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['figure']} | {record['corner']} | {cell(record['scale1'])} | "
                     f"{cell(record['scale2'])} | {record['move']} | {record['run']} |")
    return "\n".join(lines)


def faults_table(root, faults):
    config = tomllib.loads(read_text(root / "signoff/flex_reach.toml"))
    caught = {item["name"]: item for item in faults}
    lines = ["| fault | what it plants | caught by | in the run |", "|---|---|---|---|"]
    for fault in config.get("fault", []):
        patch = root / fault["patch"]
        name = patch.stem
        what = " ".join(read_text(patch).split("\n\n")[0].split())
        what = what.removeprefix("Deliberate test bug: ")
        item = caught.get(name)
        outcome = item["text"] if item else "not in the run"
        lines.append(f"| `{name}` | {cell(what)} | `{fault['fails']}` | {outcome} |")
    return "\n".join(lines)


def pending_list(root):
    entries = []
    for line in read_text(root / "signoff/pending").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            entries.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(entries)


def energy_line(values):
    points = values.get("energy_per_bit")
    if not points:
        raise DatasheetError("the run printed no energy per bit")
    text = ", ".join(f"{number(value)} {unit} at {where}" for where, value, unit in points)
    return (f"The lane's supply energy over the bits it carried, from the termination to the deserialiser "
            f"outputs with the clock buffers and interpolators (bench sources and logic excluded), is {text} "
            f"(transistor lane, schematic, 256 bits a corner).")


def build(root, run):
    commit = read_text(run.parent / f"{run.name}.commit").strip()
    rows = rows_of(root)
    values = values_of(run)
    verdict, items, faults = statuses_of(run)
    wireload = wireload_of(root)
    readme = readme_parts(root)
    corners = tomllib.loads(read_text(root / "signoff/flex_reach.limits.toml"))["corner"]

    conditions = ["| corner | process | supply | temperature | R and C |", "|---|---|---|---|---|"]
    for corner in corners:
        conditions.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} °C | "
                          f"x{corner['params']['rscale']:g} |")

    plots = []
    for path, caption in PLOTS:
        if not (root / path).is_file():
            raise DatasheetError(f"missing plot {path}")
        plots.append(f"![{caption}]({Path(path).name})\n\n{caption}.")

    return "\n\n".join([
        f"<!-- Generated by `make datasheet` (benches/datasheet.py) from the sign-off run of commit {commit} "
        f"and doc/wireload.rst; edit the generator, not this file. -->",
        "# flex-reach datasheet",
        readme["function"],
        "## Block diagram",
        "```\n" + readme["diagram"] + "```",
        "## Operating conditions",
        "The lane runs from 0.7 V ±5 % between 0 and 100 °C, with ±15 % spread of resistors and capacitors. "
        "The sign-off corners are:",
        "\n".join(conditions),
        "Rows that carry their own conditions (temperature, supply or passives) list them beside the figure.",
        "## Pins",
        "### Analog lane",
        readme["### Analog lane (`circuits/rx_lane.sp`)"],
        "### Logic",
        readme["### Logic (`rtl/cdr_logic.sv`)"],
        "## Registers",
        readme["### Registers"],
        "## Performance",
        f"Every figure below was printed by the sign-off run (`signoff run signoff/flex_reach.toml`) of commit "
        f"{commit}, whose verdict was SIGNOFF {verdict}. The lane and block figures are from the schematic with "
        "estimated wire loads (no analog block is drawn). Model figures are estimates at the noise and jitter "
        "the model states, and the transistor lane's bit counts are those of one short run, not an error rate.",
        performance_table(rows, values, items),
        "## Energy per bit",
        energy_line(values),
        "## Doubled wire loads",
        "Every estimated wire load doubled (`make wireload`, figures from the schematic), beside the same "
        "figures with the loads as estimated:",
        wireload_table(wireload),
        "## Plots",
        *plots,
        "## Planted faults",
        "Each fault is a patch that the sign-off run applies to a copy of the project, and the row it names "
        "must fail there.",
        faults_table(root, faults),
        "## Open items",
        "Not built or not met in this run, as listed in `signoff/pending`:",
        pending_list(root),
    ]) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet.py RUN_FOLDER OUTPUT.md")
    run, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    try:
        text = build(ROOT, run)
    except (DatasheetError, OSError, KeyError) as error:
        raise SystemExit(f"datasheet: {error}")
    output.write_text(text)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
