#!/usr/bin/env python3
# Bench figures at wire_scale 1 and 2, written to doc/wireload.rst

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/flex_reach.toml"
OUT = Path("build/wireload")
DOC = Path("doc/wireload.rst")
SCALES = (1, 2)

LANE = ("errors", "bits_compared", "eye_height_mv", "eye_width_ui", "q_delay_min_ps", "q_delay_max_ps",
        "sampling_margin_ui", "model_sampling_margin_ui", "edge_errors")
RETIME = ("setup_min_ps", "hold_min_ps")
PI = ("inl_deg", "min_step_deg")
SAMPLER = ("clk_to_q_ps",)
CTLE = ("peak_long_db", "peak_short_db")

# The retime and ctle rows sweep the temperature, so those runs pin it to get one value a corner.
# The lane goes first because it takes longest.
RUNS = (
    ("lane_held", "ss", None, LANE),
    ("lane_held", "ff", None, LANE),
    ("retime", "ss", 0, RETIME),
    ("retime", "ss", 100, RETIME),
    ("retime", "ff", 0, RETIME),
    ("pi", "ss", None, PI),
    ("pi", "ff", None, PI),
    ("sampler", "ss", None, SAMPLER),
    ("sampler", "ff", None, SAMPLER),
    ("ctle", "ss", 100, CTLE),
)

# a percentage of a count or of a ratio in dB means little
NO_PERCENT = {"errors", "bits_compared", "edge_errors", "peak_long_db", "peak_short_db"}

PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.MULTILINE)
# signoff sim shortens a long list of figures with "and N more"
FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


def run_name(bench, corner, temp):
    return f"{bench}-{corner}" + ("" if temp is None else f"-t{temp}")


def arguments(bench, corner, temp):
    """What a run passes to signoff sim besides the config, the wire scale and its folder."""
    words = [bench, "--corner", corner]
    return words + ([] if temp is None else ["--at", f"temp={temp}"])


def where(line):
    """Corner and settings of a header's first line, such as '* ss temp=100.0 wire_scale=2.0'."""
    corner, *pairs = line.lstrip("*").split()
    return corner, {key: float(value) for key, value in (pair.split("=", 1) for pair in pairs)}


def printed(text):
    """The `name = value` lines of a bench's output, values as printed."""
    return dict(PRINTED.findall(text))


def status(output, bench, place):
    """None when signoff sim printed figures for the run at `place`, else what it printed instead."""
    prefix = f"{bench} {place}: "
    for line in output.splitlines():
        if line.startswith(prefix):
            rest = line[len(prefix):].strip()
            return None if FIGURES.match(rest) else rest
    last = output.strip().splitlines()[-1:] or ["no output"]
    return f"signoff sim printed no line for {bench} {place} ({last[0]})"


def read_run(folder, bench, corner, settings, output):
    """Printed figures of one run and None, or no figures and the reason."""
    wanted = (corner, {key: float(value) for key, value in settings.items()})
    for header in sorted((Path(folder) / "spec" / bench).glob("*/header.spice")):
        place = header.read_text().splitlines()[0].lstrip("* ").strip()
        if where(place) == wanted:
            break
    else:
        last = output.strip().splitlines()[-1:] or ["no output"]
        return {}, f"no {bench} run at {corner} {settings} ({last[0]})"

    reason = status(output, bench, place)
    if reason:
        return {}, reason

    # every deck of the run must carry the scale, or the doubling missed part of the bench
    scale = float(settings["wire_scale"])
    decks = sorted(header.parent.rglob("*.sp"))
    if not decks:
        return {}, "the bench wrote no deck"
    missed = [deck for deck in decks if float(scale_of(deck.read_text()) or "nan") != scale]
    if missed:
        return {}, f"{len(missed)} of {len(decks)} decks lack wire_scale={scale:g}, first {missed[0]}"

    return printed((header.parent / "command.log").read_text(errors="replace")), None


def scale_of(deck):
    found = re.findall(r"^\.param wire_scale=(\S+)", deck, re.MULTILINE)
    return found[-1] if found else None


def value(run, name):
    """Cell text and number of one figure; a failed run, or a missing or garbled figure, reads as a failure."""
    figures, reason = run
    if reason:
        return f"failed: {reason.replace(f'{ROOT}/', '')}", None
    if name not in figures:
        return f"failed: {name} not printed", None
    text = figures[name]
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        return f"failed: {name} printed as '{text}'", None
    return text, number


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


def move(name, first, second):
    """Value at 2 less that at 1, with the percentage of the first where it means something."""
    (first_text, first_number), (second_text, second_number) = first, second
    if first_number is None or second_number is None:
        return "not computed, a value is missing"
    difference = second_number - first_number
    text = f"{difference:+.{max(decimals(first_text), decimals(second_text))}f}"
    if name not in NO_PERCENT and first_number > 0:
        text += f" ({difference / first_number * 100:+.1f} %)"
    return text


def corner_label(corner, temp):
    return corner if temp is None else f"{corner}, {temp} C"


def row(name, corner, temp, bench, runs):
    """Table cells of one figure from its runs at wire_scale 1 and 2."""
    first, second = (value(runs[scale], name) for scale in SCALES)
    command = " ".join(arguments(bench, corner, temp))
    return [f"``{name}``", corner_label(corner, temp), first[0], second[0], move(name, first, second),
            f"``{command}``"]


def escape(text):
    return re.sub(r"([\\`*_|])", r"\\\1", " ".join(text.split()))


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    heading = ["Figure", "Corner", "wire_scale 1", "wire_scale 2", "Move", "Run"]
    for cells in [heading] + rows:
        cells = [cell if cell.startswith("``") else escape(cell) for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def document(rows, commit, date, left_out=()):
    text = f"Generated by ``make wireload`` (benches/wireload.py) at commit {commit} on {date}.\n\n"
    text += "Wire loads doubled\n==================\n\n"
    text += (
        "No layout exists yet, so every local net and route load in the circuits and benches is an "
        "estimate, written as ``{C*cscale*wire_scale}``. We rerun the benches below with every such "
        "load doubled to see which margins lean on those estimates. All figures are from the schematic "
        "with estimated wire loads, except ``model_sampling_margin_ui``, which is the real-number "
        "model's margin over the same bits with the model characterised at the same wire scale. The "
        "lane's bits are those of one short run and give no error rate.\n\n"
        "Each row comes from two runs, ``signoff sim signoff/flex_reach.toml`` followed by the run "
        "column and ``--at wire_scale=1`` or ``--at wire_scale=2``, each with ``-j 1`` in its own "
        "folder (build/wireload/lane_held-ss-w2 for the held-code lane at ss with doubled loads). The move is the "
        "value at 2 less the value at 1, with the change in percent except for counts and dB.\n\n"
    )
    if left_out:
        text += f"This run left out {', '.join(left_out)}.\n\n"
    return text + table(rows)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def simulate(bench, corner, temp, scale, read_only=False):
    folder = OUT / f"{run_name(bench, corner, temp)}-w{scale}"
    settings = {"wire_scale": scale} if temp is None else {"temp": temp, "wire_scale": scale}
    if read_only:
        output = (ROOT / folder / "signoff.log").read_text()
        return read_run(ROOT / folder, bench, corner, settings, output)
    command = ["signoff", "sim", CONFIG, *arguments(bench, corner, temp), "--at", f"wire_scale={scale}",
               "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "signoff.log").write_text(output)
    return read_run(ROOT / folder, bench, corner, settings, output)


def workers():
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, int(os.environ.get("JOBS", cores))))


def main():
    parser = argparse.ArgumentParser(description="bench figures at wire_scale 1 and 2 into doc/wireload.rst")
    parser.add_argument("--only", help="benches or runs, with commas (ctle,retime-ff-t0)")
    parser.add_argument("--read", action="store_true",
                        help="write the table from the run folders of the last run instead of simulating")
    options = parser.parse_args()
    only = set(options.only.split(",")) if options.only else None
    chosen = [run for run in RUNS if only is None or {run[0], run_name(*run[:3])} & only]
    if not chosen:
        parser.error(f"--only {options.only} names no run")
    left_out = [run_name(*run[:3]) for run in RUNS if run not in chosen]
    stamp = ROOT / OUT / "run.txt"
    if options.read:
        revision, date = stamp.read_text().split()
    else:
        revision, date = commit(), datetime.date.today().isoformat()
        stamp.parent.mkdir(parents=True, exist_ok=True)
        stamp.write_text(f"{revision} {date}\n")

    results = {}
    with ThreadPoolExecutor(workers()) as pool:
        futures = {pool.submit(simulate, bench, corner, temp, scale, options.read): (bench, corner, temp, scale)
                   for bench, corner, temp, _ in chosen for scale in SCALES}
        for future in as_completed(futures):
            bench, corner, temp, scale = futures[future]
            try:
                results[bench, corner, temp, scale] = future.result()
            except (OSError, ValueError, IndexError) as error:
                results[bench, corner, temp, scale] = {}, f"the run could not be read: {error}"
            reason = results[bench, corner, temp, scale][1]
            print(f"{run_name(bench, corner, temp)}-w{scale}: {reason or 'done'}", flush=True)

    rows = [row(name, corner, temp, bench, {scale: results[bench, corner, temp, scale] for scale in SCALES})
            for bench, corner, temp, names in chosen for name in names]
    (ROOT / DOC).write_text(document(rows, revision, date, left_out))
    failed = [cells for cells in rows if "failed:" in cells[2] + cells[3]]
    print(f"{DOC}: {len(rows)} rows, {len(failed)} with a failure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
