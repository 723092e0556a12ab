"""Sums the IP's capacitors over one lane, through the SPICE hierarchy down to the leaf netlists."""

import argparse
import ast
import math
import operator
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "metra_lane"
BUDGET_PF = 100.0
GLOBALS = {"cap_scale": 1.0, "res_scale": 1.0, "tia_wire": 1.0, "mm": 1.0}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max}


class CapacitorError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, defaults, source):
        self.name = name
        self.ports = ports
        self.defaults = defaults          # parameter name -> expression text
        self.source = source
        self.instances = []               # (instance name, subcircuit, {parameter: expression})
        self.capacitors = []              # (device name, expression)


# NUMBERS AND EXPRESSIONS
def _number(match):
    value, suffix = match[1], match[2].lower()
    for key in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(key):
            return repr(float(value) * SUFFIXES[key])
    return repr(float(value))


def evaluate(text, parameters):
    """Value of a SPICE number or brace expression, with the given parameters."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    elif expression.startswith("'") and expression.endswith("'"):
        expression = expression[1:-1]
    # Numbers with SPICE suffixes (10p, 1Meg, 0.15f); a trailing unit such as F is dropped.
    python = re.sub(r"(?<![A-Za-z_\d.])(\d+\.?\d*(?:[eE][-+]?\d+)?)([A-Za-z]*)", _number, expression)
    try:
        tree = ast.parse(python.strip(), mode="eval")
        return _value(tree.body, parameters)
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, RecursionError) as error:
        raise CapacitorError(f"cannot evaluate {text!r}: {error}") from error


def _value(node, parameters):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, parameters), _value(node.right, parameters))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.operand, parameters))
    if isinstance(node, ast.Name):
        if node.id not in parameters:
            raise CapacitorError(f"unknown parameter {node.id!r}")
        return parameters[node.id]
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        return float(FUNCTIONS[node.func.id](*[_value(argument, parameters) for argument in node.args]))
    raise CapacitorError(f"unsupported expression: {ast.dump(node)}")


# NETLIST READING
def _lines(text):
    joined = []
    for line in text.split("\n"):
        line = line.split("$ ")[0].rstrip() if "$ " in line else line.rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line for line in joined if line.strip() and not line.lstrip().startswith("*")]


def _words(line):
    """Words of a line, with a brace expression kept whole even where it holds spaces."""
    return re.findall(r"\S+?=\{[^}]*\}|\{[^}]*\}|\S+=\S+|\S+", line)


def read(text, source, library):
    current = None
    for line in _lines(text):
        words = _words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CapacitorError(f"{source}: .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise CapacitorError(f"{source}: .subckt with no name")
            name = words[1].lower()
            if name in library:
                raise CapacitorError(f"{source}: subcircuit {name} is also defined in {library[name].source}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = Subcircuit(name, ports, {key.lower(): value for key, value in defaults.items()}, source)
            library[name] = current
        elif keyword == ".ends":
            if current is None:
                raise CapacitorError(f"{source}: .ends with no .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            continue
        elif keyword[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise CapacitorError(f"{source}: instance with no subcircuit: {line}")
            assigned = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.instances.append((words[0], plain[-1].lower(),
                                      {key.lower(): value for key, value in assigned.items()}))
        elif keyword[0] == "c":
            if len(words) < 4:
                raise CapacitorError(f"{source}: capacitor with no value: {line}")
            value = words[3]
            multiplier = next((word.split("=", 1)[1] for word in words[4:] if word.lower().startswith("m=")), None)
            if multiplier is not None:
                value = f"({value.strip('{}')})*({multiplier.strip('{}')})"
            current.capacitors.append((words[0], value))
    if current is not None:
        raise CapacitorError(f"{source}: subcircuit {current.name} has no .ends")
    return library


def load(paths):
    library = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise CapacitorError(f"cannot read {path}: {error}") from error
        read(text, str(path), library)
    return library


def project_files(root=ROOT):
    cells = sorted((root / "build" / "cells").glob("*.spice"))
    if not cells:
        raise CapacitorError(f"no leaf netlists under {root / 'build' / 'cells'}: run make netlists")
    return sorted((root / "spice").glob("*.sp")) + cells


# SUMMING
def contributions(library, top=TOP, parameters=None):
    """Every capacitor of the hierarchy under top: (instance path, cell, device, farads)."""
    globals_ = dict(GLOBALS if parameters is None else parameters)
    found = []

    def visit(name, path, assigned, depth):
        if depth > 50:
            raise CapacitorError(f"hierarchy deeper than 50 levels at {path}")
        if name not in library:
            raise CapacitorError(f"subcircuit {name} used at {path or top} is not defined")
        cell = library[name]
        if unknown := set(assigned) - set(cell.defaults):
            raise CapacitorError(f"{path}: {name} has no parameter {sorted(unknown)}")
        values = dict(globals_)
        for key, expression in cell.defaults.items():
            values[key] = assigned[key] if key in assigned else evaluate(expression, values)
        for device, expression in cell.capacitors:
            if not device.lower().startswith("cwire"):
                found.append((path, cell.name, device, evaluate(expression, values)))
        for instance, child, expressions in cell.instances:
            evaluated = {key: evaluate(expression, values) for key, expression in expressions.items()}
            visit(child, f"{path}.{instance}" if path else instance, evaluated, depth + 1)

    visit(top.lower(), "", {}, 0)
    return found


def by_device(found):
    groups = defaultdict(lambda: [0.0, 0])
    for _path, cell, device, value in found:
        groups[(cell, device)][0] += value
        groups[(cell, device)][1] += 1
    return sorted(((total, count, cell, device) for (cell, device), (total, count) in groups.items()), reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", type=Path, help="netlists (default: spice/*.sp and build/cells/*.spice)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--largest", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        found = contributions(load(args.files or project_files()), args.top)
    except CapacitorError as error:
        print(f"capacitors: {error}", file=sys.stderr)
        return 1
    total = sum(value for *_rest, value in found)
    print(f"total_pf = {total * 1e12:.4g}")
    print(f"budget_pf = {BUDGET_PF:g}")
    for value, count, cell, device in by_device(found)[:args.largest]:
        print(f"  {value * 1e12:10.4g} pF  {cell}.{device}  ({count} instance{'s' if count > 1 else ''})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
