"""Ports and their directions from SPICE or CDL subcircuits and their *.PININFO lines."""

import pathlib
import re

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class SchematicError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}     # port to INPUT, OUTPUT or INOUT, from *.PININFO
        self.pininfo = False


def read(path):
    """Return {name: Subckt} for every .subckt of a SPICE or CDL file.

    A *.PININFO line belongs to the subcircuit it sits in, or to the next one
    when it comes before it (our netlists write it above the .subckt line).
    """
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"cannot read schematic {path}: {error}") from None

    lines = re.sub(r"\n\+", " ", text).splitlines()
    subckts = {}
    waiting = []
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if len(words) < 2:
                raise SchematicError(f"{path}: .subckt with no name")
            name = words[1]
            if name in subckts:
                raise SchematicError(f"{path}: .subckt {name} appears twice")
            current = Subckt(name, [word for word in words[2:] if "=" not in word])
            subckts[name] = current
            for entries in waiting:
                apply_pininfo(path, current, entries)
            waiting = []
        elif keyword == ".ENDS":
            current = None
        elif keyword == "*.PININFO":
            if current is None:
                waiting.append(words[1:])
            else:
                apply_pininfo(path, current, words[1:])
    if waiting:
        raise SchematicError(f"{path}: *.PININFO line with no .subckt after it")
    return subckts


def apply_pininfo(path, subckt, entries):
    subckt.pininfo = True
    for entry in entries:
        name, _, kind = entry.rpartition(":")
        if not name or kind.upper() not in DIRECTIONS:
            raise SchematicError(f"{path}: bad *.PININFO entry '{entry}'")
        subckt.directions[name] = DIRECTIONS[kind.upper()]
