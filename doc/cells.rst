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
columns whose nets differ, then by breaks, and the first 60 go on to
placement.

A row whose trails outnumber the search's limit of 20,000 is searched again
with its series chains kept whole. A chain is a run of devices joined by
nets that only two of them reach and that nothing else uses (no gate, no
pin, not the other row), such as one finger of the flop's M2 to M4 stack. A
chain then goes into the row in its own order, either way round, which
leaves the flop's N row with 17,760 trails within two extra breaks instead
of more than the limit. Rows under the limit are searched as before, so the earlier cells'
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
only when no placement routes in li1.

The stick step searches in one process per core. Placements are routed a
width at a time, narrowest first, because sites rank first, and placements
that give the router the same input (contacts, pads, crossings, stripes and
widths) are routed once, each keeping its own diffusion in its score. A
licon's place depends only on the li1 within 0.5 um of its contact, so the
router remembers it for each such neighbourhood. The placement's constraint
solve (``cellgen/relax.py``) and the router's path search
(``cellgen/search.py``) are compiled by numba for plain x86-64 and cached
under ``build/numba``. The path search keeps the order of a heap of (cost,
node, parent) tuples, so on equal costs it takes the same path as a Python
``heapq`` search (``tests/test_search.py``), and the solve keeps the edge
order of the Python one, which its 1e-9 tolerance needs for identical
positions (``tests/test_place_fast.py``). None of this changes a stick file.
``make stick-cost`` runs each cell's stick step on its own with two search
processes and writes its CPU time to ``reports/stick_cost.txt``. In its run
on commit 6b6e33a with the flop's present netlist and stick file (not yet
committed then) the four cells took 1.9, 6.5, 19.5 and 14.8 CPU seconds
(at_einvp_1, at_mux2i_1, at_mux4_2, at_dfxtp_ov_1) against the plan's 2
core-minutes for each, and all four wrote the committed stick files. The
first three took 2.9, 11.6 and 32.5 CPU seconds, with the same stick files,
in its run on commit 6712c9d, so this machine's speed differs from run to
run.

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
10 fF load and a 100 ps input ramp (10% to 90%). Every input is driven in two
ways: by the ramp itself, and by the kit's buf_1 (from the kit's own SPICE
netlist, the same for both cells) whose input takes the ramp, as a block
would drive the pin. The driven figures are the ones that count against the
kit. A delay is 50% of the pin to 50% of the output, the worst over the side
states that let the arc move the output. Supply charge is taken from VPWR
over one rise and one fall of the input, and driven, the buffer's own VPWR
counts too, because charging the pin and any charge that the cell shares
back onto it are the block's cost. A disable arc (TE falling) runs until Z
has moved 10% of VDD from the level it held, with 100 kOhm to the other
rail. The figures below are those of ``reports/kit_compare.txt``, written by
``make compare`` on the layouts of the commit that adds this text (the
netlists' hashes are in the report's header).

.. list-table::
   :header-rows: 1

   * - Arc, driven by buf_1
     - Kit (ps)
     - Ours (ps)
     - Ratio
   * - einvp_1 A to Z, fall / rise
     - 89.0 / 206.2
     - 85.5 / 198.7
     - 0.961 / 0.964
   * - einvp_1 TE to Z, rise / fall
     - 246.6 / 89.8
     - 235.0 / 88.1
     - 0.953 / 0.981
   * - einvp_1 TE to Z, 1z / 0z
     - 268.4 / 160.4
     - 251.4 / 164.3
     - 0.937 / 1.024
   * - mux2i_1 A0 to Y, fall / rise
     - 96.9 / 233.7
     - 98.1 / 231.1
     - 1.012 / 0.989
   * - mux2i_1 A1 to Y, fall / rise
     - 102.4 / 237.7
     - 98.0 / 231.1
     - 0.957 / 0.972
   * - mux2i_1 S to Y, fall / rise
     - 155.5 / 290.0
     - 154.5 / 291.8
     - 0.994 / 1.006
   * - mux4_2 A0 to X, rise / fall
     - 254.2 / 505.4
     - 245.6 / 322.6
     - 0.966 / 0.638
   * - mux4_2 S0 to X, rise / fall
     - 385.5 / 617.2
     - 303.9 / 365.5
     - 0.788 / 0.592
   * - mux4_2 S1 to X, rise / fall
     - 235.9 / 336.1
     - 226.2 / 276.2
     - 0.959 / 0.822

at_einvp_1 is at or below the kit in supply charge and on every arc but
one, its disable arc with Z leaving 0, which is 2.4% slower. at_mux2i_1 is at or below on
eight of ten arcs and on every charge. Its A0 fall is 1.2% slower and its S
rise 0.6% slower. The node between the A0 and s_b pull-downs carries 0.51
um2 of diffusion against the kit's 0.34, because the P row's breaks hold the
shared stripes apart, and s_b runs about 4.7 um of li1 from the inverter at
the left end to its gate at the right. at_mux4_2 is at or below the kit on
all 12 arcs (A1 to A3 lie within 0.01 of A0) and above it in every input's
charge, 1.08 to 1.16 times. Each figure above the kit's has its row in
``signoff/pending``, with its cause read from the extracted netlists.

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

at_mux4_2 is X = A[S1 S0] (``cells/netlists/mux.py``, 28 devices). Each
of A0 to A3 drives an inverter, so every input pin drives gates only, as in
the kit's cells. Transmission gates on S0 pick among the inverted inputs in
the lower half (lo and hi), gates on S1 pick between lo and hi in the upper
half (xb), and an output inverter of two fingers drives X. The lower half
holds the four input inverters, the S0 inverter and the S0 level, the upper
half the S1 inverter, the S1 level and the output inverter, so only lo and
hi cross the middle rail. ``tests/test_inputs_on_gates.py`` holds every
input pin of our schematics to gates and finds a planted diffusion input.

The widths of the input inverters and of the S0 gates were swept on the
schematic before drawing, driven by buf_1 against the kit's mux4_2 schematic
(``make mux4-sweep``). The table is ``reports/mux4_sweep.txt``, written by
that target on the schematic of the commit that adds this text. Ratios are
ours over the kit's, the delay the slowest arc's.

.. list-table::
   :header-rows: 1

   * - Input inverters (um)
     - S0 gates (um)
     - Slowest arc
     - Delay
     - A0 charge
     - S0 charge
     - S1 charge
   * - 0.65/1.0
     - 0.65/1.0
     - S0 to X rise
     - 0.918
     - 1.165
     - 1.257
     - 1.130
   * - 0.55/0.84
     - 0.65/1.0
     - A2 to X rise
     - 0.958
     - 1.144
     - 1.255
     - 1.129
   * - 0.42/0.64
     - 0.65/1.0
     - A3 to X rise
     - 1.028
     - 1.117
     - 1.253
     - 1.129
   * - 0.42/0.42
     - 0.65/1.0
     - A3 to X rise
     - 1.013
     - 1.102
     - 1.253
     - 1.129
   * - 0.65/1.0 (drawn)
     - 0.42/0.64 (drawn)
     - A3 to X rise
     - 0.970
     - 1.121
     - 1.134
     - 1.128
   * - 0.42/0.64
     - 0.42/0.64
     - A3 to X rise
     - 1.069
     - 1.075
     - 1.132
     - 1.127

No width makes both the delay and the charge the kit's or less, as the
review of the change expected (M-2). Narrow input inverters slow the A
arcs past the kit's, while narrow S0 gates cut the S0 charge without that
cost. The cell keeps its inverters at 0.65/1.0 um and its S0 gates at
0.42/0.64 um, and every other device at 0.65/1.0 um.

The contact row was counted by the stick step on the 28-device netlist before
the drawing was kept. The lower half holds nine columns with no diffusion
break (four input inverters, four S0 gates with their split pads, and the S0
inverter at the right end), and an li1 wall stands at every inverter output
and at lo and hi. That row sets the width at 16 sites, 40.04 um2, 1.78 times
the kit's mux4_2, which is what the review counted at the generator's mean
pitch (M-3). The upper half has room to spare. The select lines S0, s0_b,
S1 and s1_b, and xb, reach their pads over the walls in met1, 3.06 um2
besides the rails against the kit's 2.33 um2 (``python -m cellgen.met1``). Both stand in
``signoff/pending``, with the input charges (1.08 to 1.16 of the kit's).
These are the figures ``at_mux4_2.area_um2`` of ``signoff run
signoff/at_sc.toml`` on the layout of the commit that adds this text, where
the cell is clean in drc, lvs, pex, lef, original and abutment. Each half's
placements are solved once for all the widths that the step tries, and the
step writes the same stick file on 2 and on 8 cores.

The overlap flop
----------------

at_dfxtp_ov_1 is described with its window and sizing in
``doc/overlap.rst``. It is one row of 16 devices. Its N row holds the clock
inverter's NMOS with a 1.7 um gate, the M2 to M4 stack in two fingers of
0.65 um, M6 and M7 with 1.0 and 0.7 um gates, and the two output inverters'
NMOS, with one diffusion break. The five P devices fill less than half of
the P row. The ordering found the stack only through its series chains
(above), and the router needs met1 for CLK, D, QI and its complement,
because no placement routes in li1 alone. That is 1.49 um2 of met1 besides
the rails, against 1.27 um2 in the kit's dfxtp_1 (``python -m cellgen.met1
at_dfxtp_ov_1``). Its area is the figure ``at_dfxtp_ov_1.area_um2`` of the whole
signoff run on the layout of the commit that adds it, 1.19 times the kit's
dfxtp_1, and stands in ``signoff/pending``.

Open points
-----------

Pins are single li1 pads or the li1 of the output, narrower in x than the
0.5 um that two met1 track crossings at every placement phase need.
``tests/test_pin_access.py`` finds an OpenROAD access point on every pin at
all 17 phases in four orientations, but the pin rows stay in
``signoff/pending`` until the ``pins`` check and wider pins come.
