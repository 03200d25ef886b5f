"""Device area estimate"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/replica.sp", "spice/transmitter.sp"]
TOP = "transmitter"

# One fin pitch by two gate pitches a fin, for the gate and its share of diffusion and contacts
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
FIN_UM2 = FIN_PITCH_UM * 2 * GATE_PITCH_UM
# ASAP7 draws no resistor or capacitor, so these stand for a thin-film resistor of 400 ohm a
# square, 0.1 um wide, and a MOS capacitor of 20 fF/um2
RESISTOR_OHM_SQUARE = 400.0
RESISTOR_WIDTH_UM = 0.1
CAPACITOR_F_UM2 = 20e-15
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
CONDITIONALS = (".if", ".elseif", ".else", ".endif")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class AreaError(Exception):
    pass


OPERATORS = {"&&": " and ", "||": " or ", "<": "<", ">": ">", "<=": "<=", ">=": ">=", "==": "==", "!=": "!="}
TOKEN = re.compile(r"\d+\.?\d*(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?|[A-Za-z_]\w*|&&|\|\||[<>=!]=|[-+*/()<>]|\S", re.I)


def evaluate(expression, params, text, comparisons=False):
    """An expression of numbers and parameters, with comparisons and logic only where allowed"""
    parts = []
    for token in TOKEN.findall(expression):
        if re.match(r"[A-Za-z_]", token):
            if token not in params:
                raise AreaError(f"unknown parameter {token} in {text}")
            parts.append(repr(float(params[token])))
        elif token in "+-*/()":
            parts.append(token)
        elif comparisons and token in OPERATORS:
            parts.append(OPERATORS[token])
        else:
            parts.append(repr(number(token, params)))
    try:
        return eval("".join(parts), {"__builtins__": {}}, {})
    except (SyntaxError, ZeroDivisionError):
        raise AreaError(f"cannot evaluate {text}") from None


def number(text, params):
    """A SPICE value or a braced expression of numbers and parameters"""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return float(evaluate(text[1:-1], params, text))
    match = VALUE.match(text)
    if not match:
        raise AreaError(f"cannot read value {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def condition(text, params):
    """The truth of an .if expression of numbers, parameters and comparisons"""
    return bool(evaluate(text, params, text, comparisons=True))


def logical_lines(text):
    """Lines with their + continuations joined, comments and blanks dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(line):
    """Fields of a line, a braced expression kept whole"""
    fields, depth, current = [], 0, ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise AreaError(f"unbalanced braces in {line!r}")
        if character.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise AreaError(f"unbalanced braces in {line!r}")
    if current:
        fields.append(current)
    return fields


def parse(texts):
    """Subcircuits: their default parameters, devices and instances"""
    circuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            fields = split(line)
            keyword = fields[0].lower()
            if keyword == ".subckt":
                defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
                current = {"params": defaults, "items": []}
                circuits[fields[1]] = current
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and (keyword in CONDITIONALS or not keyword.startswith(".")):
                current["items"].append(fields)
    return circuits


def assignments(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def tally(circuits, name, params, scale, totals, depth=0):
    if name not in circuits:
        raise AreaError(f"no subcircuit {name}")
    if depth > 20:
        raise AreaError(f"subcircuit {name} nests too deep")
    circuit = circuits[name]
    local = {key: number(value, params) for key, value in circuit["params"].items()}
    local.update({key: value for key, value in params.items()})
    scope = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.0, **local}

    # Count only the branches of .if blocks that the parameters select
    # Each level of the stack holds whether its branch is active and whether one was taken.
    stack = []
    for fields in circuit["items"]:
        keyword = fields[0].lower()
        if keyword in CONDITIONALS:
            expression = " ".join(fields[1:])
            if keyword == ".if":
                chosen = all(active for active, _ in stack) and condition(expression, scope)
                stack.append((chosen, chosen))
            elif not stack:
                raise AreaError(f"{name}: {keyword} without .if")
            elif keyword == ".endif":
                stack.pop()
            else:
                _, taken = stack.pop()
                outer = all(active for active, _ in stack)
                chosen = outer and not taken and (keyword == ".else" or condition(expression, scope))
                stack.append((chosen, taken or chosen))
            continue
        if not all(active for active, _ in stack):
            continue
        kind = fields[0][0].lower()
        given = assignments(fields)
        count = scale * number(given.get("m", "1"), scope)
        if kind in "mn":
            if "nfin" not in given:
                raise AreaError(f"{name}: device {fields[0]} has no nfin")
            totals["fins"] += count * number(given["nfin"], scope)
            totals["transistors"] += count
        elif kind == "r":
            ohms = number(fields[3], scope)
            totals["resistor_um2"] += count * ohms / RESISTOR_OHM_SQUARE * RESISTOR_WIDTH_UM ** 2
            totals["resistors"] += count
        elif kind == "c":
            # Wire loads are estimates of routing, not devices
            if fields[0].lower().startswith("cwire"):
                continue
            farads = number(fields[3], scope)
            totals["capacitor_um2"] += count * farads / CAPACITOR_F_UM2
            totals["capacitors"] += count
        elif kind == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            child = positional[-1]
            child_params = {key: number(value, scope) for key, value in given.items() if key != "m"}
            tally(circuits, child, child_params, count, totals, depth + 1)
        else:
            raise AreaError(f"{name}: cannot size element {fields[0]}")
    if stack:
        raise AreaError(f"{name}: .if without .endif")


def estimate(netlist, levels=None, top=TOP):
    """Device counts and area of the top subcircuit, from the leaf netlist and the levels above it"""
    paths = [Path(netlist)] + [ROOT / level for level in (levels or LEVELS)]
    for path in paths:
        if not path.is_file():
            raise AreaError(f"{path}: missing")
    circuits = parse(path.read_text() for path in paths)
    totals = {"transistors": 0.0, "fins": 0.0, "resistors": 0.0, "capacitors": 0.0, "resistor_um2": 0.0,
              "capacitor_um2": 0.0}
    tally(circuits, top, {}, 1.0, totals)
    totals["transistor_um2"] = totals["fins"] * FIN_UM2
    totals["area_um2"] = totals["transistor_um2"] + totals["resistor_um2"] + totals["capacitor_um2"]
    return totals


def estimate_um2(netlist):
    return estimate(netlist)["area_um2"]
