"""Finished block runs, kept under a key of everything that they read.

The lane bench and the model bench run the same block runs at a corner (model/blocks.py), and a
planted fault reruns the model bench on a patched copy of the project. A block run is a pure
function of its inputs: the block's name, the corner (its name, supply, scales and header text), the
cells that its decks instantiate, and the project's Python and data sources. A run keyed on all of
them is simulated once; a second bench with the same key reads the first one's parameters.

key = sha256(block, corner name, vdd, scales, header text, text outside subcircuits,
             the block's cell closure, every source file under SOURCE_DIRS, the channel selection)

A block's cell closure is the text of its root cells and of every subcircuit that they instantiate,
read from the corner's netlist. A block whose decks flatten the cells (so that no X line names them)
declares no roots and is keyed on the whole netlist. After a fresh run, every subcircuit that an X
line of the block's decks names must be in its closure or defined in the deck itself, or the run
fails: a wrong root list can't hide a changed cell.

Concurrent benches share one key through a lock file: the first takes the lock and simulates, the
second waits and reads. A run that fails writes nothing, and the next bench simulates it again.
"""

import fcntl
import hashlib
import json
import os
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CACHE_VARIABLE = "GANGTRACK_BLOCK_CACHE"
SOURCE_DIRS = ("model", "gangtrack", "benches", "channel", "rtl", "tests/cases")
SOURCE_SUFFIXES = (".py", ".sp", ".sv", ".svh", ".txt", ".json", ".toml", ".csv")
DECK_SUFFIXES = (".sp", ".cir")

# Root cells of each block's decks (model/blocks.py); None keys on the whole netlist.
ROOTS = {
    "channel": ("rx_term",),
    "ctle_pulse": ("bias_gen", "rx_term", "ctle_stage", "summer"),
    "summer": ("bias_gen", "rx_term", "ctle_stage", "summer", "tap_dac", "clk_way", "strongarm",
               "strongarm_err"),
    # rx_slice is flattened with mismatch, so its decks name no cell
    "slicer": None,
    # the PI table's select inverters and banks are written from varactor_bank's text
    "pi": ("bias_gen", "rdac", "clk_way", "cml2cmos", "pi_mixer", "varactor_bank"),
    "assist": ("bias_gen", "rdac", "cpump", "varactor_bank", "clk_way", "cml2cmos", "mfl", "pbpd",
               "pi_mixer"),
}


class CacheError(Exception):
    pass


def folder():
    return pathlib.Path(os.environ.get(CACHE_VARIABLE) or ROOT / "build" / "cache" / "blocks")


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_cell(line):
    """The subcircuit an X line names: the last word before the first name=value."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    cut = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"),
               len(words))
    named = words[1:cut]
    if len(named) < 2:
        raise CacheError(f"an X line names no subcircuit: {line!r}")
    return named[-1].lower()


def subcircuits(text):
    """{name: (text of its lines, cells that it instantiates)} and the lines outside any subcircuit."""
    cells, outside, current, body = {}, [], None, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise CacheError(f"subcircuit {current} is not closed before {line!r}")
            parts = line.split()
            if len(parts) < 2:
                raise CacheError(f"a .subckt line has no name: {line!r}")
            current, body = parts[1].lower(), [line]
        elif word == ".ends":
            if current is None:
                raise CacheError(f".ends outside a subcircuit: {line!r}")
            body.append(line)
            if current in cells:
                raise CacheError(f"subcircuit {current} is defined twice")
            cells[current] = ("\n".join(body), {cell for cell in map(instance_cell, body) if cell})
            current = None
        elif current is not None:
            body.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise CacheError(f"subcircuit {current} is not closed")
    return cells, outside


def closure(cells, roots):
    """Names of the roots and of every subcircuit that they reach."""
    seen, todo = set(), [root.lower() for root in roots]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        if name not in cells:
            raise CacheError(f"cell {name} is not in the netlist")
        seen.add(name)
        todo.extend(cells[name][1])
    return seen


def source_digest(root=ROOT):
    digest = hashlib.sha256()
    for directory in SOURCE_DIRS:
        base = pathlib.Path(root) / directory
        if not base.is_dir():
            raise CacheError(f"source folder {directory} is missing")
        for path in sorted(base.rglob("*")):
            if path.is_file() and path.suffix in SOURCE_SUFFIXES and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def key(name, corner, sources):
    if name not in ROOTS:
        raise CacheError(f"block {name} has no root list")
    cells, outside = subcircuits(corner.netlist.read_text())
    wanted = sorted(cells) if ROOTS[name] is None else sorted(closure(cells, ROOTS[name]))
    parts = {
        "block": name, "corner": corner.name, "vdd": repr(float(corner.vdd)),
        "scales": sorted((k, repr(float(v))) for k, v in corner.scales.items()),
        "header": corner.header.read_text(), "outside": outside,
        "cells": [cells[cell][0] for cell in wanted], "sources": sources,
        "channel": os.environ.get("GANGTRACK_CHANNEL", ""),
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def check_decks(name, corner, run_folder):
    """Every cell that the block's decks name lies in its closure or in the deck itself."""
    if ROOTS[name] is None:
        return
    cells, _ = subcircuits(corner.netlist.read_text())
    allowed = closure(cells, ROOTS[name])
    decks = [path for path in sorted(pathlib.Path(run_folder).rglob("*")) if path.suffix in DECK_SUFFIXES]
    if not decks:
        raise CacheError(f"block {name} left no deck in {run_folder}")
    netlist = pathlib.Path(corner.netlist).resolve()
    for deck in decks:
        text = deck.read_text(errors="replace")
        own, _ = subcircuits(text)
        # subcircuits of other included files (the channel ladder, written from the project's sources)
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".include" and len(words) > 1:
                path = pathlib.Path(words[1].strip("'\""))
                if path.resolve() != netlist and path.suffix != ".spice":
                    if not path.exists():
                        raise CacheError(f"{deck} includes {path}, which is gone")
                    own.update(subcircuits(path.read_text(errors="replace"))[0])
        named = {instance_cell(line) for line in logical_lines(deck.read_text(errors="replace"))} - {None}
        for _, (_, inner) in own.items():
            named |= inner
        stray = sorted(named - allowed - set(own))
        if stray:
            raise CacheError(f"{deck} names {', '.join(stray)}, outside block {name}'s roots in model/block_cache.py")


def plain(value):
    """JSON-ready copies of numpy values."""
    if isinstance(value, dict):
        return {k: plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(v) for v in value]
    if isinstance(value, np.ndarray):
        return plain(value.tolist())
    if isinstance(value, np.generic):
        return value.item()
    return value


def cached_run(name, corner, run, run_folder, sources=None):
    """run() -> (params, figures, cpu) once for the key; returns (params, figures, cpu, reused_from or None)."""
    entry_key = key(name, corner, source_digest() if sources is None else sources)
    store = folder()
    store.mkdir(parents=True, exist_ok=True)
    entry = store / f"{name}-{entry_key}.json"
    with open(store / f"{name}-{entry_key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            try:
                kept = json.loads(entry.read_text())
                result = (kept["params"], kept["figures"], float(kept["cpu_s"]), kept["folder"])
            except (ValueError, KeyError, TypeError) as error:
                raise CacheError(f"kept block run {entry} is unreadable ({error}); remove it") from None
            (pathlib.Path(run_folder) / "reused.txt").write_text(
                f"Block {name} was not simulated here: the run in {kept['folder']} had the same key\n"
                f"{entry_key} (model/block_cache.py) and took {kept['cpu_s']:.1f} CPU s.\n")
            return result
        params, figures, cpu = run()
        check_decks(name, corner, run_folder)
        record = {"block": name, "corner": corner.name, "folder": str(run_folder), "cpu_s": cpu,
                  "params": plain(params), "figures": plain(figures)}
        partial = entry.with_suffix(".part")
        partial.write_text(json.dumps(record) + "\n")
        os.replace(partial, entry)
        return params, figures, cpu, None
