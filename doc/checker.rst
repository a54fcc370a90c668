The checker
===========

``attest-rows`` checks a SKY130 standard-cell library before it goes to
OpenROAD. It is installed with the package (``pip install -e .`` in a clone,
or ``make venv``, which puts it in ``.venv/bin``) and takes a command and a
library::

    attest-rows grid lib/
    attest-rows lef lib/at_einvp_1
    attest-rows lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --json hd.json
    attest-rows grid $PDK_ROOT/sky130_fd_sc_hdll

``grid`` and ``lef`` are built. ``abut``, ``wells``, ``pins`` and ``report``
exist, exit 2 and say "not implemented yet", and each has a row in
``signoff/pending`` until it lands.

Libraries
---------

The checker reads a library folder in one of two shapes.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Shape
     - Files
     - Technology LEF
   * - ours
     - ``CELL.gds``, ``CELL.lef`` and ``CELL.spice`` side by side
     - sky130_fd_sc_hd's ``techlef/sky130_fd_sc_hd__nom.tlef`` under
       ``$PDK_ROOT/$PDK``
   * - the kit's
     - one GDS under ``gds/``, every ``lef/*.lef``, the schematics in
       ``cdl/*.cdl`` and ``spice/*.spice``
     - ``techlef/LIBRARY__nom.tlef``, or the only ``.tlef`` there, else
       sky130_fd_sc_hd's as above

A folder is taken as the kit's shape when it has ``gds/`` or ``lef/``. The
kit's cells are the macros of its cell LEF, so a GDS cell with no macro is
not checked on its own. ``LIBRARY/CELL`` (``lib/at_einvp_1``) checks one cell.
``--tech-lef FILE`` overrides the technology LEF. The one that was used is
always printed as the first ``note:`` line, with the reason where it is the
default. sky130_fd_sc_hdll is the case for that default: on this machine it
lies at ``$PDK_ROOT/sky130_fd_sc_hdll``, has no ``techlef/``, and its merged
LEF has no SITE definition and no MANUFACTURINGGRID, so it is read with sky130_fd_sc_hd's
(the same ``unithd`` site and 5 nm grid).

Output
------

Every finding is one line::

    CHECK RULE CELL LAYER SHAPE (x1, y1)-(x2, y2): message

for example::

    grid grid.vertex at_einvp_1 67/20 polygon (0.000, -0.085)-(2.300, 0.085): 1 of 4 vertices off the 0.005 um grid, the lowest at (0.001, -0.085)
    lef lef.size at_einvp_1 areaid.sc SIZE (0.000, 0.000)-(2.300, 2.720): SIZE 1.840 BY 2.720, the outline is 2.300 by 2.720

Coordinates are in um in the cell's own frame, with three decimals unless
the value needs more. A layer is a GDS layer/datatype in ``grid`` and a LEF
layer name in ``lef``, and ``-`` where the finding has none. Checks that
could not run follow as ``not run: CHECK SCOPE: reason`` lines, and the last
line counts both. ``--json FILE`` writes the same findings, the not-run list
and the exit status (``-`` writes it to stdout instead of the lines). Runs
that take over 3 s print progress to stderr, and ``--quiet`` stops it.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - Meaning
   * - 0
     - every check ran and found nothing
   * - 1
     - every check ran, and there are findings
   * - 2
     - a check could not run or an input could not be read. The findings of
       everything that could run are still printed.

An input that cannot be read stops only what needs it. A LEF with a bad
macro loses that macro only, because the reader resumes at the next
``MACRO``. A missing GDS stops the GDS half of each check for that cell, and
a missing technology LEF stops ``grid`` and the SITE rule of ``lef``. The
LEF reader knows every statement that a cell LEF may hold, and an unknown
one is an error of its macro, never skipped.

grid
----

``grid`` takes the manufacturing grid from the technology LEF and checks, in
integer database units, every vertex of every box, polygon (holes too) and
path (spine and outline) of each cell, with its sub-cells flattened into the
cell's frame, and every number of the cell's LEF macro: SIZE, ORIGIN,
FOREIGN, and each RECT and POLYGON of its pins and OBS. LEF numbers are
compared as written, in decimal, so 1.9705 is off a 0.005 grid. Text labels
carry no geometry and are not checked. One finding is given per shape, with
the number of vertices off the grid and the lowest of them.

lef
---

``lef`` holds each macro against the technology LEF, the schematic and the
GDS.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Rule
     - A finding when
   * - lef.class
     - CLASS is not CORE (any CORE subclass passes)
   * - lef.symmetry
     - SYMMETRY lacks X or Y, so the cell cannot be flipped in a row
   * - lef.site
     - SITE is not a site of the technology LEF, the height is not the
       site's height, or the width is not a whole number of sites
   * - lef.size
     - SIZE differs from the ``areaid.sc`` (81/4) outline of the GDS, the
       outline's lower left corner is not at the macro origin, or there is
       no outline
   * - lef.pin_missing, lef.pin_extra
     - a schematic port has no PIN, or a PIN is not a port
   * - lef.direction
     - a signal pin's DIRECTION differs from the schematic's ``*.PININFO``,
       or a supply pin is not INOUT
   * - lef.use
     - a signal pin is not SIGNAL or CLOCK, or a supply is not POWER
       (VPWR, VPB, KAPWR, LOWLVPWR, VPWRIN) or GROUND (VGND, VNB)
   * - lef.rail
     - no PIN has met1 across the whole cell at a row boundary, or the pin
       there has the wrong USE. Boundaries alternate GROUND, POWER, GROUND
       from y = 0, so a double-height cell has VGND on both outer rails.
   * - lef.pin_metal
     - part of a pin shape on li1 to met5 is not over that metal in the GDS
   * - lef.pin_net
     - a pin shape lies on metal whose net does not carry the pin's label,
       or whose net also carries another pin's label
   * - lef.obs
     - metal (li1 to met5) in the GDS is under neither a PIN nor OBS of its
       layer

Nets are traced with networkx over the merged polygons of li1 to met5. A cut
(mcon, via, via2 to via4) joins every polygon above and below that holds its
centre, and a label on a metal's ``.label`` or ``.pin`` datatype names the
polygon it sits on. Connections through poly or diffusion are not traced,
so an li1 island that reaches its pin only through a gate is a
``lef.pin_net`` finding. Well pins (VPB on nwell, VNB on pwell) are not
traced here; the wells command will hold them.

The kit's CDL marks every supply as an input (``VPWR:I``), so for a supply
the schematic's direction is not used, and the pin is held to INOUT, which
all 1,761 supply pins of ``sky130_fd_sc_hd.lef`` say.

Kit libraries
-------------

Both kit libraries are read to the end in the tests
(``tests/test_kit_reports.py``), which compare a fresh run with the
committed reports in ``reports/``. Each finding there is labelled true or
false by reading its cell's LEF and GDS record. The figures below are from
the runs that wrote those reports.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Library and command
     - Cells
     - Findings
     - What they are
   * - sky130_fd_sc_hd grid
     - 445
     - 1
     - a2111oi_1's VNB marker box on 122/16, 2 nm off the grid
   * - sky130_fd_sc_hd lef
     - 445
     - 26
     - 16 supply pins without DIRECTION in the ef fill and decap cells, three
       two-row level shifters with SITE unithd, a31oi_2's A1 island joined
       through poly, and the met1 rails and met5 strips of probe_p_8 and
       probec_p_8
   * - sky130_fd_sc_hdll grid
     - 332
     - 0
     -
   * - sky130_fd_sc_hdll lef
     - 332
     - 30
     - clkbuf_1 without PIN VNB and with VPB as a bare INPUT, 16 VGND and
       VPWR pins of the diode, probe and tapvgnd cells that say INPUT, four two-row muxb cells with SITE unithd, muxb8to1_4's
       outline 10 nm left of its macro, and the probe cells as in hd

All 57 findings were labelled true. In one timed run of each of the four on
the 8-core development machine (2026-12-20, the tree of the commit that added
this page), a check took 1.4 to 3.2 s and at most 170 MB on one library.

Damaged cases
-------------

Each damaged case is a short script in ``tests/cases/`` that damages a copy
of a freshly built cell of ours, and ``tests/test_checker.py`` runs the
checker on it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Script
     - Flagged by
   * - one vertex off grid, in the GDS that Magic wrote (DR-7)
     - ``off_grid_vertex.py`` (1 nm; 4 nm also flagged, 5 and 10 nm not)
     - ``grid``, rule grid.vertex
   * - a pin rectangle moved off its metal
     - ``lef_damage.py pin_off_metal``
     - ``lef``, rules lef.pin_metal and lef.pin_net
   * - SIZE one site short
     - ``lef_damage.py size_short``
     - ``lef``, rule lef.size
   * - a metal shape with no OBS over it
     - ``lef_damage.py bare_metal``
     - ``lef``, rule lef.obs

All four are flagged, so none is listed as a miss. Two of them are also
``[[fault]]`` entries in ``signoff/at_sc.toml``, each remaking only
at_einvp_1 in the copy: the off-grid vertex planted in ``lib/at_einvp_1.gds``
and caught by ``attest-rows grid lib/at_einvp_1``, and a patch
(``tests/faults/lef_writer_skips_li1_obs.patch``) that makes the LEF writer
leave li1 out of OBS, caught by ``attest-rows lef lib/at_einvp_1``.
