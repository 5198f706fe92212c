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
