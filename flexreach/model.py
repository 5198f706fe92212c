"""Builds and runs of the lane model in Verilator, and the files that its runs write."""

import math
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from flexreach import characterise

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/rx_model_pkg.sv", "model/rx_model.sv")
COLUMNS = ("time_ps", "data", "code_d", "code_e", "freq", "state", "cal", "cal_flag", "trim_de", "trim_do",
           "trim_ee", "trim_eo", "trim_ctle", "boost", "checker_lock", "checker_errors", "status", "pi_d_code")
STATUS_FIELD = 1 + COLUMNS.index("status")  # position of the hex status in a word line
WORD_DTYPE = np.dtype([("time_ps", float)] + [(name, np.int64) for name in COLUMNS[1:]])
PATTERNS = ("prbs7", "prbs31", "zeros", "ones", "prbs7_inverted")
MAX_EVENTS = 16  # rst_n pulses and register writes that lane_top takes


class ModelError(RuntimeError):
    """A build or run of the model failed."""


class RecordError(ValueError):
    """A record, sent-bits, eye or sample file is missing, truncated or garbled."""


# sources

def logic_sources():
    """The logic's sources under rtl/, packages first, testbenches left out."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "cdr_logic.sv" for path in files):
        raise ModelError("rtl/cdr_logic.sv does not exist")
    packages = [path for path in files if path.stem.endswith("_pkg")]
    return packages + [path for path in files if path not in packages]


def register_addresses():
    """Register addresses by name (mode, boost, ...) from the ADDR_ localparams of rtl/cdr_pkg.sv."""
    path = ROOT / "rtl/cdr_pkg.sv"
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    found = re.findall(r"localparam\s+logic\s*\[3:0\]\s*ADDR_(\w+)\s*=\s*4'h([0-9a-fA-F])\s*;", path.read_text())
    if not found:
        raise ModelError(f"{path} defines no ADDR_ localparam")
    return {name.lower(): int(value, 16) for name, value in found}


def parameter_traces(params):
    """Traces whose pulse responses a parameter file carries, in the file's order."""
    path = Path(params)
    if not path.is_file():
        raise ValueError(f"parameter file {path} does not exist")
    return characterise.traces(path.read_text())


def check_trace(params, trace):
    """Raise ValueError unless the parameter file carries a pulse response for the trace."""
    names = parameter_traces(params)
    if trace not in names:
        raise ValueError(f"trace {trace!r} is not in {params}, which carries {', '.join(names) or 'no trace'}")


# build and run

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found")
    return path


def build(folder, top="lane_top", sources=None):
    """Verilator binary of `top` in folder/obj. By default the model, lane_top and the logic."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if sources is None:
        sources = [ROOT / path for path in MODEL_SOURCES] + logic_sources() + [ROOT / "model/lane_top.sv"]
    sources = [Path(path) for path in sources]
    for path in sources:
        if not path.is_file():
            raise ModelError(f"missing source {path}")
    command = [_tool("verilator"), "--binary", "--timing", "--x-initial", "unique", "-Wno-ZERODLY", "--top-module", top,
               "-Mdir", "obj", "-j", "2", "--build-jobs", "2"] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / "obj" / f"V{top}"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed on {top}: {_tail(result.stdout + result.stderr)}")
    # Every variable starts at 1, so that a reset held low from time 0 still shows its edge.
    return [str(binary), "+verilator+rand+reset+1"]


def build_icarus(folder, top, sources):
    """Icarus image of `top`, for the checks that need four-state values (x and z)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = [_tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {top}: {_tail(result.stderr)}")
    return [_tool("vvp"), "-n", str(image)]


@dataclass
class Run:
    returncode: int
    output: str
    cpu_seconds: float


def run(command, folder, plusargs, check=True):
    """Run a built bench in `folder` with +key=value plusargs. A non-zero exit raises unless check is off."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = list(command) + [f"+{key}={value}" for key, value in plusargs.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if check and (result.returncode != 0 or re.search(r"%Fatal|%Error|FATAL", output)):
        raise ModelError(f"{Path(command[0]).name} exited {result.returncode}: {_tail(output)}")
    return Run(result.returncode, output, cpu)


def _tail(text, lines=8):
    return " | ".join(text.strip().splitlines()[-lines:])


# scenarios of lane_top

@dataclass
class Scenario:
    """One closed-loop run. Writes are (register name or address, value, time in ns)."""
    params: str
    trace: str = "long"
    ppm: float = 0.0
    pattern: str = "prbs7"
    seed: int = 1
    run_ns: float = 28000.0
    cfg_release_ns: float = 10.0
    rst_release_ns: float = 100.0
    writes: list = field(default_factory=list)
    rst_pulses: list = field(default_factory=list)
    noise_mv: float = None
    jitter_ui: float = None
    sj_uipp: float = 0.0
    sj_mhz: float = 0.0
    sj_from_ns: float = 0.0
    code_offset_d: int = 0
    code_offset_from_ns: float = 0.0
    margins_from_ns: float = None  # phase margins of the data samples from this time on, if given
    ssc_khz: float = 0.0           # far-end sweep, 0 for none
    ssc_ppm: float = -5000.0
    ssc_start: float = 0.0         # fraction of the sweep period at t = 0
    far_phase_ui: float = 0.0
    max_step: int = None           # largest code step between two samples, by default from the writes
    ctle_offset_mv: float = 0.0    # CTLE offset at the samplers, common to all four

    def largest_step(self):
        """max_step if given, else 4 when a write to control sets ssc (bit 0) or warm (bit 1), else 1."""
        if self.max_step is not None:
            return int(self.max_step)
        control = None
        for register, value, _ in self.writes:
            if register == "control" or not isinstance(register, str):
                if control is None:
                    control = register_addresses().get("control")
                if register in ("control", control) and int(value) & 0b11:
                    return 4
        return 1

    def plusargs(self, record, sent):
        check_trace(self.params, self.trace)
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {PATTERNS}, not {self.pattern!r}")
        if len(self.writes) > MAX_EVENTS or len(self.rst_pulses) > MAX_EVENTS:
            raise ValueError(f"at most {MAX_EVENTS} writes and {MAX_EVENTS} rst_n pulses")
        arguments = {"params": Path(self.params).resolve(), "trace": self.trace, "ppm": f"{self.ppm:g}",
                     "pattern": self.pattern, "seed": int(self.seed), "run_ns": f"{self.run_ns:g}",
                     "cfg_release_ns": f"{self.cfg_release_ns:g}", "rst_release_ns": f"{self.rst_release_ns:g}",
                     "record": record, "sent": sent}
        if self.noise_mv is not None:
            arguments["noise_mv"] = f"{self.noise_mv:g}"
        if self.jitter_ui is not None:
            arguments["jitter_ui"] = f"{self.jitter_ui:g}"
        if self.sj_uipp:
            if self.sj_uipp < 0 or self.sj_mhz <= 0:
                raise ValueError("sinusoidal jitter needs sj_uipp >= 0 and sj_mhz > 0")
            arguments.update(sj_uipp=f"{self.sj_uipp:g}", sj_mhz=f"{self.sj_mhz:g}", sj_from_ns=f"{self.sj_from_ns:g}")
        if self.code_offset_d:
            if not -32 <= int(self.code_offset_d) <= 32:
                raise ValueError(f"code_offset_d {self.code_offset_d} is not -32..32")
            arguments.update(code_offset_d=int(self.code_offset_d), code_offset_from_ns=f"{self.code_offset_from_ns:g}")
        if self.ssc_khz:
            if self.ssc_khz < 0 or not 0 <= self.ssc_start < 1:
                raise ValueError("a sweep needs ssc_khz > 0 and 0 <= ssc_start < 1")
            arguments.update(ssc_khz=f"{self.ssc_khz:g}", ssc_ppm=f"{self.ssc_ppm:g}", ssc_start=f"{self.ssc_start:g}")
        if self.far_phase_ui:
            arguments["far_phase_ui"] = f"{self.far_phase_ui:g}"
        if self.ctle_offset_mv:
            if not math.isfinite(self.ctle_offset_mv):
                raise ValueError(f"ctle_offset_mv {self.ctle_offset_mv} is not finite")
            arguments["ctle_offset_mv"] = f"{self.ctle_offset_mv:g}"
        step = self.largest_step()
        if not 1 <= step <= 16:
            raise ValueError(f"max_step {step} is not 1..16")
        arguments["max_step"] = step
        addresses = None
        for index, (register, value, at_ns) in enumerate(self.writes):
            if isinstance(register, str):
                addresses = addresses or register_addresses()
                if register not in addresses:
                    raise ValueError(f"unknown register {register!r}")
                register = addresses[register]
            arguments[f"write{index}"] = f"{int(register)},{int(value)},{at_ns:g}"
        for index, (at_ns, width_ns) in enumerate(self.rst_pulses):
            arguments[f"rst_pulse{index}"] = f"{at_ns:g},{width_ns:g}"
        return arguments


@dataclass
class Result:
    record: "Record"
    sent: "Sent"
    cpu_seconds: float
    folder: Path
    margins: "Margins" = None


def run_scenario(command, folder, scenario):
    """Run lane_top for one scenario in `folder` and read back its record, sent bits and any margins."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record_path, sent_path, margins_path = folder / "record.txt", folder / "sent.txt", folder / "margins.txt"
    for path in (record_path, sent_path, margins_path):
        path.unlink(missing_ok=True)
    plusargs = scenario.plusargs(record_path, sent_path)
    if scenario.margins_from_ns is not None:
        plusargs.update(margins=margins_path, margins_from_ns=f"{scenario.margins_from_ns:g}")
    outcome = run(command, folder, plusargs)
    margins = read_margins(margins_path) if scenario.margins_from_ns is not None else None
    return Result(read_record(record_path), read_sent(sent_path), outcome.cpu_seconds, folder, margins)


# records

@dataclass
class Event:
    time_ps: float
    what: str
    values: tuple


@dataclass
class Record:
    run: dict
    events: list
    words: np.ndarray
    end_ps: float

    def releases(self):
        """Times at which rst_n rose, in ps."""
        return [event.time_ps for event in self.events if event.what == "rst_n" and event.values == (1,)]


def _lines(path, kind):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{kind} file {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise RecordError(f"{path}: the first line must be a comment naming the writer")
    return path, lines


def _float(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path} line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path} line {number}: {text!r} is not finite")
    return value


def _int(text, path, number, base=10):
    try:
        return int(text, base)
    except ValueError:
        raise RecordError(f"{path} line {number}: {text!r} is not an integer") from None


def read_record(path):
    """A lane_top record: scenario lines, events, one row a word, and the end line."""
    path, lines = _lines(path, "record")
    run_items, events, rows, end_ps, columns = {}, [], [], None, None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if end_ps is not None:
            raise RecordError(f"{path} line {number}: text after the end line")
        kind = fields[0]
        if kind == "run" and len(fields) == 3:
            run_items[fields[1]] = fields[2]
        elif kind == "columns":
            if tuple(fields[1:]) != COLUMNS:
                raise RecordError(f"{path} line {number}: columns {fields[1:]} are not {list(COLUMNS)}")
            columns = True
        elif kind == "event" and len(fields) >= 3:
            values = tuple(_int(value, path, number) for value in fields[3:])
            events.append(Event(_float(fields[1], path, number), fields[2], values))
        elif kind == "word" and len(fields) == 1 + len(COLUMNS):
            if columns is None:
                raise RecordError(f"{path} line {number}: a word before the columns line")
            for name, text in (("data", fields[2]), ("status", fields[STATUS_FIELD])):
                if not re.fullmatch(r"[0-9a-fA-F]{4}", text):
                    raise RecordError(f"{path} line {number}: {name} {text!r} is not 4 hex digits")
            rows.append((_float(fields[1], path, number), int(fields[2], 16))
                        + tuple(_int(value, path, number) for value in fields[3:STATUS_FIELD])
                        + (int(fields[STATUS_FIELD], 16),)
                        + tuple(_int(value, path, number) for value in fields[STATUS_FIELD + 1:]))
        elif kind == "end" and len(fields) == 2:
            end_ps = _float(fields[1], path, number)
        else:
            raise RecordError(f"{path} line {number}: unexpected line {line[:60]!r}")
    if end_ps is None:
        raise RecordError(f"{path}: no end line, so the run did not finish")
    if not rows:
        raise RecordError(f"{path}: no word")
    words = np.array(rows, dtype=WORD_DTYPE)
    if np.any(np.diff(words["time_ps"]) <= 0):
        raise RecordError(f"{path}: word times do not rise")
    return Record(run_items, events, words, end_ps)


def write_record(path, record):
    """Write a Record in lane_top's format."""
    lines = ["# record written by flexreach.model.write_record"]
    lines += [f"run {key} {value}" for key, value in record.run.items()]
    lines.append("columns " + " ".join(COLUMNS))
    events = sorted(record.events, key=lambda event: event.time_ps)
    rows = iter(record.words)
    pending = next(rows, None)
    for event in events + [None]:
        while pending is not None and (event is None or pending["time_ps"] < event.time_ps):
            values = " ".join(str(int(pending[name])) for name in COLUMNS[2:STATUS_FIELD - 1])
            tail = " ".join(str(int(pending[name])) for name in COLUMNS[STATUS_FIELD:])
            lines.append(f"word {pending['time_ps']:.3f} {int(pending['data']):04x} {values} "
                         f"{int(pending['status']):04x} {tail}")
            pending = next(rows, None)
        if event is not None:
            lines.append(f"event {event.time_ps:.3f} {event.what} " + " ".join(str(value) for value in event.values))
    lines.append(f"end {record.end_ps:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def words_array(times_ps, data, **columns):
    """A word array for write_record: times and data, other columns zero unless given."""
    words = np.zeros(len(times_ps), dtype=WORD_DTYPE)
    words["time_ps"] = times_ps
    words["data"] = data
    for name, values in columns.items():
        words[name] = values
    return words


# sent bits

TIME_EVERY = 64  # bits between the time lines of a sent-bits file


@dataclass
class Sent:
    """The far end's bits. Bit k starts at start + k * ui_far unless times are listed, as they are
    for a sweeping far end: time_ps[i] is the start of bit time_index[i], the last index one past
    the last bit, and bits between them are spaced evenly."""
    pattern: str
    start_ps: float
    ui_far_ps: float
    ppm: float
    bits: np.ndarray
    time_index: np.ndarray = None
    time_ps: np.ndarray = None

    def bit_start_ps(self, index):
        """Start of bit `index` (any real index, arrays too), extended beyond the list at its end rates."""
        index = np.asarray(index, dtype=float)
        if self.time_index is None or len(self.time_index) < 2:
            return self.start_ps + index * self.ui_far_ps
        return _line_through(index, self.time_index, self.time_ps)

    def newest_bit(self, time_ps):
        """Index of the last bit that starts at or before time_ps, -1 before the first."""
        time_ps = np.asarray(time_ps, dtype=float)
        if self.time_index is None or len(self.time_index) < 2:
            return np.floor((time_ps - self.start_ps) / self.ui_far_ps).astype(np.int64)
        index = np.floor(_line_through(time_ps, self.time_ps, self.time_index)).astype(np.int64)
        # the inverse line may round across a bit start, so the bits on either side are checked
        index = np.where(self.bit_start_ps(index + 1) <= time_ps, index + 1, index)
        index = np.where(self.bit_start_ps(index) > time_ps, index - 1, index)
        return np.maximum(index, -1)


def _line_through(x, xp, fp):
    """Piecewise-linear fp(x) through the points, carried on beyond both ends along the end segments."""
    y = np.interp(x, xp, fp)
    below, above = x < xp[0], x > xp[-1]
    y = np.where(below, fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0]), y)
    return np.where(above, fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2]), y)


def read_sent(path):
    """The far end's bits and a time line every TIME_EVERY bits and after the last bit."""
    path, lines = _lines(path, "sent-bits")
    if len(lines) < 3:
        raise RecordError(f"{path}: too short")
    header = lines[1].split()
    if len(header) != 5 or header[0] != "sent" or header[1] not in PATTERNS:
        raise RecordError(f"{path} line 2: expected 'sent PATTERN START_PS UI_FAR_PS PPM'")
    start, ui_far, ppm = (_float(value, path, 2) for value in header[2:])
    if ui_far <= 0:
        raise RecordError(f"{path} line 2: UI must be positive")
    tail = lines[-1].split()
    if len(tail) != 2 or tail[0] != "end":
        raise RecordError(f"{path}: no end line, so the run did not finish")
    count = _int(tail[1], path, len(lines))

    pieces, read, indices, times = [], 0, [], []
    for number, line in enumerate(lines[2:-1], start=3):
        fields = line.split()
        if fields[:1] == ["time"]:
            if len(fields) != 3:
                raise RecordError(f"{path} line {number}: expected 'time INDEX PS'")
            index, time = _int(fields[1], path, number), _float(fields[2], path, number)
            if index != read:
                raise RecordError(f"{path} line {number}: time of bit {index} after {read} bits")
            if times and time <= times[-1]:
                raise RecordError(f"{path} line {number}: bit times do not rise")
            indices.append(index)
            times.append(time)
        else:
            text = line.strip()
            if not re.fullmatch(r"[01]+", text):
                raise RecordError(f"{path} line {number}: bit lines hold characters other than 0 and 1")
            pieces.append(text)
            read += len(text)
    if read != count:
        raise RecordError(f"{path}: {read} bits where the end line says {count}")
    expected = list(range(0, count, TIME_EVERY)) + [count]
    if indices != expected:
        missing = sorted(set(expected) - set(indices))
        raise RecordError(f"{path}: no time line for bit {missing[0] if missing else indices[-1]}")
    if abs(times[0] - start) > 1e-3:
        raise RecordError(f"{path}: bit 0 starts at {times[0]} ps, not at the header's {start} ps")
    bits = np.frombuffer("".join(pieces).encode(), dtype=np.uint8) - ord("0")
    return Sent(header[1], start, ui_far, ppm, bits.astype(np.uint8), np.array(indices), np.array(times))


def write_sent(path, sent):
    """Write a Sent in rx_model's format, with bit times from its own list or its constant UI."""
    bits = "".join(str(int(bit)) for bit in sent.bits)
    starts = sent.bit_start_ps(np.arange(0, len(bits) + 1))
    lines = ["# sent bits written by flexreach.model.write_sent",
             f"sent {sent.pattern} {sent.start_ps:.6f} {sent.ui_far_ps:.9f} {sent.ppm:.6f}"]
    for first in range(0, len(bits), TIME_EVERY):
        lines += [f"time {first} {starts[first]:.6f}", bits[first:first + TIME_EVERY]]
    lines += [f"time {len(bits)} {starts[len(bits)]:.6f}", f"end {len(bits)}"]
    Path(path).write_text("\n".join(lines) + "\n")


# eye dumps and sample logs

@dataclass
class Eye:
    trace: str
    boost: int
    times: np.ndarray  # s
    volts: np.ndarray  # V at the sampler input, differential
    ui_far: float      # s
    start: float       # s, far-end start of bit 0
    pattern: str
    ppm: float


def read_eye(path):
    path, lines = _lines(path, "eye")
    header = lines[1].split() if len(lines) > 1 else []
    if len(header) != 10 or header[0] != "eye":
        raise RecordError(f"{path} line 2: expected 'eye TRACE BOOST T0_PS DT_PS N UI_FAR_PS START_PS PATTERN PPM'")
    t0, dt = _float(header[3], path, 2), _float(header[4], path, 2)
    count = _int(header[5], path, 2)
    values = lines[2:]
    if len(values) != count:
        raise RecordError(f"{path}: {len(values)} values where the header says {count}")
    volts = np.array([_float(value, path, number) for number, value in enumerate(values, start=3)])
    times = (t0 + dt * np.arange(count)) * 1e-12
    return Eye(header[1], _int(header[2], path, 2), times, volts, _float(header[6], path, 2) * 1e-12,
               _float(header[7], path, 2) * 1e-12, header[8], _float(header[9], path, 2))


def eye(command, folder, params, trace, boost, from_ns, to_ns, pattern="prbs7", ppm=0.0):
    """v_in of the model without noise on a 1 ps grid from from_ns to to_ns (eye dump mode)."""
    check_trace(params, trace)
    folder = Path(folder).resolve()
    path = folder / "eye.txt"
    path.unlink(missing_ok=True)
    run(command, folder, {"params": Path(params).resolve(), "trace": trace, "pattern": pattern, "ppm": f"{ppm:g}",
                          "eye": path, "eye_boost": int(boost), "eye_from_ns": f"{from_ns:g}",
                          "eye_to_ns": f"{to_ns:g}", "record": folder / "eye_record.txt"})
    return read_eye(path)


SAMPLE_DTYPE = np.dtype([("stream", "U2"), ("cycle", np.int64), ("nominal_ps", float), ("instant_ps", float),
                         ("code", np.int64), ("turns", np.int64), ("v_mv", float), ("threshold_mv", float),
                         ("noise_mv", float), ("decision", np.int64)])


def read_samples(path):
    """The model's log of every sampling event (+samples=FILE)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"sample log {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 10 or fields[0] not in ("de", "do", "ee", "eo"):
            raise RecordError(f"{path} line {number}: unexpected line {line[:60]!r}")
        rows.append(tuple([fields[0]] + [_int(value, path, number) for value in fields[1:2]]
                          + [_float(value, path, number) for value in fields[2:4]]
                          + [_int(value, path, number) for value in fields[4:6]]
                          + [_float(value, path, number) for value in fields[6:9]]
                          + [_int(fields[9], path, number)]))
    if not rows:
        raise RecordError(f"{path}: no sample")
    return np.array(rows, dtype=SAMPLE_DTYPE)


MARGIN_DTYPE = np.dtype([("stream", "U2"), ("cycle", np.int64), ("nominal_ps", float), ("bit", np.int64),
                         ("sent", np.int64), ("decision", np.int64), ("left_ps", float), ("right_ps", float),
                         ("left_slope", float), ("right_slope", float)])


@dataclass
class Margins:
    trace: str
    ui_ps: float
    ui_far_ps: float
    window_ps: float    # search window each way, and the distance given where no crossing lies within it
    code_offset_d: int
    sj_uipp: float
    sj_mhz: float
    sj_from_ps: float
    samples: np.ndarray  # MARGIN_DTYPE, slopes in mV/ps


def read_margins(path):
    """Phase margins of the noiseless input at each data sample (+margins=FILE)."""
    path, lines = _lines(path, "margin")
    header = lines[1].split() if len(lines) > 1 else []
    if len(header) != 9 or header[0] != "margins" or not characterise.TRACE_NAME.fullmatch(header[1]):
        raise RecordError(f"{path} line 2: expected 'margins TRACE UI_PS UI_FAR_PS WINDOW_PS CODE_OFFSET_D SJ_UIPP "
                          "SJ_MHZ SJ_FROM_PS'")
    ui, ui_far, window = (_float(value, path, 2) for value in header[2:5])
    if ui <= 0 or ui_far <= 0 or window <= 0:
        raise RecordError(f"{path} line 2: UI and window must be positive")
    tail = lines[-1].split()
    if len(tail) != 2 or tail[0] != "end":
        raise RecordError(f"{path}: no end line, so the run did not finish")
    count = _int(tail[1], path, len(lines))
    rows = []
    for number, line in enumerate(lines[2:-1], start=3):
        fields = line.split()
        if len(fields) != 10 or fields[0] not in ("de", "do"):
            raise RecordError(f"{path} line {number}: unexpected line {line[:60]!r}")
        values = (fields[0], _int(fields[1], path, number), _float(fields[2], path, number),
                  *(_int(value, path, number) for value in fields[3:6]),
                  *(_float(value, path, number) for value in fields[6:10]))
        if values[4] not in (0, 1) or values[5] not in (0, 1):
            raise RecordError(f"{path} line {number}: sent bit and decision must be 0 or 1")
        if min(values[6:10]) < 0 or max(values[6:8]) > window:
            raise RecordError(f"{path} line {number}: a distance lies outside the window or a slope is negative")
        rows.append(values)
    if len(rows) != count:
        raise RecordError(f"{path}: {len(rows)} samples where the end line says {count}")
    samples = np.array(rows, dtype=MARGIN_DTYPE)
    return Margins(header[1], ui, ui_far, window, _int(header[5], path, 2), _float(header[6], path, 2),
                   _float(header[7], path, 2), _float(header[8], path, 2), samples)


def read_captures(path):
    """Words of the open-loop testbench: capture time (ps) and {q_eo, q_ee, q_do, q_de} as 16 bits."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"capture file {path} does not exist")
    times, words = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[0-9a-fA-F]{4}", fields[1]):
            raise RecordError(f"{path} line {number}: unexpected line {line[:60]!r}")
        times.append(_float(fields[0], path, number))
        words.append(int(fields[1], 16))
    if not words:
        raise RecordError(f"{path}: no capture")
    return np.array(times), np.array(words)


def capture_bits(words):
    """Rows of 16 bits, q_de0..3 q_do0..3 q_ee0..3 q_eo0..3, as flexreach.lane.unpack_words takes them."""
    words = np.asarray(words, dtype=np.int64)
    return (words[:, None] >> np.arange(16)) & 1
