"""The extracted netlist that signoff extract writes, and its port order."""

import pathlib
import re


class NetlistError(Exception):
    pass


def ports(path, cell):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}: run 'signoff extract signoff/at_sc.toml {cell.name}'")
    joined = re.sub(r"\n\+", " ", path.read_text())
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            found = words[2:]
            if set(found) != cell.ports() or len(found) != len(cell.ports()):
                raise NetlistError(f"{path}: ports {' '.join(found)} are not {' '.join(sorted(cell.ports()))}")
            return found
    raise NetlistError(f"{path}: no '.subckt {cell.name}' line")
