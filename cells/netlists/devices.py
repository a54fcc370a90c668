"""Kit devices and the SPICE writer shared by every cell family."""

from decimal import Decimal

import hdl21 as h
import sky130_hdl21 as sky130

# drive-1 widths, the most that one finger of the channel holds
WN = Decimal("0.65")
WP = Decimal("1.0")
WMIN = Decimal("0.42")
L = Decimal("0.15")


def nfet(w=WN, l=L):
    return sky130.primitives.NMOS_1p8V_STD(sky130.Sky130MosParams(w=w, l=l))


def pfet(w=WP, l=L):
    return sky130.primitives.PMOS_1p8V_HIGH(sky130.Sky130MosParams(w=w, l=l))


def _um(value):
    return format(Decimal(str(value)).normalize(), "f")


def write_spice(module, ports, out, upper=()):
    """Write one flat subcircuit with the kit's device names and w, l in um.

    Hdl21's own netlister adds parameter expressions (ad, as, pd, ...) that the
    layout does not have, so we write the instances ourselves. A double-height
    cell names the devices of its upper half on a *.UPPER line.
    """
    sky130.compile(module)
    missing = set(ports) ^ set(module.ports)
    if missing:
        raise ValueError(f"{module.name}: port list differs from the module in {sorted(missing)}")
    strangers = sorted(set(upper) - set(module.instances))
    if strangers:
        raise ValueError(f"{module.name}: upper half names unknown devices {strangers}")

    codes = {h.PortDir.INPUT: "I", h.PortDir.OUTPUT: "O", h.PortDir.INOUT: "B", h.PortDir.NONE: "B"}
    pininfo = " ".join(f"{p}:{codes[module.ports[p].direction]}" for p in ports)
    lines = [f"* {module.name}: written by cells/netlists from its Hdl21 module, do not edit",
             f"*.PININFO {pininfo}"]
    if upper:
        lines.append("*.UPPER " + " ".join(f"X{name}" for name in sorted(upper, key=_device_order)))
    lines += [f".subckt {module.name} {' '.join(ports)}"]
    for name in sorted(module.instances, key=_device_order):
        inst = module.instances[name]
        conns = {k: v.name for k, v in inst.conns.items()}
        params = inst.of.params
        model = inst.of.module.name
        lines.append(f"X{name} {conns['d']} {conns['g']} {conns['s']} {conns['b']} {model} "
                     f"w={_um(params.w.number)} l={_um(params.l.number)}")
    lines.append(".ends")
    out.write("\n".join(lines) + "\n")


def _device_order(name):
    return (len(name), name)
