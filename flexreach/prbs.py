"""PRBS7 bits and the far-end PWL sources that carry them."""

import math
import numbers


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, so that r[n] = r[n-6] ^ r[n-7].

    The seed holds the last seven bits before the first output, bit 0 the most recent.
    """
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed < 128:
        raise ValueError(f"seed must be in 1..127, not {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs9(count, seed=0x1FF):
    """Bits of x^9 + x^5 + 1, so that r[n] = r[n-5] ^ r[n-9], the seed held as in prbs7."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed < 512:
        raise ValueError(f"seed must be in 1..511, not {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1FF
        bits.append(bit)
    return bits


def pwl_points(bits, ui, edge, high, low, start):
    """Corner points (seconds, volts) of an NRZ waveform whose edges are centred on the bit boundaries.

    Bit i spans start + i*ui to start + (i+1)*ui. The level before start is that of the first bit.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    for name, value in (("ui", ui), ("edge", edge), ("high", high), ("low", low), ("start", start)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must lie between 0 and ui {ui}")

    level = [low, high]
    points = [(start, level[bits[0]])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            boundary = start + i * ui
            points.append((boundary - edge / 2, level[bits[i - 1]]))
            points.append((boundary + edge / 2, level[bits[i]]))
    points.append((start + len(bits) * ui, level[bits[-1]]))
    return points


def pwl_source(name, node_p, node_n, points, width=200):
    """An ngspice PWL voltage source, folded onto '+' lines of at most `width` characters.

    A name that does not start with V gets one in front.
    """
    points = list(points)
    if len(points) < 2:
        raise ValueError("a PWL source needs at least two points")
    times = [float(time) for time, _ in points]
    if not all(math.isfinite(time) and math.isfinite(float(volts)) for time, volts in points):
        raise ValueError("PWL points must be finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise strictly")
    name, node_p, node_n = str(name), str(node_p), str(node_n)
    if not (name and node_p and node_n) or any(char.isspace() for char in name + node_p + node_n):
        raise ValueError("name and nodes must be non-empty words")

    if name[0] not in "vV":
        name = "V" + name
    words = [f"{time:.12g} {float(volts):.6g}" for time, volts in points]
    words[0] = f"{name} {node_p} {node_n} PWL({words[0]}"
    words[-1] += ")"

    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines) + "\n"
