"""Device mismatch as a per-device delvtrand, and the netlist flattener that places it."""

import hashlib
import math
import re

import numpy as np

# Threshold sigma of one fin in volts, sized on the slicer bench at tt: a StrongARM with trims at zero
# showed 17.8 mV of input offset sigma over its 64 seeds at 0.020, and 11.0 mV at this value.
SIGMA_FIN = 0.0124

GLOBAL_NETS = {"0", "gnd"}
DEVICE_LETTERS = ("n", "m")

# Terminal count of each element letter that the flattener can rename.
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "q": 3, "e": 4, "g": 4, "m": 4, "n": 4}


class NetlistError(ValueError):
    """A netlist that cannot be flattened as written."""


def delvtrand(seed, path, nfin):
    """Threshold offset in volts of the device at the instance path on the die of the seed.

    In the kit's BSIM-CMG a positive delvtrand lowers the threshold of an nmos by that amount.
    """
    if isinstance(nfin, bool) or not isinstance(nfin, (int, np.integer)) or nfin < 1:
        raise NetlistError(f"nfin must be a positive integer, not {nfin!r}")
    key = f"{int(seed)}:{path.lower()}".encode()
    state = int.from_bytes(hashlib.sha256(key).digest()[:8], "little")
    return float(np.random.default_rng(state).standard_normal()) * SIGMA_FIN / math.sqrt(nfin)


# Lines and tokens

def _strip_comment(line):
    """Line without its inline $ comment; a $ inside quotes or braces is kept."""
    depth = 0
    quoted = False
    for position, char in enumerate(line):
        if char == "'":
            quoted = not quoted
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "$" and not quoted and depth == 0 and (position == 0 or line[position - 1] in " \t"):
            return line[:position]
    return line


def logical_lines(text):
    """Lines with continuations joined and comments removed, each with its first physical line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1][1] += " " + _strip_comment(stripped[1:]).strip()
            continue
        lines.append([number, _strip_comment(stripped).strip()])
    return [(number, line) for number, line in lines if line]


def tokens(line):
    """Whitespace-separated tokens, keeping quoted and braced expressions whole and joining key = value."""
    found = re.findall(r"'[^']*'|\{[^}]*\}|[^\s=]+\([^)]*\)|[^\s=]+|=", line)
    if line.count("'") % 2:
        raise NetlistError(f"unbalanced quote in: {line}")
    joined = []
    index = 0
    while index < len(found):
        if found[index] == "=":
            if not joined or index + 1 >= len(found):
                raise NetlistError(f"dangling '=' in: {line}")
            joined[-1] = f"{joined[-1]}={found[index + 1]}"
            index += 2
            continue
        joined.append(found[index])
        index += 1
    return joined


# Subcircuit definitions

class Subckt:
    def __init__(self, name, ports, body, number):
        self.name = name
        self.ports = ports
        self.body = body
        self.number = number


def parse(text):
    """Subcircuits by lower-case name, the top-level lines in order and the global nets."""
    subckts = {}
    top = []
    globals_ = set(GLOBAL_NETS)
    current = None
    in_control = False
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if in_control:
            top.append((number, line))
            in_control = word != ".endc"
            continue
        if word == ".control":
            if current:
                raise NetlistError(f"line {number}: .control inside subckt {current.name}")
            in_control = True
            top.append((number, line))
        elif word == ".subckt":
            if current:
                raise NetlistError(f"line {number}: subckt inside subckt {current.name} (nested definitions are not supported)")
            parts = tokens(line)
            if len(parts) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if any("=" in part for part in parts[2:]):
                raise NetlistError(f"line {number}: subckt parameters are not supported")
            name = parts[1].lower()
            if name in subckts:
                raise NetlistError(f"line {number}: subckt {name} defined twice")
            current = Subckt(name, [port.lower() for port in parts[2:]], [], number)
        elif word == ".ends":
            if not current:
                raise NetlistError(f"line {number}: .ends without .subckt")
            parts = line.split()
            if len(parts) > 1 and parts[1].lower() != current.name:
                raise NetlistError(f"line {number}: .ends {parts[1]} closes subckt {current.name}")
            subckts[current.name] = current
            current = None
        elif word == ".global":
            globals_.update(node.lower() for node in line.split()[1:])
            top.append((number, line))
        elif current:
            if word.startswith("."):
                raise NetlistError(f"line {number}: {word} inside subckt {current.name} is not supported")
            current.body.append((number, line))
        else:
            top.append((number, line))
    if current:
        raise NetlistError(f"subckt {current.name} from line {current.number} has no .ends")
    if in_control:
        raise NetlistError(".control block has no .endc")
    return subckts, top, globals_


# Expansion

def _in_scope(path, scope):
    if scope is None:
        return True
    return any(prefix == "" or path == prefix or path.startswith(prefix + ".") for prefix in scope)


def _device_name(name):
    # A cell may write M and signoff writes N, so both give the same path.
    name = name.lower()
    return "n" + name[1:] if name[0] == "m" else name


def _nfin(parts, number):
    for part in parts:
        key, _, value = part.partition("=")
        if key.lower() == "nfin":
            try:
                return int(value.strip("'{}"))
            except ValueError:
                raise NetlistError(f"line {number}: nfin={value} is not an integer") from None
    raise NetlistError(f"line {number}: device without nfin")


def _element(parts, number, path, nets, tag, seed, scope):
    """One element line renamed into the hierarchy, with its delvtrand when it is a device in scope."""
    letter = parts[0][0].lower()
    if letter not in TERMINALS:
        raise NetlistError(f"line {number}: element {parts[0]} of type {letter.upper()} is not supported")
    count = TERMINALS[letter]
    if len(parts) < count + 2:
        raise NetlistError(f"line {number}: {parts[0]} needs {count} terminals and a value or model")
    local = _device_name(parts[0]) if letter in DEVICE_LETTERS else parts[0].lower()
    full = f"{path}.{local}" if path else local
    # OSDI devices must be named N in ngspice, so an M device is written as N.
    prefix = "n" if letter in DEVICE_LETTERS else letter
    emitted = [prefix + "." + ".".join(filter(None, (tag, full)))]
    emitted += [nets(node) for node in parts[1:count + 1]]
    rest = parts[count + 1:]
    if letter in DEVICE_LETTERS:
        if any(part.lower().startswith("delvtrand=") for part in rest):
            raise NetlistError(f"line {number}: {parts[0]} already has a delvtrand")
        if seed is not None and _in_scope(full, scope):
            rest = rest + [f"delvtrand={delvtrand(seed, full, _nfin(rest, number)):.6e}"]
    return " ".join(emitted + rest)


def _expand(subckts, globals_, parts, number, path, outer_nets, tag, seed, scope, stack, out):
    if len(parts) < 2:
        raise NetlistError(f"line {number}: instance {parts[0]} without a subckt name")
    positional = [part for part in parts[1:] if "=" not in part]
    if len(positional) != len(parts) - 1:
        raise NetlistError(f"line {number}: instance parameters are not supported ({parts[0]})")
    name = positional[-1].lower()
    nodes = positional[:-1]
    if name not in subckts:
        raise NetlistError(f"line {number}: unknown subckt {name} in {parts[0]}")
    if name in stack:
        raise NetlistError(f"line {number}: subckt {name} instantiates itself")
    subckt = subckts[name]
    if len(nodes) != len(subckt.ports):
        raise NetlistError(f"line {number}: {parts[0]} has {len(nodes)} nodes, subckt {name} has {len(subckt.ports)} ports")

    instance = parts[0].lower()
    here = f"{path}.{instance}" if path else instance
    binding = {port: outer_nets(node) for port, node in zip(subckt.ports, nodes)}

    def nets(node):
        node = node.lower()
        if node in binding:
            return binding[node]
        if node in globals_:
            return node
        return ".".join(filter(None, (tag, here, node)))

    for inner_number, line in subckt.body:
        inner = tokens(line)
        if inner[0][0].lower() == "x":
            _expand(subckts, globals_, inner, inner_number, here, nets, tag, seed, scope, stack | {name}, out)
        else:
            out.append(_element(inner, inner_number, here, nets, tag, seed, scope))


def flatten(text, seed=None, scope=None, tag=""):
    """Flat netlist of the text's top-level lines, every subckt instance expanded.

    Element names become letter.path (n.xrx.xsad0.ninp) and internal nets path.net (xrx.xsad0.intp);
    top-level lines other than instances pass unchanged. With a seed, every N or M device whose path
    is in scope (a list of instance paths, None for all) gets its delvtrand. A tag is put in front of
    every expanded name but not into the path, so copies of one die can share a deck.
    """
    subckts, top, globals_ = parse(text)
    out = []

    def top_nets(node):
        return node.lower()

    for number, line in top:
        parts = tokens(line)
        first = parts[0].lower()
        if first[0] == "x":
            _expand(subckts, globals_, parts, number, "", top_nets, tag.lower(), seed, scope, frozenset(), out)
        elif first[0] in DEVICE_LETTERS and seed is not None:
            rest = parts[5:]
            path = _device_name(first)
            if _in_scope(path, scope):
                line = f"{line} delvtrand={delvtrand(seed, path, _nfin(rest, number)):.6e}"
            out.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def device_paths(flat):
    """Instance path and delvtrand (None without one) of every N device in a flat netlist."""
    found = {}
    for line in flat.splitlines():
        parts = line.split()
        if not parts or not parts[0].lower().startswith("n."):
            continue
        value = None
        for part in parts:
            if part.lower().startswith("delvtrand="):
                value = float(part.split("=", 1)[1])
        found[parts[0][2:]] = value
    return found
