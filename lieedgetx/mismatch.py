"""Device mismatch for the kit, which has none: a threshold offset on every transistor of a deck."""

import ast
import hashlib
import math
import operator
import re

import numpy as np

SIGMA = 0.012
TOP = "xtx."


class MismatchError(ValueError):
    pass


def offset(seed, path, sigma=SIGMA):
    """Threshold offset of the device at path, fixed by the seed and the path alone."""
    digest = hashlib.blake2b(f"{seed}:{path}".encode(), digest_size=8).digest()
    return sigma * float(np.random.default_rng(int.from_bytes(digest, "little")).standard_normal())


def logical_lines(text):
    """Deck lines with continuations joined; comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError("the deck begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, params):
    """A number, or a {expression} of numbers and the subcircuit's parameters with + - * /."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise MismatchError(f"{text!r} names {node.id}, which the subcircuit does not pass")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise MismatchError(f"{text!r} is not an expression of numbers and parameters")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MismatchError(f"{text!r} is not an expression of numbers and parameters") from None
    return value(tree.body)


def assignments(line):
    """name=value tokens of a line, by lower-case name, with spaces around = closed up."""
    line = re.sub(r"\s*=\s*", "=", line)
    return {name.lower(): value for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line)}


def multiplier(line, params):
    """The device's m, 1 when it has none; it must be a whole number of one or more."""
    m = assignments(line).get("m")
    if m is None:
        return 1
    count = evaluate(m, params)
    if count < 1 or count != int(count):
        raise MismatchError(f"m of {line.split()[0]} is {count:g}, not a whole number of one or more")
    return int(count)


def subcircuit_of(line):
    """The subcircuit that an instance line names: its last token that is not a parameter."""
    tokens = [token for token in line.split()[1:] if "=" not in token and token.lower() != "params:"]
    if len(tokens) < 2:
        raise MismatchError(f"an instance without nodes or subcircuit: {line}")
    return tokens[-1]


def apply(deck, seed, sigma=SIGMA, aliases=None, draw=offset):
    """The deck with every transistor inside a subcircuit given its own delvtrand.

    Each subcircuit instanced from the top level is copied once for each instance path, so every
    unit of an array draws its own offset. A device line with m stands for m units in parallel and
    draws sigma over the root of m, the mean of their offsets. Top-level devices are bench parts and
    keep none.

    aliases maps a top-level instance name to the (seed, path) that its devices draw under, so that
    several draws of one block can share a deck and still draw as that block does alone. draw(seed,
    path, spread) gives each offset.
    """
    aliases = {name.lower(): alias for name, alias in (aliases or {}).items()}
    title, *rest = deck.split("\n", 1) + [""]
    lines = logical_lines(rest[0])
    bodies, top, current, place = {}, [], None, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            place = len(top) if place is None else place
            if current is not None:
                raise MismatchError(f"subcircuit {current[0]} holds another subcircuit")
            current = (line.split()[1].lower(), line, [])
        elif word == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            bodies[current[0]] = current
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current[0]} has no .ends")

    copies = []

    def copy(name, path, passed, seed):
        if name not in bodies:
            raise MismatchError(f"no subcircuit {name} for instance {path}")
        _, header, body = bodies[name]
        params = passed_params(header, {}) | passed
        unique = f"{name}__{len(copies)}"
        copies.append(None)
        index = len(copies) - 1
        lines = [re.sub(r"^(\.subckt\s+)\S+", lambda match: match.group(1) + unique, header, flags=re.IGNORECASE)]
        for line in body:
            kind = line[0].lower()
            if kind == "n":
                if "delvtrand" in line.lower():
                    raise MismatchError(f"{path}.{line.split()[0]} already has delvtrand")
                device = f"{path}.{line.split()[0]}".lower()
                device = device[len(TOP):] if device.startswith(TOP) else device
                spread = sigma / math.sqrt(multiplier(line, params))
                line = f"{line} delvtrand={draw(seed, device, spread):.6e}"
            elif kind == "x":
                child = subcircuit_of(line)
                instance = f"{path}.{line.split()[0]}".lower()
                line = replace_subcircuit(line, child, copy(child.lower(), instance, passed_params(line, params), seed))
            lines.append(line)
        lines.append(f".ends {unique}")
        copies[index] = "\n".join(lines)
        return unique

    out, control = [], False
    for line in top:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        if not control and word[0] == "x":
            name = subcircuit_of(line)
            path = line.split()[0].lower()
            own_seed, path = aliases.pop(path, (seed, path))
            line = replace_subcircuit(line, name, copy(name.lower(), path.lower(), passed_params(line, {}), own_seed))
        out.append(line)
    if aliases:
        raise MismatchError(f"no top-level instance {sorted(aliases)[0]} to alias")
    originals = [f"{header}\n" + "\n".join(body) + f"\n.ends {name}" for name, header, body in bodies.values()]
    place = len(out) if place is None else place
    return "\n".join([title, *out[:place], *originals, *copies, *out[place:]]) + "\n"


def passed_params(line, params):
    """Numeric parameters that an instance line passes, evaluated in its parent's parameters; those
    that name a corner parameter (rfac, cwire) are left to ngspice, since no m may use them."""
    passed = {}
    for key, value in assignments(line).items():
        try:
            passed[key] = evaluate(value, params)
        except MismatchError:
            continue
    return passed


def replace_subcircuit(line, name, unique):
    tokens = line.split()
    for position in range(len(tokens) - 1, 0, -1):
        if tokens[position] == name:
            tokens[position] = unique
            return " ".join(tokens)
    raise MismatchError(f"no subcircuit name in {line}")


def spreads(deck, sigma=SIGMA):
    """{device path: its one-sigma offset} of every transistor that apply() would draw, in deck order."""
    found = {}

    def record(seed, device, spread):
        found[device] = spread
        return 0.0

    apply(deck, 0, sigma, draw=record)
    return found


def one_device(deck, device, sigma=SIGMA, sign=1):
    """The deck with one device line alone given its one-sigma offset, sigma over the root of its m,
    and every other transistor none."""
    if device not in spreads(deck, sigma):
        raise MismatchError(f"no transistor {device} in the deck")
    return apply(deck, 0, sigma, draw=lambda seed, path, spread: sign * spread if path == device else 0.0)
