"""Drawing step: stick file to gdstk polygons on the kit's layers."""

import argparse
import pathlib
import sys

import gdstk

from attest_rows import kit

L = kit.LAYERS
R = kit.RULES
LICON = R["licon.size"] / 2
LI_HALF = R["li1.width"] / 2
M1_NODE = (0.145, 0.115)      # met1 over an mcon, 0.06 in x and 0.03 in y

# poly and li1 half-sizes over a poly contact (x, y). A shared gate's pad is
# taller than wide; a split gate's two pads sit one above the other, so theirs
# are wider than tall.
POLY_PAD = {"shared": (0.135, 0.165), "split": (0.165, 0.135)}
LI1_PAD = {"shared": (0.085, 0.17), "split": (0.165, 0.085)}


class StickFormatError(ValueError):
    pass


class Stick:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise StickFormatError(f"{self.path}: no such stick file")
        self.slots, self.gates, self.paths, self.pins = [], [], [], []
        self.diff, self.levels = {}, {}
        self.cell = None
        for number, raw in enumerate(self.path.read_text().splitlines(), 1):
            words = raw.split()
            if not words or raw.startswith("#"):
                continue
            try:
                self._line(words)
            except (ValueError, IndexError, KeyError) as error:
                raise StickFormatError(f"{self.path}:{number}: cannot read '{raw}' ({error})") from None
        for what in ("cell", "width", "ports"):
            if getattr(self, what, None) is None:
                raise StickFormatError(f"{self.path}: no '{what}' line")
        if set(self.diff) != {"n", "p"} or set(self.levels) != {"n", "nrow", "prow", "p"}:
            raise StickFormatError(f"{self.path}: diff or levels line missing")

    def _line(self, words):
        key = words[0]
        if key == "cell":
            self.cell = words[1]
            fields = dict(zip(words[2::2], words[3::2]))
            self.width = float(fields["width"])
            self.height = float(fields["height"])
            self.sites = int(fields["sites"])
        elif key == "ports":
            self.ports = dict(item.split(":") for item in words[1:])
        elif key == "diff":
            self.diff[words[1]] = (float(words[2]), float(words[3]))
        elif key == "levels":
            self.levels = {k: float(v) for k, v in zip(words[1::2], words[2::2])}
        elif key == "slot":
            self.slots.append((float(words[1]), _net(words[3]), _net(words[5])))
        elif key == "gate":
            self.gates.append((float(words[1]), _net(words[3]), _net(words[5])))
        elif key == "path":
            nodes = []
            for item in words[2:]:
                layer, x, level = item.split(":")
                if layer not in ("li1", "met1") or level not in ("n", "nrow", "prow", "p"):
                    raise ValueError(f"bad node {item}")
                nodes.append((layer, float(x), level))
            self.paths.append((words[1], nodes))
        elif key == "pin":
            x, level = words[2].split(":")
            self.pins.append((words[1], float(x), level))
        elif key in ("breaks", "p", "n"):
            pass
        else:
            raise ValueError(f"unknown key {key}")


def _net(word):
    return None if word == "-" else word


def _rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((kit.snap(x1), kit.snap(y1)), (kit.snap(x2), kit.snap(y2)),
                             layer=L[layer][0], datatype=L[layer][1]))


def _label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (kit.snap(x), kit.snap(y)), layer=L[layer][0], texttype=L[layer][1]))


def contact_rows(stick, side, rail):
    """y spans of the licons in one diffusion contact."""
    bottom, top = stick.diff[side]
    size, space, enc = R["licon.size"], R["licon.space"], R["licon.diff_enc_one"]
    inner = kit.ROW["rail.li1_half"] + R["li1.space"] + R["li1.licon_enc_one"]
    spans = []
    if side == "n":
        y = max(bottom + enc, inner)
        while y + size <= top - enc + 1e-9:
            spans.append((y, y + size))
            y += size + space
    else:
        y = min(top - enc, stick.height - inner)
        while y - size >= bottom + enc - 1e-9:
            spans.append((y - size, y))
            y -= size + space
    if not spans:
        raise StickFormatError(f"{stick.cell}: no room for a contact in the {side} diffusion")
    return spans


def draw(stick):
    cell = gdstk.Cell(stick.cell)
    width, height = stick.width, stick.height
    row = kit.ROW
    rails = {"n": "VGND", "p": "VPWR"}

    # row template
    _rect(cell, "areaid.sc", 0, 0, width, height)
    _rect(cell, "nwell", -row["nwell.x_ext"], row["nwell.y"][0], width + row["nwell.x_ext"], row["nwell.y"][1])
    _rect(cell, "hvtp", 0, row["hvtp.y"][0], width, row["hvtp.y"][1])
    _rect(cell, "nsdm", 0, row["nsdm.y"][0], width, row["nsdm.y"][1])
    _rect(cell, "psdm", 0, row["psdm.y"][0], width, row["psdm.y"][1])
    for y in (0, height):
        _rect(cell, "li1", 0, y - row["rail.li1_half"], width, y + row["rail.li1_half"])
        _rect(cell, "met1", 0, y - row["rail.met1_half"], width, y + row["rail.met1_half"])
        _rect(cell, "met1.pin", 0, y - row["rail.met1_half"], width, y + row["rail.met1_half"])
        for site in range(stick.sites):
            x = (site + 0.5) * kit.SITE.width
            _rect(cell, "mcon", x - LICON, y - LICON, x + LICON, y + LICON)
    _label(cell, "met1.label", "VGND", width / 2, 0)
    _label(cell, "met1.label", "VPWR", width / 2, height)
    _label(cell, "nwell.label", "VPB", width / 2, height)
    _rect(cell, "nwell.pin", width / 2 - LICON, height - LICON, width / 2 + LICON, height + LICON)
    _label(cell, "pwell.label", "VNB", width / 2, 0)
    _rect(cell, "pwell.pin", width / 2 - LICON, -LICON, width / 2 + LICON, LICON)

    # diffusion, one strip per side between breaks
    xs = sorted([s[0] for s in stick.slots] + [g[0] for g in stick.gates])
    gates = {g[0] for g in stick.gates}
    runs, start = [], None
    for x in xs:
        if x in gates:
            continue
        if start is None:
            start = x
        elif not any(start < g < x for g in gates):
            runs.append((start, previous))
            start = x
        previous = x
    runs.append((start, previous))
    end = R["licon.size"] / 2 + R["licon.diff_enc"]
    for side in "np":
        for x1, x2 in runs:
            _rect(cell, "diff", x1 - end, stick.diff[side][0], x2 + end, stick.diff[side][1])

    # diffusion contacts and their li1
    li1 = {}
    for x, pnet, nnet in stick.slots:
        for side, net in (("p", pnet), ("n", nnet)):
            if net is None:
                continue
            spans = contact_rows(stick, side, net == rails[side])
            for y1, y2 in spans:
                _rect(cell, "licon1", x - LICON, y1, x + LICON, y2)
            y1 = spans[0][0] - R["li1.licon_enc_one"] if side == "n" else spans[-1][0] - R["li1.licon_enc_one"]
            y2 = spans[-1][1] + R["li1.licon_enc_one"] if side == "n" else spans[0][1] + R["li1.licon_enc_one"]
            if net == rails[side]:
                if side == "n":
                    y1 = -row["rail.li1_half"]
                else:
                    y2 = height + row["rail.li1_half"]
            li1.setdefault(net, []).append((x - LI_HALF, min(y1, y2), x + LI_HALF, max(y1, y2)))

    # routed li1 and met1
    level = stick.levels
    owners = {}
    met1 = {}
    for net, nodes in stick.paths:
        for node in nodes:
            owners.setdefault(node, net)
            if owners[node] != net:
                raise StickFormatError(f"{stick.cell}: node {node} holds {owners[node]} and {net}")
        for a, b in zip(nodes, nodes[1:]):
            if a[0] != b[0]:
                x, y = a[1], level[a[2]]
                _rect(cell, "mcon", x - LICON, y - LICON, x + LICON, y + LICON)
                continue
            target = li1 if a[0] == "li1" else met1
            half = (LI_HALF, LI_HALF) if a[0] == "li1" else M1_NODE
            (x1, y1), (x2, y2) = sorted([(a[1], level[a[2]]), (b[1], level[b[2]])])
            target.setdefault(net, []).append((x1 - half[0], min(y1, y2) - half[1], x2 + half[0], max(y1, y2) + half[1]))
    for (layer, x, lvl), net in owners.items():
        if layer == "met1":
            y = level[lvl]
            met1.setdefault(net, []).append((x - M1_NODE[0], y - M1_NODE[1], x + M1_NODE[0], y + M1_NODE[1]))
        else:
            y = level[lvl]
            li1.setdefault(net, []).append((x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF))

    # gates, poly contacts and npc
    bottom = stick.diff["n"][0] - R["poly.endcap"]
    top = stick.diff["p"][1] + R["poly.endcap"]
    contacts = []
    gate_half = R["poly.width"] / 2
    for x, pnet, nnet in stick.gates:
        kind = "shared" if pnet == nnet else "split"
        px, py = POLY_PAD[kind]
        lx, ly = LI1_PAD[kind]
        if kind == "shared":
            _rect(cell, "poly", x - gate_half, bottom, x + gate_half, top)
        else:
            _rect(cell, "poly", x - gate_half, bottom, x + gate_half, level["nrow"] + py)
            _rect(cell, "poly", x - gate_half, level["prow"] - py, x + gate_half, top)
        for row, net in (("nrow", nnet), ("prow", pnet)):
            if owners.get(("li1", x, row)) != net:
                continue
            y = level[row]
            _rect(cell, "poly", x - px, y - py, x + px, y + py)
            _rect(cell, "licon1", x - LICON, y - LICON, x + LICON, y + LICON)
            li1[net].append((x - lx, y - ly, x + lx, y + ly))
            contacts.append((x, y))
        if not any(owners.get(("li1", x, row)) in (pnet, nnet) for row in ("nrow", "prow")):
            raise StickFormatError(f"{stick.cell}: gate at x {x} has no poly contact")
    if contacts:
        margin = R["licon.size"] / 2 + R["npc.poly_licon_enc"]
        _rect(cell, "npc", min(c[0] for c in contacts) - margin, level["nrow"] - margin,
              max(c[0] for c in contacts) + margin, level["prow"] + margin)

    for net, rects in li1.items():
        for rect in rects:
            _rect(cell, "li1", *rect)
            if net in stick.ports and stick.ports[net] != "B":
                _rect(cell, "li1.pin", *rect)
    for net, rects in met1.items():
        for rect in rects:
            _rect(cell, "met1", *rect)
    for name, x, lvl in stick.pins:
        _label(cell, "li1.label", name, x, level[lvl])
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.draw")
    parser.add_argument("sticks", nargs="+")
    parser.add_argument("--out", default="build/raw")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for path in args.sticks:
        try:
            stick = Stick(path)
            library = gdstk.Library(unit=1e-6, precision=kit.GRID * 1e-6 / 5)
            library.add(draw(stick))
            target = out / f"{stick.cell}.gds"
            library.write_gds(target)
            print(f"wrote {target}")
        except StickFormatError as error:
            print(f"cellgen.draw: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
