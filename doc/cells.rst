Our cells
=========

Our cells sit in the rows of sky130_fd_sc_hd and abut its cells. Each one is
drawn by our generator from an Hdl21 netlist, passes through Magic, and is
judged by ``signoff``. This page describes the row template as drawn, the cells
that exist so far, and how they compare with the kit's cells.

Row template
------------

The template values live in ``attest_rows/kit.py`` and ``cellgen/stick.py``.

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
   * - N diffusion
     - from y 0.235, so poly end caps keep 0.21 um from the mirrored row below
   * - P diffusion
     - up to y 2.485
   * - Devices
     - sky130_fd_pr__nfet_01v8 0.45 um and sky130_fd_pr__pfet_01v8_hvt 0.72 um, L = 0.15 um, one width per row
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

Between the two diffusions there is a channel with two rows of poly contacts,
``nrow`` and ``prow``. A gate whose P and N halves have the same net (a shared
gate) has one contact on either row. A split gate, whose halves have
different nets, has both, one above the other. The two rows set the channel
height. From the top of the N diffusion there are 0.19 um to the first poly
licon, 0.48 um between the two licon centres (so the two poly pads keep
0.21 um apart), and 0.235 um from the upper licon to the P diffusion, which
Magic's deck requires (licon.9 with psdm.5a). With the diffusions fixed at
y 0.235 and y 2.485, that leaves 1.175 um for both device widths, and we use
0.45 um N and 0.72 um P. The kit's einvp_1 uses 0.65 um and 1.0 um, so our
drive is lower (see below).

Routing runs on a grid of li1 and met1 nodes. Its x positions are the gates
and the contacted diffusions. Its y levels are the N diffusion contacts, the
two channel rows and the P diffusion contacts. The steps between gates and
contacts are:

.. list-table::
   :header-rows: 1

   * - Between
     - Step (um)
     - Set by
   * - a gate and a signal contact
     - 0.345
     - the contact's li1 may cross the channel, 0.17 um from the gate's li1 pad
   * - a gate and a rail contact
     - 0.24 (0.255 beside a split gate)
     - poly pads of the gates on either side, 0.21 um apart on one row
   * - two gates across an uncontacted node
     - 0.48 (0.51 beside a split gate)
     - the same poly pad spacing

Met1 is used where li1 cannot reach, and the router keeps the met1 node above
each lone input pad free, so that a router can drop a via on every pin. Among
the routings it finds, it keeps the one with the fewest met1 segments.
``tests/test_pin_access.py`` places each cell at all 17 site phases against
the met1 tracks, in all four orientations, and asks OpenROAD's
``pin_access`` for an access point on every signal pin.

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
     - 6.26
     - einvp_1 (6.26)
     - 1.00
   * - at_mux2i_1
     - Y = !(S ? A1 : A0)
     - 8
     - 10.01
     - mux2i_1 (10.01)
     - 1.00

The areas are the figures ``at_einvp_1.area_um2`` (6.256) and
``at_mux2i_1.area_um2`` (10.01) of the whole ``signoff run`` in the
clean-clone run of ``.ci/run`` on commit 7fa1ed0 that README.md times. Both cells put their enable devices on the rail side of each stack, and
the data device next to the output.

Delay
-----

Our narrower devices make both cells slower than the kit's. The figures below
are from the design-review run T-2 (ngspice at tt, 1.8 V, 25 C, 10 fF load,
a ramp of 100 ps from 10% to 90%, 50% points), on ``lib/*.spice`` against
the kit's netlists, both without wiring.

.. list-table::
   :header-rows: 1

   * - Arc
     - Kit (ps)
     - Ours (ps)
   * - einvp_1 A to Z, fall / rise
     - 90.1 / 204.1
     - 118.1 / 262.8
   * - einvp_1 TE to Z, fall / rise
     - 86.2 / 212.4
     - 113.5 / 268.4
   * - mux2i_1 A0 to Y, fall / rise
     - 101.1 / 212.7
     - 130.4 / 271.2
   * - mux2i_1 S to Y, fall / rise
     - 100.1 / 240.2
     - 128.9 / 296.9

One row of poly contacts, with the two halves of a split gate offset in x as
the kit draws them, would leave room for the kit's widths. That change is
recorded as T-2 in ``doc/design_review.rst`` and listed in ``signoff/pending``.

Open points
-----------

Pins are single li1 pads or strips on the routing grid, narrower than the
0.5 um that two met1 track crossings at every placement phase need. They are
listed in ``signoff/pending`` until the ``pins`` check and wider pins come.
Delay and energy against the kit's cells come with the Liberty files.
