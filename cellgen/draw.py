"""Drawing step: stick file to gdstk polygons on the kit's layers."""

import argparse
import pathlib
import sys

import gdstk

from attest_rows import kit
from . import channel, route
from .stick import Stick, StickFormatError

L = kit.LAYERS
R = kit.RULES
LICON = channel.LICON_HALF
N_POLY_BOTTOM = channel.N_DIFF_BOTTOM - R["poly.endcap"]
P_POLY_TOP = channel.P_DIFF_TOP + R["poly.endcap"]


def _rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((kit.snap(x1), kit.snap(y1)), (kit.snap(x2), kit.snap(y2)),
                             layer=L[layer][0], datatype=L[layer][1]))


def _label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (kit.snap(x), kit.snap(y)), layer=L[layer][0], texttype=L[layer][1]))


def draw(stick):
    """The cell's polygons. The upper half of a double-height cell is its lower half's
    drawing mirrored about the middle rail."""
    cell = gdstk.Cell(stick.cell)
    width, height = stick.width, stick.height
    row = kit.ROW
    _rect(cell, "areaid.sc", 0, 0, width, height)

    li1 = []
    for half in stick.halves.values():
        flip = half.name == "upper"

        def rect(layer, x1, y1, x2, y2):
            if flip:
                y1, y2 = height - y2, height - y1
            _rect(cell, layer, x1, y1, x2, y2)

        # row template
        rect("nwell", -row["nwell.x_ext"], row["nwell.y"][0], width + row["nwell.x_ext"], row["nwell.y"][1])
        rect("hvtp", 0, row["hvtp.y"][0], width, row["hvtp.y"][1])
        rect("nsdm", 0, row["nsdm.y"][0], width, row["nsdm.y"][1])
        rect("psdm", 0, row["psdm.y"][0], width, row["psdm.y"][1])

        # diffusion and its contacts
        for side, x1, x2, w in half.diff:
            if side == "n":
                rect("diff", x1, channel.N_DIFF_BOTTOM, x2, channel.N_DIFF_BOTTOM + w)
            else:
                rect("diff", x1, channel.P_DIFF_TOP - w, x2, channel.P_DIFF_TOP)
        for side, x, net, y, direction, level in half.contacts:
            rect("licon1", x - LICON, y - LICON, x + LICON, y + LICON)

        # gate stripes, the poly along the contact row, and its licons
        for side, x, net, w, length in half.gates:
            if side == "n":
                rect("poly", x - length / 2, N_POLY_BOTTOM, x + length / 2, channel.BAND[1])
            else:
                rect("poly", x - length / 2, channel.BAND[0], x + length / 2, P_POLY_TOP)
        for net, x1, x2 in half.poly:
            rect("poly", x1, channel.BAND[0], x2, channel.BAND[1])
        for net, x, direction in half.pads:
            rect("licon1", *channel.pad_licon(x))
        if half.pads:
            rect("npc", 0, channel.NPC[0], width, channel.NPC[1])

        # li1 is merged over both halves below; met1 and its mcons are drawn here
        paths = {}
        for net, points in half.paths:
            paths.setdefault(net, []).append(points)
        crossings = sorted(stick.crossings.items())
        for net, (x1, y1, x2, y2) in route.cell_li1(width, kit.SITE.height, half.contacts, half.pads, paths, crossings):
            li1.append((net, (x1, height - y2, x2, height - y1) if flip else (x1, y1, x2, y2)))
        met1 = []
        for net, points in half.paths:
            route.add_shapes(net, points, [], met1)
            for a, b in zip(points, points[1:]):
                if a[0] != b[0]:
                    rect("mcon", *channel.mcon(a[1], a[2]))
        for region in route.net_regions(met1, channel.M1_SPACE).values():
            for polygon in region.each():
                points = [(point.x * route.DBU, point.y * route.DBU) for point in polygon.each_point_hull()]
                if flip:
                    points = [(x, height - y) for x, y in points]
                cell.add(gdstk.Polygon(points, layer=L["met1"][0], datatype=L["met1"][1]))
        for name, x, level in half.pins:
            y = channel.LEVELS[level]
            _label(cell, "li1.label", name, x, height - y if flip else y)

    # rails: VGND, VPWR and, on a double-height cell, VGND again
    rails = ["VGND", "VPWR", "VGND"][:round(height / kit.SITE.height) + 1]
    for number, net in enumerate(rails):
        y = number * kit.SITE.height
        _rect(cell, "met1", 0, y - row["rail.met1_half"], width, y + row["rail.met1_half"])
        _rect(cell, "met1.pin", 0, y - row["rail.met1_half"], width, y + row["rail.met1_half"])
        _label(cell, "met1.label", net, width / 2, y)
        if number == 1 and stick.crossings:
            xs = channel.rail_mcons(width, kit.SITE.height, stick.crossings.values())
        else:
            xs = [(site + 0.5) * kit.SITE.width for site in range(stick.sites)]
        for x in xs:
            _rect(cell, "mcon", x - LICON, y - LICON, x + LICON, y + LICON)
    _label(cell, "nwell.label", "VPB", width / 2, kit.SITE.height)
    _rect(cell, "nwell.pin", width / 2 - LICON, kit.SITE.height - LICON, width / 2 + LICON, kit.SITE.height + LICON)
    _label(cell, "pwell.label", "VNB", width / 2, 0)
    _rect(cell, "pwell.pin", width / 2 - LICON, -LICON, width / 2 + LICON, LICON)

    # li1, with the signal ports' li1 also on the pin purpose
    for net, region in route.li1_regions(li1).items():
        layers = ["li1"]
        if net in stick.ports and stick.ports[net] != "B":
            layers.append("li1.pin")
        for polygon in region.each():
            points = [(point.x * route.DBU, point.y * route.DBU) for point in polygon.each_point_hull()]
            for layer in layers:
                cell.add(gdstk.Polygon(points, layer=L[layer][0], datatype=L[layer][1]))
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
