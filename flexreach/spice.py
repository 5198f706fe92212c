"""ngspice runs for the project's benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# log lines that void a run even when ngspice exits with 0
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                   r"could not find|unknown subckt|no such|failed)", re.IGNORECASE)
# Notes that ngspice prints while it steps gmin or the sources towards an operating point. They
# void nothing once the stepping ends with a solution, which a latch's symmetric state often needs.
STEPPING = re.compile(r"warning: (singular matrix|dynamic gmin stepping failed|true gmin stepping failed)",
                      re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
BENIGN = re.compile(r"warning: model issue|^\s*$", re.IGNORECASE)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")
WIRE_SCALE = re.compile(r"^\s*\.param\s+wire_scale\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def run_folder(name):
    """A fresh folder for one run, under the bench's own folder."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def preamble(title, includes=()):
    """Title line, corner header, wire scale, junction sizes and cells, then the levels above the cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run benches through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"missing {path}")
    lines = [title, f".include {header}", f".param wire_scale={wire_scale(header)}",
             f".include {ROOT / 'circuits/junction.inc'}", f".include {netlist}"]
    lines += [f".include {ROOT / item}" for item in includes]
    return "\n".join(lines) + "\n"


def subckt_text(text, name):
    """One subcircuit's text, .subckt to .ends, from a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SpiceError(f"no subcircuit {name}")
    return match.group(0)


def wire_scale(header=None):
    """The corner header's wire_scale when `--at wire_scale=` wrote one, else SIGNOFF_WIRE_SCALE, else 1.

    The deck's own .param follows the header and ngspice keeps the last definition, so a value
    that disagrees with the header's would undo the override without a word. That raises instead.
    """
    value = os.environ.get("SIGNOFF_WIRE_SCALE")
    written = WIRE_SCALE.findall(Path(header).read_text()) if header else []
    if written and value is not None and float(written[-1]) != float(value):
        raise SpiceError(f"{header} sets wire_scale={written[-1]} but SIGNOFF_WIRE_SCALE is {value}")
    return float(written[-1] if written else value or 1)


def run(deck, folder, name):
    """Run a deck in batch mode and return its log. Any error in the log raises SpiceError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout.decode(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line) and not BENIGN.search(line)]
    if STEPPING_DONE.search(text):
        bad = [line for line in bad if not STEPPING.search(line)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{path}: exit {result.returncode}; " + "; ".join(bad[:5]))
    return text


def measures(text, names):
    """Values of the named .meas results in a log. A missing or failed one raises SpiceError."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"measures not found: {', '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time, then one value per vector (x columns dropped)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SpiceError(f"missing waveform {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]


def cpu_seconds():
    """CPU time of this process and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_vectors(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SpiceError(f"missing waveform {path}")
    with open(path) as stream:
        header = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or header[0] != "time":
        raise SpiceError(f"{path}: header {header[:3]}... does not fit {data.shape[1]} columns")
    index = {name.lower(): number for number, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in index]
    if missing:
        raise SpiceError(f"{path}: no column {', '.join(missing)}")
    return data[:, 0], {name: data[:, index[name.lower()]] for name in names}
