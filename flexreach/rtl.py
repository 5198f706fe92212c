"""Runs of the project's logic in Icarus."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORD = re.compile(r"^(\d+) ([0-9a-fA-F]{5})$")
FINISH = re.compile(r"\$finish called at")


def pi_table():
    """The 18-bit interpolator control word of every code, from the decoder RTL (index = code)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    sources = [ROOT / "rtl/pi_decoder.sv", ROOT / "rtl/tb/pi_decoder_dump.sv"]
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "pi_decoder_dump.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "pi_decoder_dump", "-o", str(image)]
                               + [str(path) for path in sources],
                               stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError(f"iverilog failed: {build.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(image)], stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"vvp failed: {result.stderr.strip()}")
    return parse_table(result.stdout)


def parse_table(text):
    """The 64 words of a dump, checked for count, order and width."""
    words = []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.search(line):
            continue
        match = WORD.match(line)
        if not match:
            raise RuntimeError(f"malformed decoder line: {line!r}")
        code, word = int(match.group(1)), int(match.group(2), 16)
        if code != len(words) or word >= 1 << 18:
            raise RuntimeError(f"decoder line out of order or too wide: {line!r}")
        words.append(word)
    if len(words) != 64:
        raise RuntimeError(f"decoder printed {len(words)} words, expected 64")
    return words


# Sources of cdr_logic in compile order (the package first).
LOGIC = ["cdr_pkg.sv", "pi_decoder.sv", "word_clock.sv", "reset_sync.sv", "word_assembly.sv",
         "phase_detector.sv", "loop_filter.sv", "pi_control.sv", "sampler_calibration.sv",
         "sequencer.sv", "prbs_checker.sv", "registers.sv", "cdr_logic.sv"]

CHECK = re.compile(r"^(pass|fail) ([a-z0-9_]+)(?: (.*))?$")
VALUE = re.compile(r"^value ([a-z0-9_]+) (-?\d+(?:\.\d+)?)$")
X_OUTPUTS = re.compile(r"^x_outputs = (\d+)$")
SIMULATOR_LINE = re.compile(r"^(\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)"
                            r"|- .*: Verilog \$finish"
                            r"|- S i m u l a t i o n   R e p o r t: .*|- Verilator: .*)$")


def logic_sources(root=ROOT):
    """Paths of the cdr_logic sources in compile order."""
    return [Path(root) / "rtl" / name for name in LOGIC]


def _require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")


def simulate(top, testbench, simulator="icarus", folder=None, root=ROOT, helpers=()):
    """Standard output of testbench rtl/tb/TESTBENCH.sv (module TOP) run with the logic.

    HELPERS names further files of rtl/tb that the testbench instantiates. The build goes to
    FOLDER, or to a temporary folder that is removed afterwards. ROOT is the tree that holds
    rtl/, normally this repository.
    """
    if simulator not in ("icarus", "verilator"):
        raise ValueError(f"unknown simulator {simulator!r}")
    benches = [Path(root) / "rtl/tb" / f"{name}.sv" for name in (*helpers, testbench)]
    sources = [str(path) for path in logic_sources(root) + benches]
    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            return simulate(top, testbench, simulator, scratch, root, helpers)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        _require("iverilog", "vvp")
        image = folder / f"{top}.vvp"
        build = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources
        run = ["vvp", "-n", str(image)]
    else:
        _require("verilator")
        build = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "2",
                 "--Mdir", str(folder / "obj"), "--top-module", top, "-o", top] + sources
        run = [str(folder / "obj" / top)]

    built = subprocess.run(build, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"{build[0]} failed: {built.stderr.strip()}")
    result = subprocess.run(run, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{testbench} exited with {result.returncode}: "
                           f"{(result.stdout + result.stderr).strip()[-2000:]}")
    return result.stdout


class BenchResult:
    """The checks, values and other recognised lines that a testbench printed."""

    def __init__(self):
        self.checks = {}
        self.values = {}
        self.lines = []

    def failures(self):
        return {name: detail for name, (passed, detail) in self.checks.items() if not passed}


def parse_bench(text, extra=None):
    """Lines of a testbench run: 'pass NAME', 'fail NAME DETAIL', 'value NAME NUMBER', 'done'.

    Lines that match the regular expression EXTRA are kept in order in .lines. Any other line,
    a repeated name or a missing or early 'done' raises.
    """
    result = BenchResult()
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line or SIMULATOR_LINE.match(line):
            continue
        if done:
            raise RuntimeError(f"line after done: {line!r}")
        check = CHECK.match(line)
        value = VALUE.match(line)
        if line == "done":
            done = True
        elif check:
            name = check.group(2)
            if name in result.checks:
                raise RuntimeError(f"check {name} printed twice")
            result.checks[name] = (check.group(1) == "pass", check.group(3) or "")
        elif value:
            name = value.group(1)
            if name in result.values:
                raise RuntimeError(f"value {name} printed twice")
            result.values[name] = float(value.group(2))
        elif extra is not None and re.match(extra, line):
            result.lines.append(line)
        else:
            raise RuntimeError(f"unparsed testbench line: {line!r}")
    if not done:
        raise RuntimeError("testbench did not print done")
    return result


def reset_x_outputs(folder=None, root=ROOT):
    """Count of cdr_logic output bits that were x or z after both resets (rtl/tb/reset_test.sv)."""
    return parse_x_outputs(simulate("reset_test", "reset_test", "icarus", folder, root))


def parse_x_outputs(text):
    """N of the single line 'x_outputs = N' of a reset test run."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if not line or SIMULATOR_LINE.match(line):
            continue
        match = X_OUTPUTS.match(line)
        if not match:
            raise RuntimeError(f"unparsed reset test line: {line!r}")
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise RuntimeError(f"reset test printed {len(counts)} counts, expected 1")
    return counts[0]
