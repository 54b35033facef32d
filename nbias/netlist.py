"""Flattened device list of a SPICE deck"""

import os
import re


class NetlistError(Exception):
    """A deck that cannot be flattened."""


def logical_lines(text):
    """Join continuation lines and drop comments and control blocks."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _tokens(line):
    # Keep quoted and braced parameter values whole
    return re.findall(r"[^\s=]+\s*=\s*(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s]+)|[^\s]+", line)


def parse(text):
    """Return (subcircuits, top-level instances); a subcircuit is (ports, instances)."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = _tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword.startswith("."):
            continue
        (current[2] if current else top).append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(text, leaf_prefixes):
    """Leaf devices and primitive diodes as (path, model, nodes), with ngspice's hierarchical node names."""
    subcircuits, top = parse(text)
    devices = []

    def expand(instances, prefix, mapping):
        for words in instances:
            name = words[0].lower()
            positional = [word for word in words[1:] if "=" not in word]
            # Keep primitive diodes, such as the deep n-well junctions, with their model
            if name.startswith("d"):
                if len(positional) < 3:
                    raise NetlistError(f"diode {prefix + name} needs two nodes and a model")
                nodes = [mapping.get(node.lower(), prefix + node.lower()) for node in positional[:2]]
                devices.append((prefix + name, positional[2].lower(), nodes))
                continue
            if not name.startswith("x"):
                continue
            if not positional:
                raise NetlistError(f"instance {name} names no subcircuit")
            model = positional[-1].lower()
            nodes = [mapping.get(node.lower(), prefix + node.lower()) for node in positional[:-1]]
            path = prefix + name
            if model.startswith(leaf_prefixes):
                devices.append((path, model, nodes))
                continue
            if model not in subcircuits:
                raise NetlistError(f"instance {path} uses unknown subcircuit {model}")
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"instance {path} has {len(nodes)} nodes, {model} has {len(ports)} ports")
            inner = {port.lower(): node for port, node in zip(ports, nodes)}
            expand(body, path + ".", inner)

    expand(top, "", {"0": "0"})
    return devices


def read_run(deck_path, leaf_prefixes=("sky130_fd_pr__",)):
    """Leaf devices of a sign-off run's deck, with the cells file written beside it."""
    text = open(deck_path).read()
    cells = os.path.join(os.path.dirname(deck_path), "cells.spice")
    if os.path.exists(cells):
        text = open(cells).read() + "\n" + text
    return flatten(text, leaf_prefixes)
