Our cells
=========

Our cells sit in the rows of sky130_fd_sc_hd and abut its cells. Each one is
drawn by our generator from an Hdl21 netlist, passes through Magic, and is
judged by ``signoff``. This page describes the row template and the channel
as drawn, the cells that exist so far, and how they compare with the kit's
cells.

Row template
------------

The template values live in ``attest_rows/kit.py`` and ``cellgen/channel.py``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``unithd``, 0.46 x 2.72 um
   * - Rails
     - met1 0.48 um wide on y = 0 (VGND) and y = 2.72 (VPWR), li1 0.17 um wide under each, an mcon in every site
   * - Nwell
     - y 1.305 to 2.91, from 0.19 um left of the cell to 0.19 um right of it
   * - Implants
     - nsdm y -0.19 to 1.015, psdm y 1.355 to 2.91, hvtp y 1.25 to 2.72, all across the full width
   * - npc
     - y 0.975 to 1.345, across the full width
   * - N diffusion
     - from y 0.235 up to at most 0.885, so poly end caps keep 0.21 um from the mirrored row below
   * - P diffusion
     - from y 2.485 down to at most 1.485
   * - Devices
     - sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, width and length read per device from the schematic, at most 0.65 um N and 1.0 um P in one finger
   * - Diffusion ends
     - 0.135 um from each side (half of the 0.27 um diffusion spacing)
   * - Marker
     - areaid.sc over the cell outline
   * - Taps
     - none in the cell, the flow places sky130_fd_sc_hd__tapvpwrvgnd_1

Pull-downs are never narrower than 0.42 um. The kit's combined ngspice models
have no bin for sky130_fd_pr__nfet_01v8 below 0.42 um at L = 0.15 um, so a
0.36 um device stops ngspice with "could not find a valid modelname".
``tests/test_model_bins.py`` runs an operating point on every schematic and
checks that a 0.36 um device still fails.

The channel
-----------

Between the two diffusions there is one row of poly contacts, as in the
kit's single-height cells. The licons are centred on y = 1.16, so the N
diffusion can reach y = 0.885 (0.19 um to a poly licon) and the P diffusion
can start at y = 1.485 (0.235 um, licon.9 with psdm.5a). That leaves room for
the kit's drive-1 widths, N 0.65 um and P 1.0 um.

Every gate's poly reaches the contact row, so along that row the stripes of
both diffusions stand in one order. A gate whose P and N halves have one net
is a straight stripe. Where the halves differ (a split gate), they are two
stripes at their own x, and each row of diffusion is placed on its own x
positions. Neighbouring stripes of one net are joined by a poly jog along the
row and share one pad, as the kit joins TE in its einvp_1. Each pad is a
0.27 x 0.33 um poly square around its licon, and it may hang beside its
stripe, over it, or clear of it on a short poly bridge.

The generator works in four stages, one module each.

.. list-table::
   :header-rows: 1

   * - Stage
     - Module
     - What it decides
   * - ordering
     - ``cellgen/order.py``
     - each row's devices along Euler trails of its diffusion nets, with the fewest breaks
   * - placement
     - ``cellgen/place.py``
     - x of every contact, stripe and pad, and where li1 crosses the contact row
   * - routing
     - ``cellgen/route.py``
     - li1 wires on a grid, met1 only when no li1 routing is found
   * - stick file
     - ``cellgen/stick.py``
     - writes and reads ``cells/sticks/CELL.stick``

Ordering takes the trails with the fewest breaks, and also trails with up to
two more breaks in a row where both rows then carry their gates in the same
order, so that every column can share one stripe. Pairs are ranked by the
columns whose nets differ, then by breaks.

A row whose trails outnumber the search's limit of 20,000 is searched again
with its series chains kept whole. A chain is a run of devices joined by
nets that only two of them reach and that nothing else uses (no gate, no
pin, not the other row), such as one finger of the flop's M2 to M4 stack. A
chain then goes into the row in its own order, either way round, which
leaves the flop's N row with a few hundred trails instead of more than the
limit. Rows under the limit are searched as before, so the earlier cells'
stick files are unchanged.

Placement solves difference constraints by longest paths, so every position
is the least that the rules allow. The spacings it keeps are:

.. list-table::
   :header-rows: 1

   * - Between
     - Least distance (um)
     - Set by
   * - a diffusion contact and a gate, centre to centre
     - 0.21
     - licon.11a inside areaid.sc (0.05)
   * - two gates over shared, uncontacted diffusion
     - 0.40
     - 0.25 um of diffusion past each gate (poly.7)
   * - two gates of different widths, contact between or not
     - 0.475
     - the step sits 0.075 um from the narrow gate's poly and 0.25 um from the wide gate
   * - two contacts across a diffusion break
     - 0.52
     - diffusion spacing 0.27 and 0.04 of enclosure each side
   * - poly of two components along the contact row
     - 0.21 edge to edge
     - poly spacing; with two pads the stripes come to 0.48 apart, with one to 0.42
   * - a pad's licon and an li1 wire crossing the row
     - 0.34
     - li1 spacing beside the pad's vertical li1

Routing runs on six levels, spaced so that neighbouring levels keep the li1
spacing. A diffusion contact may be reached on either level of its row, and
its licon then sits anywhere in the diffusion (0.06 um inside it) where the
li1 encloses it, as near its wire as it can. So a contact can be raised or
lowered to let another net's wire pass under or over it, as the kit's
mux2i_1 does.

.. list-table::
   :header-rows: 1

   * - Level
     - y (um)
     - Use
   * - n
     - 0.38
     - N contacts, wires between them, and wires under raised N contacts
   * - nt
     - 0.74
     - over the N diffusion, 0.17 um below a pad's vertical li1
   * - row
     - 1.16
     - the poly contacts
   * - pt, pm
     - 1.63, 1.98
     - over the P diffusion; pt keeps 0.17 um above a pad's li1
   * - p
     - 2.34
     - P contacts, and wires over lowered P contacts

Every wire is checked against the exact li1 of other nets as it is laid, and
the finished cell's li1 is checked once more as merged polygons (spacing with
notches, width and area), after the gaps between pieces of one net have been
filled. Among the narrowest placements that route in li1, the generator
keeps the one with the least diffusion plus wire, where the wire of the
output and of inner nets that drive gates counts six times. met1 is offered
only when no placement routes in li1. The search runs in one process per
core, so the stick step takes about 15 s on 4 cores and about 25 s on 2 for
at_mux2i_1. Most of that time goes to placements that do not route.

``make pictures`` draws each of our cells and its kit counterpart with
KLayout and the kit's layer properties, at 200 pixels per um, into
``build/pictures/``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Kit cell (um2)
     - Ratio
   * - at_einvp_1
     - Z = TE ? !A : z
     - 5
     - 6.256
     - einvp_1 (6.256)
     - 1.00
   * - at_mux2i_1
     - Y = !(S ? A1 : A0)
     - 8
     - 10.01
     - mux2i_1 (10.01)
     - 1.00
   * - at_mux4_2
     - X = A[S1 S0], double height
     - 12
     - 30.03
     - mux4_2 (22.52)
     - 1.33
   * - at_dfxtp_ov_1
     - Q = D at CLK rising, overlap-based
     - 19
     - 23.77
     - dfxtp_1 (20.02)
     - 1.19

The areas are the figures ``at_einvp_1.area_um2`` and ``at_mux2i_1.area_um2``
of ``signoff run signoff/at_sc.toml`` on the layouts that the commit adding
this page draws. Neither cell has met1 besides its rails.

at_einvp_1 sizes its enable inverter at 0.42 um, as the kit does, because it
drives one gate. Its TE inverter and the N enable gate share one poly piece
with its pad at the left end, and Z crosses the contact row in li1 between
the te_b and A pads.

at_mux2i_1 uses 0.65 um and 1.0 um throughout. Y must reach both legs, so it
crosses the contact row between them, and S and s_b are both wanted on
either side of that crossing. The generator resolves it as the kit does: the
P row takes two diffusion breaks so that both rows carry S, S, A1, A0, s_b in
that order, Y's contacts are raised on the N side and lowered on the P side,
and s_b runs under Y's N contact on the n level.

Delay and supply charge
-----------------------

``benches/kit_compare`` simulates each of our cells and its kit counterpart
on the netlists that ``signoff extract`` writes, at tt (1.80 V, 25 C), with a
10 fF load and a 100 ps input ramp (10% to 90%). A delay is 50% to 50%, the
worst over the side states that let the arc move the output. Supply charge
is taken from VPWR over one rise and one fall of the input. The figures below
are those of ``reports/kit_compare.txt``, written by ``make compare`` on the
layouts of the commit that adds this page (the netlists' hashes are in the
report's header).

.. list-table::
   :header-rows: 1

   * - Arc
     - Kit (ps)
     - Ours (ps)
     - Ratio
   * - einvp_1 A to Z, fall / rise
     - 97.0 / 223.5
     - 94.5 / 216.7
     - 0.974 / 0.970
   * - einvp_1 TE to Z, rise / fall
     - 251.6 / 93.3
     - 240.5 / 92.2
     - 0.956 / 0.988
   * - mux2i_1 A0 to Y, fall / rise
     - 106.1 / 252.3
     - 107.5 / 249.8
     - 1.013 / 0.990
   * - mux2i_1 A1 to Y, fall / rise
     - 110.1 / 255.6
     - 107.2 / 249.9
     - 0.974 / 0.978
   * - mux2i_1 S to Y, fall / rise
     - 171.1 / 287.7
     - 171.6 / 291.5
     - 1.003 / 1.013

at_einvp_1 is at or below the kit on every arc and in supply charge (21.63 fC
against 22.32 fC for A, 30.73 fC against 32.55 fC for TE). at_mux2i_1 is at
or below on seven of ten arcs and on the charge of A0 and A1. Three arcs are
0.3 to 1.3% slower and S draws 0.2% more charge. The node between the A0 and
s_b pull-downs carries 0.51 um2 of diffusion against the kit's 0.34, because
the P row's breaks hold the shared stripes apart, and s_b runs about 4.7 um
of li1 from the inverter at the left end to its gate at the right. Each arc
above the kit's has its row in ``signoff/pending`` with its figure. Disable
arcs (TE falling, Z to high impedance) are not measured.

Double-height cells
-------------------

A double-height cell is two single-height halves on the ``unithddbl`` site
(0.46 x 5.44 um). The lower half is drawn as a single-height cell and the
upper half is mirrored about y = 2.72, so the rails are VGND, VPWR and VGND,
the P diffusions of both halves face each other under one nwell (y 1.305 to
4.135), and the N diffusions sit next to the outer rails. The schematic
names the devices of the upper half on a ``*.UPPER`` line, written by
``cells/netlists`` from the cell's table entry, and every signal port must
stay in one half.

The stick step routes each half as a cell of its own. A net that both halves
use crosses the middle rail in li1, at the same x in both halves: its wire
runs up from the ``p`` level through a gap in the rail's li1, while the met1
rail stays whole. The gap keeps the li1 spacing on both sides (0.51 um in
all), the crossing keeps 0.255 um from each side because the neighbour's
rail li1 runs to the side, the pieces of the rail keep the li1 area rule,
and every piece that a VPWR contact reaches keeps at least one mcon. Both
halves are routed with their crossing nets free to cross anywhere. When no
two routings agree on the places, the places of the half with fewer routings
are offered to the placements that the other half routed, the nearest places
first, in batches of a fixed count so that the choice does not depend on the
number of cores. The stick file holds a ``cross NET X`` line
for each crossing and one ``half`` section for each half, in its own
coordinates.

A transmission gate keeps its P and N halves in one column: the ordering
repeats the P row in the N row, gate by gate, so that the gate's two nets
line up (in at_mux4_2 each input's P and N contacts are then one above the
other). Such a row is crowded with li1 walls from P to N contacts, so inside
a half the placement gives every net with contacts in both rows its own
place on the contact row, keeps the walls of two nets and the pads beside a
wall 0.34 um apart, and the router keeps li1 off the walls of nets not yet
routed and sends the select lines over them in met1. The LEF of a
double-height cell has SITE ``unithddbl`` and VGND as one pin with two
ports, one for each outer rail.

The router does not treat a placement and its mirror image alike, so each
half routes its best placements and their mirror images. met1 vias keep the
0.19 um mcon spacing even within one net, which the met1 checks alone do not
see. ``tests/test_double.py`` builds ``dbl_buf``, a buffer whose
two inverters sit in the two halves, through the stick step, the drawing,
Magic and the LEF writer.

at_mux4_2 is X = A[S1 S0]: a tree of transmission gates on A0 to A3 (the S0
level in the lower half with its inverter, the S1 level in the upper half
with its inverter) and two inverters for drive 2 (``cells/netlists/mux.py``),
every device at 0.65 um N and 1.0 um P. The inputs A0 to A3 are the
transmission gates' diffusion, so their capacitance depends on S0 and S1.
lo and hi cross the middle rail. The select lines S0, S1, their complements
and xb reach their pads over the walls in met1, at the nt, pt and pm levels.
The stick step takes about 50 s on 8 processes for this cell.

The cell is 12 sites, 30.03 um2, 1.33 times the kit's mux4_2 (22.52 um2),
against the 10 sites that the review of the plan estimated (C-2). The area
stands in
``signoff/pending`` against the aim of the kit's area or less. These are the
figures ``at_mux4_2.area_um2`` and ``area_ratio_at_mux4_2`` of
``signoff run signoff/at_sc.toml`` on the layout of the commit that adds the
cell, where it is clean in drc, lvs, pex, lef, original and abutment.

The overlap flop
----------------

at_dfxtp_ov_1 is described with its window and sizing in
``doc/overlap.rst``. It is one row of 16 devices. Its N row holds the clock
inverter's NMOS with a 1.6 um gate, the M2 to M4 stack in two fingers of
0.65 um, M6 and M7 with 0.85 um gates, and the two output inverters' NMOS,
with one diffusion break. The five P devices fill less than half of the P
row. The ordering found the stack only through its series chains (above),
and the router needs met1 for CLK, D and CLKB, because no placement routes
in li1 alone. Its area is the figure ``at_dfxtp_ov_1.area_um2`` of the whole
signoff run on the layout of the commit that adds it, 1.19 times the kit's
dfxtp_1, and stands in ``signoff/pending``.

Open points
-----------

Pins are single li1 pads or the li1 of the output, narrower in x than the
0.5 um that two met1 track crossings at every placement phase need.
``tests/test_pin_access.py`` finds an OpenROAD access point on every pin at
all 17 phases in four orientations, but the pin rows stay in
``signoff/pending`` until the ``pins`` check and wider pins come.
