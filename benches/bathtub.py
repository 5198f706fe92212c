#!/usr/bin/env python3
"""Bits in error against the data samplers' code offset at ss on the long trace, model and transistor lane.

Usage: python3 benches/bathtub.py [--out build/bathtub] [--params FILE] [--no-lane]
"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flexreach import jitter, model  # noqa: E402

CONFIG = "signoff/flex_reach.toml"
CORNER = "ss"
TRACE = "long"
LANE_OFFSETS = (-4, -2, 0, 2, 4)
MODEL_OFFSETS = tuple(range(-16, 17))
RANDOM_UI = (0.01, 0.03)
STATE_TRACK = 3

# The offset steps in once the logic tracks, and 4 us of data bits follow it (51,200 a point).
OFFSET_FROM_NS = 6000.0
MARGINS_FROM_NS = 6100.0
RUN_NS = 10100.0
MODEL_JOBS = 2


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# transistor lane

def lane_folder(out, offset):
    return Path(out) / f"lane-{CORNER}-{offset}"


def start_lane(out, offset):
    folder = lane_folder(out, offset)
    command = ["signoff", "sim", CONFIG, "lane_held", "--corner", CORNER, "--out", str(folder)]
    environment = dict(os.environ, CODE_OFFSET=str(offset), CHANNEL=TRACE)
    with open(folder.parent / f"{folder.name}.log", "w") as log:
        return subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)


STOPPED = re.compile(r"Timestep too small; time = ([-+.0-9eE]+)")


def stopped_run(out, offset):
    """A lane run that ngspice stopped with timestep too small, kept as a point that carries no count."""
    log = Path(out) / f"lane-{CORNER}-{offset}.log"
    found = STOPPED.search(log.read_text()) if log.is_file() else None
    if found is None:
        return None
    return {"offset": offset, "stopped_ns": float(found[1]) * 1e9, "run": shown(lane_folder(out, offset))}


def run_lanes(out, offsets, reuse=False):
    """The lane runs through the sign-off tool, all at once, each with its output in OUT/lane-ss-K.log.

    A run that ngspice stops with timestep too small (the NaN on a clock edge in doc/failures.rst)
    is kept as a stopped point, and any other failure ends the bathtub. With reuse, a run of an
    earlier call that printed its figures or stopped is read instead of run again.
    """
    done = set()
    if reuse:
        for offset in offsets:
            try:
                read_lane(out, offset)
                done.add(offset)
            except RuntimeError:
                if stopped_run(out, offset):
                    done.add(offset)
    runs = {offset: start_lane(out, offset) for offset in offsets if offset not in done}
    for run in runs.values():
        run.wait()
    points = []
    for offset in offsets:
        try:
            points.append(read_lane(out, offset))
        except RuntimeError:
            point = stopped_run(out, offset)
            if point is None:
                raise
            points.append(point)
    return points


def read_lane(out, offset):
    """Errors and bits compared of one lane run, from the bench's own output."""
    path = lane_folder(out, offset) / "spec" / "lane_held" / CORNER / "command.log"
    if not path.is_file():
        raise RuntimeError(f"the lane run at code offset {offset:+d} left no {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(code_offset|code_d|errors|bits_compared) = (-?\d+)", line.strip())
        if match:
            values[match[1]] = int(match[2])
    missing = [name for name in ("code_offset", "code_d", "errors", "bits_compared") if name not in values]
    if missing:
        raise RuntimeError(f"{path} prints no {', '.join(missing)}")
    if values["code_offset"] != offset:
        raise RuntimeError(f"{path} ran at code offset {values['code_offset']}, not {offset}")
    if values["bits_compared"] <= 0 or not 0 <= values["errors"] <= values["bits_compared"]:
        raise RuntimeError(f"{path}: {values['errors']} errors in {values['bits_compared']} bits")
    return {"offset": offset, "code_d": values["code_d"], "errors": values["errors"],
            "bits": values["bits_compared"], "run": shown(lane_folder(out, offset))}


# model

def assumed(params):
    text = Path(params).read_text()
    values = dict(re.findall(r"^(noise_mv|ui_ps|corner) (\S+)$", text, flags=re.MULTILINE))
    if set(values) != {"noise_mv", "ui_ps", "corner"}:
        raise RuntimeError(f"{params} lacks noise_mv, ui_ps or corner")
    return values["corner"], float(values["ui_ps"]), float(values["noise_mv"])


def model_point(command, folder, params, offset, random_ui, ui_ps, noise_mv):
    scenario = model.Scenario(params=str(params), trace=TRACE, run_ns=RUN_NS, jitter_ui=random_ui,
                              code_offset_d=offset, code_offset_from_ns=OFFSET_FROM_NS,
                              margins_from_ns=MARGINS_FROM_NS)
    result = model.run_scenario(command, Path(folder) / f"rj{random_ui:g}_offset{offset:+d}", scenario)
    if not jitter.tracking_at(result.record, OFFSET_FROM_NS * 1e3, STATE_TRACK):
        raise RuntimeError(f"the logic is not tracking at {OFFSET_FROM_NS / 1e3:g} us (offset {offset:+d})")
    errors, bits = jitter.count_errors(result.record, result.sent, MARGINS_FROM_NS * 1e3)
    rate, samples = jitter.error_rate_estimate(result.margins, random_ui * ui_ps, noise_mv)
    return {"offset": offset, "random_ui": random_ui, "errors": errors, "bits": bits, "estimate": rate,
            "samples": samples}


def model_part(out, params):
    corner, ui_ps, noise_mv = assumed(params)
    if corner != CORNER:
        raise RuntimeError(f"{params} is characterised at {corner}, not {CORNER}")
    folder = Path(out) / "model"
    command = model.build(folder / "build")
    cases = [(offset, random_ui) for random_ui in RANDOM_UI for offset in MODEL_OFFSETS]
    with ThreadPoolExecutor(MODEL_JOBS) as pool:
        points = list(pool.map(lambda case: model_point(command, folder, params, *case, ui_ps, noise_mv), cases))
    for point in points:
        print(f"# model, {point['random_ui']:g} UI rms, offset {point['offset']:+d}: {point['errors']} errors in "
              f"{point['bits']} bits, estimate {point['estimate']:.2e} over {point['samples']} data samples")
    return {"params": shown(params), "noise_mv": noise_mv, "ui_ps": ui_ps, "run": shown(folder),
            "offset_from_ns": OFFSET_FROM_NS, "margins_from_ns": MARGINS_FROM_NS, "run_ns": RUN_NS,
            "points": points}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/bathtub"), help="run folder")
    parser.add_argument("--params", help="model parameters at ss, instead of the lane run's at the locked code")
    parser.add_argument("--no-lane", action="store_true", help="leave the transistor lane out")
    parser.add_argument("--reuse", action="store_true", help="read lane runs of an earlier call that finished")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    lane = []
    if not arguments.no_lane:
        lane = run_lanes(out, LANE_OFFSETS, arguments.reuse)
        for point in lane:
            if "stopped_ns" in point:
                print(f"# transistor lane, offset {point['offset']:+d}: stopped with timestep too small at "
                      f"{point['stopped_ns']:.2f} ns, no bits compared")
            else:
                print(f"# transistor lane, offset {point['offset']:+d} (code_d {point['code_d']}): "
                      f"{point['errors']} errors in {point['bits']} bits")

    params = arguments.params or lane_folder(out, 0) / "spec" / "lane_held" / CORNER / "model.params"
    if not Path(params).is_file():
        raise RuntimeError(f"no model parameters at {params}")
    result = {"corner": CORNER, "trace": TRACE, "model": model_part(out, params), "lane": lane}
    (out / "bathtub.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"# wrote {out / 'bathtub.json'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, model.RecordError, RuntimeError, ValueError) as error:
        print(f"bathtub: {error}", file=sys.stderr)
        sys.exit(1)
