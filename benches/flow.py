"""Logic through the stock ASAP7 flow: worst slack at each corner and route violations."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flexreach import flow, spice  # noqa: E402

SCRIPT = spice.ROOT / "flow" / "flow.sh"
SDC = spice.ROOT / "flow" / "constraint.sdc"
RECORD = spice.ROOT / "doc" / "wireload.rst"


def run_script(folder, *stage):
    work = spice.run_folder(folder)
    result = subprocess.run([str(SCRIPT), str(work), *stage], capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"flow script failed: {result.stderr.strip()[-2000:]}")
    return work


def launch():
    """The q_* launch that the SDC takes beside the lane's recorded figures. The SDC must hold the
    latest at or above the recorded latest and the earliest at or below the recorded earliest."""
    check = flow.read_launch(SDC, RECORD)
    print(f"# q_* launch in {SDC.relative_to(spice.ROOT)} against {RECORD.relative_to(spice.ROOT)} "
          f"({check['run']}): latest at {check['where_max'][0]} with wire_scale {check['where_max'][1]}, earliest "
          f"at {check['where_min'][0]} with wire_scale {check['where_min'][1]}")
    print(f"q_launch_max_constraint_ps = {check['constraint_max']:.2f}")
    print(f"q_launch_max_recorded_ps = {check['recorded_max']:.2f}")
    print(f"q_launch_min_constraint_ps = {check['constraint_min']:.2f}")
    print(f"q_launch_min_recorded_ps = {check['recorded_min']:.2f}")
    if check["problems"]:
        raise RuntimeError(f"stale q_* launch in the SDC: {'; '.join(check['problems'])}")


def synth():
    """The interpolator lines against their bound in the synthesised logic, slow corner."""
    launch()
    slack = flow.read_synth_run(run_script("flow_synth", "synth"))
    print("# synthesised logic at the slow corner, ideal clocks and no wires, 5 % derate")
    print(f"pi_setup_synth_ns = {slack:.4f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


def main():
    if sys.argv[1:] == ["synth"]:
        synth()
        return
    if sys.argv[1:]:
        raise RuntimeError(f"usage: flow.py [synth], not {' '.join(sys.argv[1:])}")
    launch()
    figures = flow.read_run(run_script("flow"))

    print(f"# routed logic: {figures['cells']} cells, {figures['area_um2']:.1f} um2")
    for corner in flow.CORNERS:
        print(f"setup_{corner}_ns = {figures[f'setup_{corner}_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures[f'hold_{corner}_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"pi_lines_gated = {figures['pi_lines_gated']}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    if figures["pi_lines_gated"]:
        raise RuntimeError(f"{figures['pi_lines_gated']} interpolator lines pass a gate after their flop")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowReportError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
