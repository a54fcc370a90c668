"""Reader for the flat cell schematics in lib/CELL.spice."""

from dataclasses import dataclass
import pathlib

from attest_rows.kit import NFET, PFET


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def kind(self):
        return "p" if self.model == PFET else "n"


@dataclass
class Schematic:
    name: str
    ports: list
    directions: dict
    devices: list
    upper: frozenset = frozenset()   # device names of a double-height cell's upper half
    half: str = ""                   # "lower" or "upper" for the schematic of one half


class SpiceError(ValueError):
    pass


def _length(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: '{text}' is not a length in um") from None
    if not 0 < value < 100:
        raise SpiceError(f"{where}: length {value} is outside 0 to 100 um")
    return value


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such schematic")

    name = ports = None
    directions = {}
    devices = []
    upper = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line:
            continue
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                pin, _, code = item.partition(":")
                if code not in ("I", "O", "B"):
                    raise SpiceError(f"{where}: PININFO item '{item}' is not NAME:I, NAME:O or NAME:B")
                directions[pin] = code
            continue
        if line.upper().startswith("*.UPPER"):
            upper += line.split()[1:]
            continue
        if line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise SpiceError(f"{where}: a second .subckt; one cell per file")
            if len(words) < 3:
                raise SpiceError(f"{where}: .subckt without ports")
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            break
        elif keyword.startswith("x") or keyword.startswith("m"):
            if name is None:
                raise SpiceError(f"{where}: device outside a .subckt")
            if len(words) != 8:
                raise SpiceError(f"{where}: expected 'X d g s b model w= l=', got '{line}'")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if set(params) != {"w", "l"}:
                raise SpiceError(f"{where}: expected w= and l= only")
            model = words[5]
            if model not in (NFET, PFET):
                raise SpiceError(f"{where}: device {model} is not {NFET} or {PFET}")
            devices.append(Device(words[0], *words[1:5], model,
                                  _length(params["w"], where), _length(params["l"], where)))
        else:
            raise SpiceError(f"{where}: cannot read '{line}'")

    if name is None:
        raise SpiceError(f"{path}: no .subckt")
    if not devices:
        raise SpiceError(f"{path}: {name} has no devices")
    if set(directions) != set(ports):
        raise SpiceError(f"{path}: *.PININFO names {sorted(directions)} but the ports are {sorted(ports)}")
    unknown = sorted(set(upper) - {device.name for device in devices})
    if unknown:
        raise SpiceError(f"{path}: *.UPPER names devices that {name} does not have: {', '.join(unknown)}")
    return Schematic(name, ports, directions, devices, frozenset(upper))


def inputs_on_diffusion(schematic):
    """(port, device, terminal) for every input pin that reaches a drain or a source.

    An input must drive gates only, as every input of the kit's cells does.
    """
    inputs = [port for port in schematic.ports if schematic.directions.get(port) == "I"]
    found = []
    for device in schematic.devices:
        for terminal in ("drain", "source"):
            net = getattr(device, terminal)
            if net in inputs:
                found.append((net, device.name, terminal))
    return found
