"""Threshold mismatch that follows each device's area, drawn onto the transistor lines of a cell."""

import ast
import math
import operator
import re

# 8 mV on the sampler's 8-fin input device, the specification's figure for an input transistor
ANCHOR_SIGMA = 8e-3
ANCHOR_FINS = 8

DEVICE = re.compile(r"^(N\S*)(\s[^\n$;]*?)(\s*[$;].*)?$", re.IGNORECASE | re.MULTILINE)
SIZE = re.compile(r"\b(nfin|m)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
DELVTRAND = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def sigma(fins, multiplier=1, input_device=False):
    """Threshold sigma in volts of one device of `fins` fins times `multiplier`.

    A device of N fins in all spreads as 8 mV x sqrt(8/N). An input transistor of the CTLE or a
    sampler never carries less than the 8 mV that the specification gives it.
    """
    area = fins * multiplier
    if not area > 0 or not math.isfinite(area):
        raise ValueError(f"a device of {fins} fins times {multiplier} has no area")
    value = ANCHOR_SIGMA * math.sqrt(ANCHOR_FINS / area)
    return max(value, ANCHOR_SIGMA) if input_device else value


def evaluate(expression, params):
    """A size written as a number or a {expression} of numbers and instance parameters."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise ValueError(f"size {expression} names {node.id}, which is not given")
            return params[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"size {expression} is not a plain arithmetic expression")

    try:
        return float(walk(ast.parse(text, mode="eval")))
    except SyntaxError as error:
        raise ValueError(f"size {expression} does not parse") from error


def device_size(line, params=None):
    """Fins and multiplier of one transistor line; a line without nfin fails."""
    found = {}
    for key, value in SIZE.findall(line):
        found[key.lower()] = evaluate(value, params or {})
    if "nfin" not in found:
        raise ValueError(f"no nfin on the device line: {line.strip()}")
    return found["nfin"], found.get("m", 1.0)


def draw(text, rng, inputs=(), params=None):
    """Every transistor line of text given delvtrand from its own area, in the order of the lines.

    inputs names the input transistors, which keep at least the anchor sigma. Returns the new text
    and a list of (device, sigma, shift) in volts. A named input that the text does not hold, or a
    line that already carries a shift, fails.
    """
    wanted = {name.lower() for name in inputs}
    drawn = []

    def shifted(match):
        name, body, comment = match.group(1), match.group(2), match.group(3) or ""
        if DELVTRAND.search(body):
            raise ValueError(f"{name} already carries delvtrand")
        fins, multiplier = device_size(body, params)
        spread = sigma(fins, multiplier, name.lower() in wanted)
        shift = float(rng.normal(0.0, spread))
        drawn.append((name, spread, shift))
        return f"{name}{body} delvtrand={shift:.6e}{comment}"

    text = DEVICE.sub(shifted, text)
    missing = wanted - {name.lower() for name, _, _ in drawn}
    if missing:
        raise ValueError(f"no input device {', '.join(sorted(missing))} in the text")
    if not drawn:
        raise ValueError("no transistor in the text")
    return text, drawn
