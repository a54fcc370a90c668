"""Ordering, placement and routing stages of the stick step, and the stick file reader."""

import random

import pytest

from cellgen import channel, order, place, route, spice, stick
from cellgen.spice import Device, Schematic

from .conftest import BUILT_CELLS, ROOT

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def schematic(devices, ports):
    return Schematic("pair", ports, dict.fromkeys(ports, "B") | {"A": "I", "Y": "O"}, devices)


def inverter_pair(wn=0.65, wn2=0.65):
    """Two inverters in series: one Euler path, A's inverter beside B's, sharing the rails."""
    devices = [
        Device("mp1", "B", "A", "VPWR", "VPB", P, 1.0, 0.15),
        Device("mn1", "B", "A", "VGND", "VNB", N, wn, 0.15),
        Device("mp2", "Y", "B", "VPWR", "VPB", P, 1.0, 0.15),
        Device("mn2", "Y", "B", "VGND", "VNB", N, wn2, 0.15),
    ]
    return schematic(devices, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_euler_path_without_break():
    pairs, breaks = order.row_pairs(inverter_pair().devices)
    assert breaks == 0
    ptrail, ntrail = pairs[0]
    assert [step[0].gate for step in ptrail] == [step[0].gate for step in ntrail]
    assert ptrail[0][2] == ptrail[1][1] == "VPWR"
    assert ntrail[0][2] == ntrail[1][1] == "VGND"


def test_no_euler_path_gives_a_break():
    # two P devices with no shared diffusion can only sit apart
    devices = [
        Device("mp1", "X", "A", "VPWR", "VPB", P, 1.0, 0.15),
        Device("mn1", "X", "A", "VGND", "VNB", N, 0.65, 0.15),
        Device("mp2", "Y", "B", "Z", "VPB", P, 1.0, 0.15),
        Device("mn2", "Y", "B", "VGND", "VNB", N, 0.65, 0.15),
    ]
    _, breaks = order.row_pairs(devices)
    assert breaks == 1


def test_unequal_rows_are_placed():
    # a third P device in parallel with the first leaves the N row one column short
    cell = inverter_pair()
    devices = cell.devices + [Device("mp3", "B", "A", "VPWR", "VPB", P, 1.0, 0.15)]
    cell = schematic(devices, cell.ports)
    pairs, _ = order.row_pairs(devices)
    placements = place.candidates(cell, pairs, 4)
    assert placements
    gates = {row: [e for e in placements[0].rows[row] if e.kind == "g"] for row in "pn"}
    assert (len(gates["p"]), len(gates["n"])) == (3, 2)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_width_step_keeps_both_gates_legal(narrow_first):
    # across a shared contact, a 0.42 um gate and a 0.65 um gate sit 0.475 um apart at the least
    # (0.075 to the step from the narrow gate's edge, 0.25 of diffusion past the wide one's)
    widths = (0.42, 0.65) if narrow_first else (0.65, 0.42)
    cell = inverter_pair(*widths)
    pairs, _ = order.row_pairs(cell.devices)
    placement = place.candidates(cell, pairs, 1)[0]
    gates = [placement.x[e.index] for e in placement.rows["n"] if e.kind == "g"]
    assert gates[1] - gates[0] >= 0.475 - 1e-9
    steps = [rect for rect in placement.diffusion["n"]]
    narrow = min(steps, key=lambda rect: rect[2])
    wide = max(steps, key=lambda rect: rect[2])
    assert narrow[2] == 0.42 and wide[2] == 0.65


def test_too_wide_a_finger_is_refused():
    cell = inverter_pair(wn=0.70)
    with pytest.raises(stick.StickError, match="one finger of the channel holds 0.650 um"):
        stick.build(cell)


@pytest.mark.parametrize("gap, clean", [(0.165, False), (0.17, True)])
def test_li1_spacing_at_the_limit(gap, clean):
    shapes = [("A", (0.0, 0.0, 0.17, 0.6)), ("B", (0.17 + gap, 0.0, 0.34 + gap, 0.6))]
    assert route.li1_clean(shapes) is clean
    # the same order-independent answer with the nets swapped
    assert route.li1_clean(shapes[::-1]) is clean


def test_notch_of_one_net_is_filled():
    # two strips of one net 0.1 um apart become one polygon, so no spacing error remains
    shapes = [("A", (0.0, 0.0, 0.17, 0.6)), ("A", (0.27, 0.0, 0.44, 0.6)), ("A", (0.0, 0.6, 0.44, 0.77))]
    assert route.li1_clean(shapes)
    assert route.li1_regions(shapes)["A"].count() == 1


@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_device_order_does_not_change_the_stick(cell, tmp_path):
    schematic_ = spice.read(ROOT / "lib" / f"{cell}.spice")
    devices = list(schematic_.devices)
    random.Random(1).shuffle(devices)
    renamed = [Device(f"X{i}", d.drain, d.gate, d.source, d.body, d.model, d.w, d.l)
               for i, d in enumerate(devices)]
    path = tmp_path / "shuffled.stick"
    with open(path, "w") as f:
        stick.write(Schematic(schematic_.name, schematic_.ports, schematic_.directions, renamed), "x", f)
    committed = (ROOT / "cells" / "sticks" / f"{cell}.stick").read_text()
    assert path.read_text() == committed.replace(f"lib/{cell}.spice", "x")


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("*.PININFO A:I\n.subckt bad A\nX1 a b c sky130_fd_pr__nfet_01v8 w=0.45 l=0.15\n.ends\n")
    with pytest.raises(spice.SpiceError, match="expected"):
        spice.read(path)
    with pytest.raises(spice.SpiceError, match="no such schematic"):
        spice.read(tmp_path / "missing.spice")


@pytest.mark.parametrize("edit, message", [
    (("pin A", "pin A 2.055:middle"), "unknown level middle"),
    (("contact n 1.995 Z 0.660 v nt", "contact n 1.995 Z 0.660 v row"), "no n contact wire at level row"),
    (("contact n 1.995 Z 0.660 v nt", "contact n 1.995 Z 0.660 x nt"), "is not v, h or -"),
    (("levels n 0.380", "levels n 0.385"), "level n at 0.385"),
    (("pad A 2.055 v", "pad A 2.055 x"), "is not v, h or -"),
])
def test_garbled_stick_file_fails(tmp_path, edit, message):
    text = (ROOT / "cells" / "sticks" / "at_einvp_1.stick").read_text()
    assert edit[0] in text, "the committed stick file changed: pick another line to garble"
    path = tmp_path / "bad.stick"
    path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(stick.StickFormatError, match=message):
        stick.Stick(path)
    with pytest.raises(stick.StickFormatError, match="no such stick file"):
        stick.Stick(tmp_path / "missing.stick")


@pytest.mark.parametrize("row, level", [("n", "n"), ("n", "nt"), ("p", "p"), ("p", "pt")])
def test_contact_li1_clears_the_rails(row, level):
    # a lone signal contact takes a licon position whose li1 keeps 0.17 um from the rail's li1
    rails = [(net, rect) for net, rect in channel.rail_li1(2.3, 2.72)]
    width = 0.65 if row == "n" else 1.0
    y, direction, shapes = route.place_licon(row, 1.0, "Y", width, level, rails)
    low, high = channel.licon_range(row, width)
    assert low - 1e-9 <= y <= high + 1e-9
    assert all(channel.clear(rect, "Y", rails) for rect in shapes)
    assert route.li1_clean(rails + [("Y", rect) for rect in shapes])


def test_levels_clear_the_pads():
    # nt and pt keep 0.17 um from a pad's vertical li1
    pad = channel.pad_li1(1.0, "v")
    assert pad[1] - channel.wire((1.0, "nt"), (1.0, "nt"))[3] >= 0.17 - 1e-9
    assert channel.wire((1.0, "pt"), (1.0, "pt"))[1] - pad[3] >= 0.17 - 1e-9


@pytest.mark.parametrize("value", ["x", "0", "-2"])
def test_bad_route_jobs_fails(monkeypatch, value):
    monkeypatch.setenv("ROUTE_JOBS", value)
    with pytest.raises(stick.StickError, match="not a whole number of processes"):
        stick.workers()


# series chains in the ordering

def stacks(fingers, depth=3):
    """fingers parallel N stacks of depth devices from V1 to VGND, with inner nets of their own."""
    devices = []
    for finger in range(fingers):
        nets = ["v1"] + [f"s{finger}_{level}" for level in range(depth - 1)] + ["VGND"]
        for level in range(depth):
            devices.append(Device(f"mn{finger}_{level}", nets[level], f"g{level}", nets[level + 1],
                                  "VNB", N, 0.65, 0.15))
    return devices


def test_chains_are_found_whole():
    # v1 drives gates in a real cell, so it is kept and each stack is a chain of its own
    links = order.series_chains(stacks(2), keep={"v1"})
    assert sorted(len(link) for link in links) == [3, 3]
    for link in links:
        assert {link[0][1], link[-1][2]} == {"v1", "VGND"}
        assert all(a[2] == b[1] for a, b in zip(link, link[1:]))


def test_kept_net_breaks_a_chain():
    # an inner net that a gate or the other row reaches needs its contact, so the chain ends there
    links = order.series_chains(stacks(1), keep={"v1", "s0_0"})
    assert sorted(len(link) for link in links) == [1, 2]


def test_parallel_pair_is_no_endless_chain():
    # two devices side by side between two inner nets form a ring, which must still end
    devices = [Device("mna", "x", "a", "y", "VNB", N, 0.65, 0.15),
               Device("mnb", "x", "b", "y", "VNB", N, 0.65, 0.15)]
    links = order.series_chains(devices, keep=())
    assert sum(len(link) for link in links) == 2


def test_row_past_the_trail_limit_orders_by_chains(monkeypatch):
    # past the limit the search runs again over whole chains and finds the same fewest breaks
    # (348 trails with one break more than the fewest, 36 of them with whole chains)
    devices = stacks(3)
    fewest, _ = order.trails(devices, 1)
    monkeypatch.setattr(order, "TRAIL_LIMIT", 40)
    chained, trails = order.trails(devices, 1, keep={"v1"})
    assert chained == fewest
    for _, trail in trails:
        assert len(trail) == len(devices)
        assert sum(1 for a, b in zip(trail, trail[1:]) if a[2] != b[1]) <= chained + 1
        # every stack stays together, gate order g0 g1 g2 or its reverse
        gates = [step[0].gate for step in trail]
        assert all(gates[i:i + 3] in (["g0", "g1", "g2"], ["g2", "g1", "g0"]) for i in range(0, 9, 3))


def test_row_past_the_limit_without_chains_is_refused(monkeypatch):
    # devices that share every net form no chain, so the limit still stops the search
    devices = [Device(f"mn{i}", "Y", f"g{i}", "VGND", "VNB", N, 0.65, 0.15) for i in range(6)]
    monkeypatch.setattr(order, "TRAIL_LIMIT", 10)
    with pytest.raises(order.OrderError, match="orderings of one row"):
        order.trails(devices, 0)


# pin spots

@pytest.mark.parametrize("offset, clear", [(0.0, False), (0.425, False), (0.43, True)])
def test_pin_spot_keeps_clear_of_its_own_met1(offset, clear):
    # the LEF puts all of the cell's met1 under OBS, so the pin's own met1 blocks the block's via too
    pads = [("A", 1.0)]
    met1 = [("A", channel.met1_pad((1.0 + offset, "row")))]
    assert (route.pin_spot("A", [], pads, met1) == (1.0, "row")) == clear


def test_pin_spot_is_not_on_a_via_of_the_cell():
    pads = [("A", 1.0)]
    assert route.pin_spot("A", [], pads, [], vias=[(1.0, "row")]) is None
    assert route.pin_spot("A", [], pads, [], vias=[(2.0, "row")]) == (1.0, "row")
