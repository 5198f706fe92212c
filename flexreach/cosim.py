"""The clock-recovery logic inside ngspice: d_cosim build, bridges and register writes."""

import re
import shutil
import subprocess
from pathlib import Path

from flexreach import model

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches/cosim/cdr_cosim.sv"
TOP = "cdr_cosim"

# Bridge and logic delays. The 1 ns defaults are longer than a word. Together these give a
# clock-to-output of about 37 ps at half swing, near a flop's in the routed logic.
ADC_DELAY = 5e-12
LOGIC_DELAY = 25e-12
DAC_EDGE = 15e-12
DRIVER_OHMS = 1000

# lines that drive the lane, and lines only watched
DRIVEN = ("pi_d", "pi_e", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_ctle", "boost", "cal")
WATCHED = ("word_clk", "code_d", "state", "checker_lock")
CONTROLS = ("cfg_rst_n", "rst_n", "reg_addr", "reg_wdata", "reg_write")
LANE_INPUTS = ("ck1g6", "q_de", "q_do", "q_ee", "q_eo")

PORT_LINE = re.compile(r"^VL_DATA\((\d*),(\w+),(\d+),(\d+)\)$")


class CosimError(Exception):
    pass


def read_ports(path):
    """(name, msb, lsb) of each port in the order of a vlnggen header, the order d_cosim maps."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"{path} does not exist")
    ports = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or (line.startswith("/*") and line.endswith("*/")):
            continue
        found = PORT_LINE.match(line)
        if not found:
            raise CosimError(f"{path}:{number}: unreadable port line {line!r}")
        name, msb, lsb = found.group(2), int(found.group(3)), int(found.group(4))
        if lsb != 0 or msb > 31:
            raise CosimError(f"{path}:{number}: port {name}[{msb}:{lsb}] is not [N:0] within 32 bits")
        ports.append((name, msb, lsb))
    if not ports:
        raise CosimError(f"{path} lists no port")
    return ports


def build(folder):
    """Shared library of the wrapper for d_cosim, and its input and output ports in d_cosim's order."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # vlnggen names its output after the first .v file on its line
    top = folder / f"{TOP}.v"
    top.write_text(WRAPPER.read_text())
    sources = [str(path) for path in model.logic_sources()]
    command = [shutil.which("ngspice") or "ngspice", "vlnggen", "--", "+systemverilogext+v", "--top-module", TOP,
               "-Wno-fatal", *sources, top.name]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    library = folder / f"{TOP}.so"
    if result.returncode != 0 or not library.is_file():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise CosimError(f"vlnggen did not build {library.name}: {tail}")
    headers = folder / f"{TOP}_obj_dir"
    return library, read_ports(headers / "inputs.h"), read_ports(headers / "outputs.h")


def bits(ports, node):
    """Node names of every port bit, most significant first, as d_cosim takes them."""
    names = []
    for name, msb, lsb in ports:
        names += [node(name, bit, msb == lsb == 0) for bit in range(msb, lsb - 1, -1)]
    return names


def _analog(name, bit, single):
    """The lane's own net names: ck1g6, q_de0, pi_d17, boost2, cal."""
    return name if single else f"{name}{bit}"


def logic_block(library, inputs, outputs, vdd="vdd"):
    """Bridges and the d_cosim instance. Lane inputs and bench controls enter, every output leaves."""
    input_names = {name for name, _, _ in inputs}
    output_names = {name for name, _, _ in outputs}
    expected_inputs = set(LANE_INPUTS + CONTROLS)
    expected_outputs = set(DRIVEN + WATCHED)
    if input_names != expected_inputs or output_names != expected_outputs:
        raise CosimError(f"the build's ports {sorted(input_names)} -> {sorted(output_names)} are not the wrapper's "
                         f"{sorted(expected_inputs)} -> {sorted(expected_outputs)}")

    def analog_in(name, bit, single):
        base = _analog(name, bit, single)
        return base if name in LANE_INPUTS else f"ctl_{base}"

    analog_inputs = bits(inputs, analog_in)
    digital_inputs = bits(inputs, lambda name, bit, single: "d_" + _analog(name, bit, single))
    digital_outputs = bits(outputs, lambda name, bit, single: "l_" + _analog(name, bit, single))

    def analog_out(name, bit, single):
        base = _analog(name, bit, single)
        return f"{base}_drive" if name in DRIVEN else f"watch_{base}"

    analog_outputs = bits(outputs, analog_out)
    lines = [
        f".model logic_in adc_bridge(in_low={{{vdd}/2}} in_high={{{vdd}/2}} rise_delay={ADC_DELAY:g} "
        f"fall_delay={ADC_DELAY:g})",
        f".model logic_out dac_bridge(out_low=0 out_high={{{vdd}}} out_undef={{{vdd}/2}} t_rise={DAC_EDGE:g} "
        f"t_fall={DAC_EDGE:g})",
        f".model logic_core d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:g}",
        f"alogic_in [{' '.join(analog_inputs)}] [{' '.join(digital_inputs)}] logic_in",
        f"alogic [{' '.join(digital_inputs)}] [{' '.join(digital_outputs)}] logic_core",
        f"alogic_out [{' '.join(digital_outputs)}] [{' '.join(analog_outputs)}] logic_out",
    ]
    for name in analog_outputs:
        if name.endswith("_drive"):
            pin = name[:-len("_drive")]
            lines.append(f"Rdrive_{pin} {name} {pin} {DRIVER_OHMS}")
    return "\n".join(lines)


def watched_nets(outputs):
    """Analog nets that copy the watched outputs, by port: {'code_d': ['watch_code_d5', ...], ...}."""
    nets = {}
    for name, msb, lsb in outputs:
        if name in WATCHED:
            nets[name] = [f"watch_{_analog(name, bit, msb == lsb == 0)}" for bit in range(msb, lsb - 1, -1)]
    return nets


def control_sources(levels, vdd="vdd", edge=DAC_EDGE):
    """PWL sources on the bench's control inputs.

    levels maps each control port (cfg_rst_n, rst_n, reg_addr, reg_wdata, reg_write) to a list of
    (time, value) steps, the first at time 0.
    """
    widths = {"cfg_rst_n": 1, "rst_n": 1, "reg_addr": 4, "reg_wdata": 16, "reg_write": 1}
    if set(levels) != set(widths):
        raise CosimError(f"control levels must name exactly {sorted(widths)}")
    lines = []
    for name, width in widths.items():
        steps = levels[name]
        if not steps or steps[0][0] != 0:
            raise CosimError(f"{name}: the first step must be at time 0")
        if any(later[0] - earlier[0] <= edge for earlier, later in zip(steps, steps[1:])):
            raise CosimError(f"{name}: steps closer than one edge")
        for bit in range(width):
            net = name if width == 1 else f"{name}{bit}"
            points = []
            for index, (time, value) in enumerate(steps):
                if not 0 <= value < 1 << width:
                    raise CosimError(f"{name}: value {value} does not fit {width} bits")
                level = (value >> bit) & 1
                if index == 0:
                    points.append((0.0, level))
                else:
                    points += [(time, points[-1][1]), (time + edge, level)]
            volts = " ".join(f"{time:.6g} {{{vdd}*{level}}}" for time, level in points)
            lines.append(f"Vctl_{net} ctl_{net} 0 PWL({volts})")
    return "\n".join(lines)


def schedule(cfg_release, writes, write_from, write_hold, rst_release):
    """Control steps: cfg_rst_n pulsed low from 20 ps so that every asynchronous reset sees its edge,
    the writes (address, data) each held write_hold from write_from on, then rst_n released."""
    if not 20e-12 < cfg_release < write_from:
        raise CosimError("cfg_rst_n must be released after 20 ps and before the first write")
    last = write_from + len(writes) * write_hold
    if rst_release < last:
        raise CosimError(f"rst_n is released at {rst_release * 1e9:.3f} ns, before the writes end "
                         f"at {last * 1e9:.3f} ns")
    levels = {"cfg_rst_n": [(0.0, 1), (20e-12, 0), (cfg_release, 1)], "rst_n": [(0.0, 0), (rst_release, 1)],
              "reg_addr": [(0.0, 0)], "reg_wdata": [(0.0, 0)], "reg_write": [(0.0, 0)]}
    for index, (address, data) in enumerate(writes):
        at = write_from + index * write_hold
        levels["reg_addr"].append((at, address))
        levels["reg_wdata"].append((at, data))
        if index == 0:
            levels["reg_write"].append((at, 1))
    if writes:
        levels["reg_write"].append((last, 0))
        levels["reg_addr"].append((last, 0))
        levels["reg_wdata"].append((last, 0))
    for name in ("reg_addr", "reg_wdata"):
        merged = [levels[name][0]]
        for step in levels[name][1:]:
            if step[1] != merged[-1][1]:
                merged.append(step)
        levels[name] = merged
    return levels
