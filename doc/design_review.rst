Design review
=============

Each failing case that a review of the design finds gets one row in this
table. The row gives its severity, the fix or the reason for none, and the
test or run that covers it. Where nothing covers a row yet, the last column
names the issue that will add the cover. The DR rows come from the review of
the plan before any design work, and the R2 rows from the second review
(issue 12). The T rows come from one fresh reviewer of ordinary operation,
who read the row template as the first two cells drew it (gate pitch, device
widths and pins differ from the plan's table) and ran OpenROAD and ngspice on
them. The C rows come from one fresh reviewer of the same kind, who read the
change to a single row of poly contacts before it was built. The G rows were
found while building that channel. The M rows come from one fresh reviewer
of the same kind, who read the change that puts every input of at_mux4_2 on
a gate and ran schematic decks in ngspice where a case needed figures. The H
rows were found while building the characteriser, and the HR rows come from
one fresh reviewer of the same kind, who read the characteriser after it was
built and ran ngspice where a case needed figures. The B rows were found
while building the routed block, and the BR rows come from one fresh
reviewer of the same kind, who read the block after it was built and ran
OpenSTA, both of its checks and an Icarus testbench on its databases. The S
rows were found while bringing the stick step within its budget, from a
profile of the step in one process. The CR rows come from the plan's
review of the overlap flop across the kit's corners, and the CB rows were
found while building that corner sweep and the joint sizing. The FF rows
were found while characterising the cells at ff and checking the block's
hold there. Work that
changes the architecture is read by one fresh reviewer of the same kind
before it is built.

.. list-table::
   :header-rows: 1
   :widths: 7 8 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The kit's mux2i_1, read and written back by Magic with the kit's
       magicrc, came out with hvtp starting 0.235 um inside its side and
       nsdm and psdm 0.01 um short of both sides. Abutted copies then broke
       the 0.38 um implant spacing, side by side and across a mirrored row.
     - ``import.tcl`` sets ``gds maskhints yes`` before reading, which keeps
       the implants as drawn.
     - ``tests/test_magic_gds.py`` (implants span the full cell width in the
       Magic GDS), and signoff's abutment check in the whole signoff run in
       CI.
   * - DR-2
     - high
     - ORFS synthesis ends with ``check -assert``, which stops with
       "multiple conflicting drivers" when two einvp_1 cells drive one net.
       The block's tri-state bus would never reach floorplan.
     - The structural netlist goes in through ``SYNTH_NETLIST_FILES`` and
       Yosys does not run.
     - Not built yet. The block issue (7) adds the block run in CI.
   * - DR-3
     - high
     - The kit's sides hardly repeat (874 sides give 821 classes on
       sky130_fd_sc_hd), so all pairs in four flips come to about 670,000
       junctions. That is about 90 minutes and 20 GB in KLayout, or 4.6 hours
       in Magic, for hd alone.
     - ``abut`` decides every pair from side profiles and spacing
       arithmetic. Both DRC engines run only on our own cells (with each
       other and with every kit cell), on flagged pairs and on a committed
       list of kit pairs. The full kit-by-kit run is a make target outside
       CI, with its result in ``reports/``.
     - Not built yet. The abut issue (9) adds the kit-library report test and
       a timed run of the make target.
   * - DR-4
     - medium
     - With nwell drawn exactly to the cell edge, P diffusion 0.135 um from
       the side has only 0.135 um of enclosure against the 0.18 um rule
       (difftap.8) at a row end. sky130hd places no endcaps there.
     - Nwell runs 0.19 um past both sides, as in the kit's cells.
     - Signoff's drc check on each cell in CI. The routed block is checked
       once the block issue (7) builds it.
   * - DR-5
     - medium
     - Met1 tracks at 0.34 um pitch over 0.46 um sites give a cell 17 track
       phases. On the kit LEF, 845 of 1,707 li1 signal pins have two
       crossings at the origin but only 428 keep two at every phase
       (clkinv_1 pin A has none at 13 of the 17).
     - ``pins`` counts crossings at every phase in both flips and reports
       the worst. Our pins are drawn wide enough to pass at every phase.
     - Not built yet. The pins issue (8) adds the pins tests and the
       blocked-crossing case.
   * - DR-6
     - high
     - At TOV = TCL + 5 ps a two-flop chain does not race, because the
       receiving flop's V1 still needs about TC1 after its D moves. In a tt
       sketch TC1 was 31 ps and V1 fell only to 1.77 V with D 5 to 15 ps
       ahead of CLKB, so a planted race there could never show.
     - The race threshold is found by bisection and the planted race sits
       5 ps past it. TOV < TCL + TCOMB stays the conservative design rule,
       and a case at TC1 + 5 ps must capture.
     - Not built yet. The overlap study issue (10) adds it, and until then
       the spec rows planted_race and planted_capture_holds stand in
       ``signoff/pending``.
   * - DR-7
     - high
     - Magic snaps its input to the 5 nm grid. A vertex moved off grid in
       the generator is gone from the built GDS, and the grid fault could
       not be caught.
     - The off-grid vertex is planted in the built GDS, after Magic. The
       other damaged cases survive Magic (checked for the nwell notch).
     - The ``off_grid_vertex`` fault in ``signoff/at_sc.toml``, caught by
       ``attest-rows grid lib/at_einvp_1`` in the whole signoff run, and
       ``tests/test_checker.py`` (1 and 4 nm flagged, 5 and 10 nm not).
   * - DR-8
     - medium
     - The pending list refuses rows under which nothing fails, and a locked
       list would have had no room for checker misses.
     - The pending list is not locked. Each checker miss gets a row of its
       own, and a row is removed in the change that meets it.
     - ``signoff/pending`` is not locked, and CI prints it (``.ci/run``).
   * - DR-9
     - medium
     - OpenROAD has an open report of ``improve_placement`` failing with
       DPL-0400 on multi-height cells. A reviewer's small test with 8
       double-height cells passed.
     - The block keeps detailed-placement optimisation unless it fails, and
       then sets ``ENABLE_DPO = 0`` with that reason. A script fails the flow
       when a double-height cell starts on an odd row.
     - ``make rows``, which ``make test`` runs in CI (``doc/rows.rst``): 8
       at_mux4_2 among kit cells, no DPL-0400, none on an odd row.
       ``tests/test_rows.py`` shows that the script flags a planted odd-row
       instance. The block issue (7) adds the block run.
   * - DR-10
     - medium
     - The kit's sky130_fd_sc_hdll folder has no ``techlef/`` and its merged
       LEF has no SITE or grid. A checker that expects the hd folder shape
       exits 2 on it.
     - The cell LEF is found by glob and the technology LEF comes from
       ``--tech-lef`` (sky130_fd_sc_hd's by default). The report names the
       one used.
     - ``tests/test_kit_reports.py`` reads the hdll folder to the end with
       sky130_fd_sc_hd's technology LEF, and its report names that LEF.
   * - DR-11
     - medium
     - The LEF and Liberty writers wrote straight into the committed
       ``lib/``, so the ``rebuilt`` check compared each file with itself.
     - Writers write into ``build/views/`` and ``make views`` copies into
       ``lib/``. The ``rebuilt`` check compares the two.
     - Signoff's ``rebuilt`` check compares ``lib/*.lef`` with
       ``build/views/*.lef`` in CI.
   * - DR-12
     - high
     - CI did not fit in 60 minutes on 2 cores. Characterisation alone took
       64 core-minutes, and the plan's steps added up to about 65 minutes
       even with perfect sharing.
     - Budgets are kept in core-minutes. Transients use a 10 ps step (kit
       mux2i_1 delays moved by at most 0.36 ps and ran six times faster).
       The block uses the committed Liberty and runs alongside
       characterisation, and ``.ci/run`` is timed pinned to two cores.
     - The two-core timing of ``.ci/run`` is recorded in ``README.md``.
       The characterise step took 18.2 core-minutes for both corners in
       ``.ci/run`` on 8 cores (``doc/characterisation.rst``). The block is not built yet (issue 7).
   * - DR-13
     - high
     - In a schematic sketch a 1.0 um M2 to M4 stack fails capture with CLK
       edges of 45 ps or faster at tt (60 ps at ss), which the kit's clock
       buffers deliver. A 2.0 um stack races from 150 ps at tt. The inverter
       NMOS is already at the 0.42 um floor, so its width cannot lengthen
       TOV.
     - The stack is sized first (1.4 to 1.6 um held in the sketch) and TOV
       is set by the inverter NMOS length. The CLK slew range is stated at
       both ends and the block checks every flop's CLK slew in OpenSTA. The
       race margin goes into the hold constraint.
     - The spec rows overlap_capture, overlap_race and overlap_m67 in the
       whole signoff run, from ``benches/overlap`` at tt and ss over CLK
       slews of 20 to 300 ps (``doc/overlap.rst``). The stack is two fingers
       of 0.65 um and the inverter NMOS 1.6 um long. The Liberty's CLK
       index and ``max_transition`` come from the study's range, and its
       hold is no less than TOV (``tests/test_char.py``,
       ``tests/test_char_figures.py``). The block's slew check comes with
       issue 7.
   * - DR-14
     - medium
     - Five faults that each rebuild the whole library in a copy take about
       10 of the 15 minutes that the plan gave the whole signoff run.
     - Each fault's build remakes only the damaged cell, and the signoff
       budget is taken from a timed whole run.
     - The two checker faults of issue 3 remake only at_einvp_1 in the copy,
       and took 5 s together in the faults check of the whole signoff run.
       The wells and pins faults come with issue 8.
   * - DR-15
     - medium
     - Found while writing the plan. The kit's combined models have no bin
       for sky130_fd_pr__nfet_01v8 at W = 0.36 um, L = 0.15 um, and ngspice
       stops with "could not find a valid modelname".
     - Pull-downs stay at 0.42 um or wider, which the specification allows.
     - ``tests/test_model_bins.py`` (an ngspice ``.op`` on each schematic at
       tt, and a made-up nfet_01v8 at 0.36 um that must fail).
   * - R2-1
     - high
     - The overlap flop's dynamic Q node is its output pin. Routed coupling
       or charge sharing with a mux4 tree node can lose a stored 1 while CLK
       is low.
     - Two inverters inside the cell sit between the dynamic node and pin Q.
       Droop is measured on the internal node, and the window bounds and the
       area are derived again.
     - ``lib/at_dfxtp_ov_1.spice`` (mp8, mn8, mp9, mn9 between QI and Q),
       matched by signoff's lvs. The window bounds were derived again with
       QI as the second stage's load (``doc/overlap.rst``). Droop comes with
       issue 10.
   * - R2-2
     - high
     - A flop holding 1 dips its Q inside the next flop's capture window,
       which slows the V1 discharge of the next stage.
     - TC1 and the capture margin are measured with D driven by another
       extracted at_dfxtp_ov_1 at its lightest load, over the whole CLK slew
       range.
     - ``benches/overlap``: the flop under test captures 1 from an
       extracted at_dfxtp_ov_1 that holds 1, at every slew, and TC1 and the
       capture margin are taken at that edge.
   * - R2-3
     - high
     - The race and M6/M7 margins state no Q load. A 20 fF load hides a
       failure that shows at 3 fF.
     - Every overlap margin is measured at the lightest load allowed, which
       is one extracted D pin with no wire, or the smallest Liberty load if
       that is lower.
     - ``benches/overlap``: the Q of the flop under test drives one
       extracted D pin and nothing else. The Liberty's smallest load is
       held to it in issue 6.
   * - R2-4
     - high
     - Setup and hold bisection accepts data that reaches Q much later than
       the Liberty CLK-to-Q.
     - A setup or hold point also fails when its CLK-to-Q is more than 10%
       above the early-data CLK-to-Q at the same slew and load.
     - ``char.flop.captured``, with values just inside and past the band and
       the 10% in ``tests/test_char.py``, and signoff's arcs check of setup
       at one grid point in the whole signoff run.
   * - R2-5
     - high
     - ``make lib`` in CI copied fresh views over the committed ones before
       the ``rebuilt`` check ran, so a stale committed LEF or stick file
       could never fail.
     - Done. ``make lib`` writes only under ``build/`` (netlists to
       ``build/netlists``, sticks to ``build/sticks``, views to
       ``build/views``). The layout, which is not committed, goes to
       ``lib/CELL.mag`` and ``lib/CELL.gds`` and is drawn from the committed
       stick file. Only the developer command ``make views`` copies into
       committed folders, and ``.ci/run`` never calls it.
     - ``tests/test_committed.py`` (regenerated netlists and stick files
       equal the committed ones) and signoff's ``rebuilt`` check on
       ``lib/*.lef``, ``lib/*.spice`` and ``cells/sticks/*.stick``, both in
       CI. A committed LEF with one rail shortened failed ``rebuilt`` in a
       trial run.
   * - R2-6
     - medium
     - Stage 1 of ``abut`` compares shapes only when their y-intervals
       overlap. Two li1 corners 0.12 um apart on a diagonal pass against the
       0.17 um rule.
     - Stage 1 compares shapes whose y-intervals come within the rule
       distance, using the corner-to-corner distance where they do not
       overlap. A diagonal damaged case goes into ``tests/cases/``.
     - Not built yet. The abut issue (9) adds it, and until then
       ``attest-rows:r2:abut_diagonal`` stands in ``signoff/pending``.
   * - T-1
     - high
     - The stick router ran the s_b met1 strap of at_mux2i_1 along the lower
       contact row, over both lone input pads, so OpenROAD found no access
       point for A0 or A1 at any of 17 site phases in any orientation
       (DRT-0073). The block's first stage would never route.
     - The router keeps the met1 node above each lone pad free, and rejects
       a routing that leaves any signal pin without a met1 node clear of
       other met1. The pin label is placed on such a node.
     - ``tests/test_pin_access.py`` (OpenROAD ``pin_access`` at every phase
       and orientation), which fails on the earlier layout.
   * - T-2
     - medium
     - Two rows of poly contacts in the channel left 1.175 um for both
       device widths, so the first two cells drew N 0.45 um and P 0.72 um
       against the kit's 0.65 um and 1.0 um, and were 22 to 32% slower than
       the kit's cells at tt with 10 fF.
     - Done. The channel has one row of poly contacts, split gates are two
       stripes at their own x, and the cells use the kit's widths. On the
       extracted netlists, driven by buf_1, at_einvp_1 is 0.937 to 1.024 of
       the kit's delay (1.024 on its disable arc from 0) and at_mux2i_1 0.957
       to 1.012 (``reports/kit_compare.txt``).
     - ``tests/test_kit_compare.py`` runs the bench in CI and compares it
       with the committed report. The arcs of at_mux2i_1 still above the
       kit's stand in ``signoff/pending`` under ``attest-rows:compare``.
   * - T-3
     - medium
     - at_einvp_1 took 6 sites because a rail contact, whose li1 never
       enters the channel, kept the 0.345 um step of a signal contact.
     - Rail contacts sit 0.24 um from their gates (0.255 um beside a split
       gate), and the router keeps li1 of other nets and poly pads on one
       row apart. at_einvp_1 is now 5 sites, the kit's area.
     - signoff's drc, lvs and abutment checks on at_einvp_1 in CI, and the
       recorded goal ``area_ratio_at_einvp_1``.
   * - T-4
     - medium
     - At a 0.69 um contacted gate pitch a mux4 transmission-gate core
       (9 columns, at least 4 breaks) needs about 25 um2, more than the
       kit's whole mux4_2 (22.52 um2).
     - The split-gate offset of T-2 allows a 0.46 um contacted pitch, and
       the mux4 is sized after it.
     - Not built yet. The mux4 issue (4).
   * - T-5
     - medium
     - The stick step's search over every ordering of a row stops on a mux4
       core ("more than 20000 orderings of one row").
     - The mux4's transmission gates are ordered by repeating the P row in
       the N row (G-5). A row past the limit is searched again with its
       series chains kept whole, which orders the flop's N row.
     - ``tests/test_stick.py`` (a row of three stacks past a lowered limit
       is ordered by chains, and a row with no chain is still refused), and
       the stick step of at_dfxtp_ov_1 in CI.
   * - T-6
     - medium
     - The overlap flop has 3 P and 6 N devices, its M2 to M4 stack needs
       about 1.5 um, and its clock inverter needs a long gate, but the stick
       step refuses rows of unequal length and the drawing has one width per
       row and a 0.15 um gate.
     - Rows of unequal length, one width per column, and each gate drawn at
       its schematic length.
     - at_dfxtp_ov_1 in the whole signoff run (drc, lvs, pex, lef, original
       and abutment), with gates of 0.15, 0.85 and 1.6 um and widths of 0.42,
       0.65 and 1.0 um in one row.
   * - C-1
     - high
     - A split gate drawn as one column needs both pads on the one contact
       row, and poly spacing pushes them 0.84 um apart. at_mux2i_1 would need
       9 sites against the kit's 8.
     - The P and N halves are separate stripes, each row is placed on its
       own x positions, and the placement orders every stripe of both rows
       along the contact row, so pads share the row with the other row's
       stripes.
     - The whole signoff run in CI: at_einvp_1 takes 5 sites and
       at_mux2i_1 8 sites (both ratio 1.00), clean in drc, lvs and
       abutment.
   * - C-2
     - high
     - at_mux4_2's tree split over both halves must cross the middle VPWR
       rail, and the contact-row budget comes to 10 sites, 11% over the
       kit's area.
     - C-1's offset first, then crossings in li1 through a gap in the rail's
       li1 or in poly with a pad in each half, counted before drawing.
     - Open. The rail crossing is built in li1 (``tests/test_double.py``).
       at_mux4_2 came to 12 sites (30.03 um2, 1.33 times the kit's) in the
       whole signoff run, and its area stands in ``signoff/pending`` (G-5).
   * - C-3
     - medium
     - At a 0.36 um uncontacted pitch a gate with its own pad leaves 0.15 um
       to its neighbour, under the 0.21 um poly spacing.
     - The placement keeps poly of different components 0.21 um apart edge
       to edge, so stripes with one pad between them come to 0.42 um and
       with two pads to 0.48 um. It also keeps 0.25 um of diffusion past
       each gate, so no uncontacted pitch is under 0.40 um.
     - ``tests/test_stick.py`` and signoff's drc in CI for the first two
       cells. The flop's stack, clock inverter and M6, M7 were sized on its
       extracted layout (``make sizing``, ``reports/overlap_sizing.txt``).
   * - C-4
     - medium
     - npc touches the side in 427 of the kit's 437 hd cells, so a stage 1
       that allows only rails, wells and implants at a side would flag every
       cell drawn the kit's way, ours included.
     - npc is a template layer that may touch the side over any y range that
       covers the contact row. Our cells draw it across their full width at
       y 0.975 to 1.345.
     - Not built yet. The abut issue (9) adds stage 1.
   * - C-5
     - medium
     - With only the widths raised, the first two cells came to 0.97 to
       1.02 of the kit's delay, so "no larger on every arc" already failed.
     - The target stands, and an arc that stays above the kit's is a pending
       row with its figure.
     - ``reports/kit_compare.txt`` in CI, whose verdicts come from the
       figures driven by buf_1: one disable arc of at_einvp_1 (2.4%) and two
       arcs of at_mux2i_1 (0.6 and 1.2%) are above the kit's and stand in
       ``signoff/pending``. Every arc of at_mux4_2 is at or below.
   * - G-1
     - high
     - In at_mux2i_1, Y crosses the contact row between the two legs, and S
       and s_b are both wanted on either side of that crossing. With the
       fewest diffusion breaks and every contact at one height there was no
       li1-only routing, and a first version of the generator drew a met1
       strap for s_b over 7 sites.
     - Done. Ordering also takes trails with up to two more breaks where
       both rows then carry their gates in one order, and a diffusion
       contact may sit on either level of its row, so that a wire passes
       under a raised contact or over a lowered one. at_mux2i_1 now routes
       in li1 alone in 8 sites, as the kit's does.
     - The whole signoff run in CI (drc, lvs, lef, abutment of at_mux2i_1),
       and ``tests/test_stick.py``.
   * - G-2
     - low
     - ngspice stopped with "timestep too small" exactly at the stop time
       of a transient whose stop time was a whole number of maximum steps
       (kit einvp_1 at a 2 ps step).
     - The comparison bench runs half a step past its last measurement.
     - ``tests/test_kit_compare.py`` runs the bench in CI.
   * - G-3
     - medium
     - The kit's CDL gives every supply as an input (``VPWR:I``) while its
       LEF says INOUT, so a lef check that held each pin to the schematic's
       direction would flag every supply pin of both kit libraries.
     - ``attest-rows lef`` holds signal pins to the schematic and supply
       pins (VPWR, VGND, VPB, VNB, KAPWR, LOWLVPWR, VPWRIN) to INOUT.
     - ``tests/test_kit_reports.py``: the committed hd and hdll reports,
       whose 17 direction findings are labelled true by reading each LEF.
   * - G-4
     - medium
     - On this machine sky130_fd_sc_hdll lies at ``$PDK_ROOT/sky130_fd_sc_hdll``
       and not under ``sky130A/libs.ref``, with ``gds/``, ``lef/`` and
       ``cdl/`` but no ``techlef/`` or ``spice/``.
     - The checker takes any folder of the kit's shape, and falls back to
       sky130_fd_sc_hd's technology LEF with a note (DR-10).
     - ``tests/test_kit_reports.py`` reads the hdll folder to the end.
   * - G-5
     - high
     - at_mux4_2's transmission gates put an li1 wall from P to N contact at
       every input and at lo and hi, and the select lines must reach pads on
       both sides of those walls. Paired by gate, the rows reversed A0 and A1
       (their li1 would cross), and a placement that spaced only the contact
       row let one wall's contact stand 0.27 um from another net's pad, where
       no wire reaches the pad.
     - The ordering repeats the P row in the N row for transmission gates,
       the placement keeps walls and the pads beside them 0.34 um apart inside
       a half, the router keeps li1 off unrouted walls and takes the select
       lines over them in met1, each half is routed in its mirror image too,
       and the crossing places of each half's routings are offered to the
       other half. The cell is 12 sites, against the kit's 9 sites of double
       height.
     - The whole signoff run in CI (drc, lvs, pex, lef, original and
       abutment of at_mux4_2). The area is open in ``signoff/pending``.
       ``tests/test_double.py`` covers the pairing and the rail crossing.
   * - G-6
     - high
     - A route that leaves one contact at two levels (p and pt) with another
       net passing between them drew the contact's li1 at one level only, and
       Magic extracted lo and hi as two nets each (signoff's lvs on a first
       at_mux4_2 drawing). A second drawing failed li.5 at 6 licons, because
       a licon that had found no room was kept clear with a shape of its own
       net, which then counted as its enclosure but was never drawn. Two vias
       of one net could land 0.21 um apart, under the 0.19 um mcon spacing
       between their mcons, which no met1 check sees.
     - Done. Once a net's first path leaves a contact, the contact's other
       levels are no longer sources of that net, a licon kept clear is kept
       clear of other nets only, and the router and the final check keep the
       mcon spacing within a net (``kit.RULES["mcon.space"]``).
     - signoff's lvs and drc of at_mux4_2 in the whole signoff run;
       ``tests/test_committed.py`` holds the two single-height cells to their
       committed stick files.
   * - G-7
     - high
     - The first drawing of at_dfxtp_ov_1 (inverter NMOS 1.2 um long, M6 and
       M7 at 0.35 um, the first output inverter at 0.42 um) had TM6 + TM7
       below TC1 at every slew, by 30 ps at tt and 70 ps at ss, and a
       capture margin of 5 ps. QI drives only the output inverter, so it
       falls much faster than the output pin of the reference's circuit,
       and TC1 under the 10% CLK-to-Q rule is several times the time that V1
       takes to reach VDD/2.
     - M6 and M7 are drawn 0.85 um long, the first output inverter at full
       width, and the inverter NMOS 1.6 um long. The cell grew from 17 to 19
       sites.
     - The spec rows overlap_capture and overlap_m67 in the whole signoff
       run. ``make sizing`` shows the margins around the drawn point.
   * - G-8
     - medium
     - The stick steps of at_dfxtp_ov_1 and of the 28-device at_mux4_2 take
       about 17 and 18 core-minutes each, timed pinned to two cores (9
       minutes of wall time each), so the cells step is well past the 12
       core-minutes that the plan gives it. Most of the time goes to
       placements that do not route in li1 before met1 is offered.
     - Each half of at_mux4_2 is solved once for all the widths it tries.
       Placements that give the router the same input are routed once, the
       narrowest width first, licon places are remembered by neighbourhood,
       and the placement's solve and the router's path search are compiled
       with numba (rows S-1 to S-4). Every stick file stays the same, and
       each cell's step takes under 30 CPU seconds with two search
       processes.
     - ``reports/stick_cost.txt`` (``make stick-cost``), and the README's CI
       table from the run pinned to 2 cores.
   * - G-9
     - high
     - The router took a pin's own met1 as no obstacle when it placed the
       pin's label, but the LEF puts all of a cell's met1 under OBS. The
       19-site at_dfxtp_ov_1 labelled CLK on its own via, and OpenROAD found
       no access point for it at 19 placements (``tests/test_pin_access.py``).
       at_mux4_2 had S1 labelled the same way.
     - The pin spot keeps the met1 spacing from every met1 of the cell and is
       never on one of its vias. Only the labels of CLK and D (the flop) and
       S1 (the mux4) moved, and no wire.
     - ``tests/test_pin_access.py`` on the single-height cells, and
       ``tests/test_stick.py`` (a spot 0.425 um from its own met1 refused,
       0.43 um taken).
   * - M-1
     - high
     - The rule that every input drives gates only forbids at_dfxbn_ov_1,
       whose data enters on a source (overlap DFF reference, Section II.D).
       Its D pin then has the same two faults as the first at_mux4_2:
       setup, hold and TCOMB from an ideal ramp are optimistic, and its node
       shares charge back onto the driving Q.
     - at_dfxbn_ov_1 is the one named exception. Its D arcs, setup, hold and
       TCOMB are characterised with D driven by an extracted at_dfxtp_ov_1
       and by the kit's buf_1, and its datasheet names the driver.
     - Not built yet. The issue that draws at_dfxbn_ov_1 adds it, and until
       then its rows stand in ``signoff/pending``.
   * - M-2
     - medium
     - With every first-level device at 0.65/1.0 um the supply charge stays
       about 1.2 times the kit's on the A0 arc and 1.22 on S0, and narrower
       first-level devices trade that charge for delay.
     - The widths of the input inverters and of the S0 gates were swept on
       the schematic, driven by buf_1, before drawing (``make mux4-sweep``,
       ``doc/cells.rst``). The S0 gates are 0.42/0.64 um and the inverters
       0.65/1.0 um. What still misses the kit stays in ``signoff/pending``
       with its figure.
     - ``reports/mux4_sweep.txt``, and the driven figures of
       ``reports/kit_compare.txt`` with their pending rows.
   * - M-3
     - medium
     - The lower half's contact row grows from 12 to about 16 items (seven
       transmission-gate walls, the select pads and four input pads), 13
       sites at the 0.34 um wall spacing and more at the mean pitch. Each A
       pin becomes a pad between walls.
     - The contact row was counted by the stick step on the 28-device
       netlist before drawing, and the sites go into the area row. The pin
       width stays a pending row for the pins issue (DR-5).
     - at_mux4_2's area in the whole signoff run, and its row in
       ``signoff/pending``.
   * - M-4
     - medium
     - S0 to X and S1 to X were 1.14 and 1.16 of the kit's mux4_2 on the
       first at_mux4_2, and neither the bench nor the pending list had them.
     - at_mux4_2 joins ``benches/kit_compare`` for every arc in both drive
       modes, with a pending row for each driven figure above the kit's.
     - ``reports/kit_compare.txt`` and ``tests/test_kit_compare.py``.
   * - M-5
     - low
     - The stick search of the first at_mux4_2 took about 7 core-minutes,
       over the 2 core-minutes that the plan then gave all of ``make lib``.
     - The cells budget is 12 core-minutes, and each cell's stick step is
       timed with two search processes.
     - ``reports/stick_cost.txt``, and the README's CI table from the run
       pinned to 2 cores.
   * - H-1
     - high
     - The first input-pin energies pulsed each pin twice and counted the
       second pulse. A DC start also charges internal nodes that the first
       pulse leaves charged, so at_mux2i_1's A1 energy (rise plus fall) in
       state A0 and not S came out as -0.18 fJ where signoff's runs from DC
       give 2.1 fJ. From DC, char now gives 1.76 fJ.
     - Each edge of a combinational cell runs on its own from its DC point,
       for arcs and pins alike. Only the flop, whose stored state is no DC
       point, is still pulsed twice.
     - signoff's arcs check of energy in the whole signoff run, and
       ``tests/test_char_figures.py``.
   * - H-2
     - high
     - With both edges of an arc in one transient, the second started from
       the first one's end state. at_mux4_2's S1 to X rise at 50 ps and
       0.5 fF came out as 160.8 ps where a run from DC of its slowest side
       state gives 174 ps (7.6% short).
     - As H-1: every edge starts from its DC point.
     - signoff's arcs check of delays and slews in the whole signoff run.
   * - H-3
     - high
     - Leakage of the flop averaged over 0.5 ns of a held state came out at
       up to 250 nW at ss, where DC gives 81 pW. Stack nodes charge through
       subthreshold currents for tens of ns after each move.
     - Leakage is taken at DC in every state, and the flop's floating QI
       and V1 are held at their levels by sources of their own.
     - signoff's arcs check of leakage in the states that DC keeps, and
       ``tests/test_char_figures.py``.
   * - H-4
     - medium
     - Loading the combined section took 7 s of every 7.5 s process, and
       running every side state over the whole grid put at_mux4_2's S arcs
       at 300 s each. tt alone took 24.8 core-minutes against the plan's 20
       for both corners.
     - The decks load the section's MOSFET files only, which gave the same
       delay and energy to every printed digit, and arcs with more than two
       side states are screened at five grid points. Both corners took
       18.6 core-minutes then, and 18.2 in CI after the HR fixes.
     - ``doc/characterisation.rst`` (cost of the run), and signoff's arcs
       check, which simulates every side state, in the whole signoff run.
   * - H-5
     - medium
     - With hold no less than TOV, signoff's arcs check found the flop
       working 30% short of the table's hold (114.9 ps against 164.1 ps at
       CLK 100 ps, D 10 ps, tt), because the bisected hold is lower.
     - The hold carries the race margin as DR-13 asks, and the signoff
       configuration declares it in ``[models] differs.hold``, so signoff
       prints it and does not compare it.
     - ``tests/test_char_figures.py`` (the table against TOV and against
       the bisected threshold in a second simulation).
   * - HR-1
     - high
     - The flop's leakage held V1 at VDD in every state with CLK high. After
       a capture of 0 that follows a 1, QI's fall pulls the floating V1 down
       to 1.1 V at tt, and M5 then conducts against M6 and M7 (68.5 nA, or
       123 nW). The Liberty gave 0.024 nW for ``CLK&!D&!Q``.
     - Each floating node is held at the level that a 5 ns transient leaves
       it in that state, reached by a capture of the other value and then of
       its own (94 nW at tt now). The coupling itself is a weakness of the
       cell that no fix in this issue removes, and stands as
       ``attest-rows:miss:v1_coupling``.
     - ``tests/test_flop_nodes.py`` (QI low, and two strict expected
       failures for V1 and the supply current).
   * - HR-2
     - medium
     - The Verilog ``$setuphold`` took the greatest entries of the tables,
       0.581 and 0.673 ns (D at 1.5 ns), above the flop's own CLK-to-Q, so
       a simulator that runs timing checks flags every shift of a shift
       register.
     - The limits are the entries at the points nearest 0.1 ns of D and CLK
       slew, the greater of rise and fall (0.084 and 0.195 ns).
     - ``tests/test_verilog.py`` (the middle entries, with each table's
       greatest entry elsewhere, in both orders).
   * - HR-3
     - medium
     - Pin energy came from at most eight sampled states. at_mux4_2's S0 had
       ``when`` groups for 4 of its 16 holding states, so OpenSTA saw a
       quarter of its energy, and A0's shared table was 1.74 times the mean
       of its holding states.
     - The middle slew runs every holding state in one copy whose other
       inputs move between runs, and the ``when`` groups cover all of them.
       Capacitance stays on the sampled states, which came within 3.7% of
       every state's mean.
     - signoff's arcs check of energy in the whole signoff run, and
       ``tests/test_char_figures.py``.
   * - HR-4
     - medium
     - At ss the falling-D setup at D 0.25 ns was -13, 164 and 178 ps at CLK
       20, 100 and 300 ps, while bisection at 60 and 80 ps gave 141 and
       158 ps. Interpolation was 65 and 38 ps short, because a late capture
       of 0 sits near the 10% CLK-to-Q line over 170 ps of offsets.
     - Each row is bisected again at 60 and 200 ps, and the lower end of an
       interval is raised where interpolation falls below that figure.
     - ``tests/test_char.py`` (the raise in both orders and just past the
       middle), and ``tests/test_char_figures.py`` (the raised falling-D
       entry at tt against a second simulation).
   * - HR-5
     - medium
     - The overlap bench took TOV at a capture of 1. A race needs D to rise
       into a flop that captures 0, whose overlap is 31 to 44 ps longer at
       tt, so the race margin of 60.8 ps at tt stood on the shorter window.
     - The bench's race margin takes the longer overlap of a capture of 0
       and a capture of 1, which is also what the Liberty's hold carries.
       The race margin is now 16.9 ps at tt and 72.9 ps at ss, and at a
       stack of 2 x 0.80 um it would be lost at tt (``make sizing``).
     - ``tests/test_overlap.py`` (the race margin takes the longer overlap,
       in both orders), and the spec row overlap_race in the whole signoff
       run.
   * - HR-6
     - low
     - At ``max_capacitance`` the output transitions passed the 1.5 ns
       ``max_transition``: 1.60 ns at tt and up to 2.27 ns at ss.
     - ``max_capacitance`` is the load where the worst transition of the
       corner reaches 1.5 ns, so it differs between tt and ss.
     - ``tests/test_char.py`` (just past the limit, rows in both orders, and
       a cell too slow at the lightest load).
   * - B-1
     - high
     - With the platform's clock buffer list, clock-tree synthesis took
       clkbuf_4 for the leaves, each driving eight 12.6 fF CLK pins, and the
       flops' CLK rose in 0.36 ns, past the 0.3 ns ``max_transition`` of
       at_dfxtp_ov_1's CLK. The flow's repair left it.
     - ``CTS_BUF_LIST`` is clkbuf_8 alone; the CLK slews are now 130 to
       218 ps.
     - ``block/clk_slew.py`` in ``make block`` (after clock-tree synthesis
       and on the routed block), and ``tests/test_clk_slew.py`` (a copy with
       clkbuf_1 for the clock buffers is flagged).
   * - B-2
     - medium
     - Marking our instances dont-touch, so that no repair could resize
       them, stopped clock-tree synthesis: "ODB-0370 Attempt to disconnect
       term CLK of dont_touch instance".
     - Only the net ``bus`` is dont-touch (``block/keep.tcl``). That every at_
       instance is still there as drawn is reported by signoff's ``routed``
       check.
     - signoff's ``routed`` check in the whole signoff run.
   * - B-3
     - medium
     - The platform's ``rcx_patterns.rules`` is a relative link into
       sky130hs. A plain ``cp -r`` of the platform left it dangling, and the
       flow's final report stopped (RCX-0468).
     - Both ``make block`` and ``make rows`` copy the platform with
       ``cp -rL``.
     - the block run in CI.
   * - B-4
     - low
     - Timing-driven global placement removed the seven kit buffers that
       the netlist put on its inputs and on ``sout`` ("RSZ-0026 Removed 7
       buffers").
     - The netlist has no port buffers; ``block/at_block.sdc`` gives every
       input a kit buf_1 as its driver.
     - the block run in CI.
   * - B-5
     - medium
     - Hold repair put a dlygate4sd3_1 on each of the 15 links between
       stages. The Liberty hold of at_dfxtp_ov_1 is no less than TOV, and with
       0.1 ns of clock uncertainty a direct link misses hold by 20 ps
       (stage5 to stage6 on the routed block).
     - None: the hold carries the race margin by design (DR-13). The cost in
       a block is written in ``doc/block.rst``.
     - the flow's final report in the block run (no hold violation).
   * - B-6
     - low
     - On stage0's leaf net, ngspice's CLK slews are 25% (rise) and 15%
       (fall) faster than OpenSTA's. On a plain 120 fF load the extracted
       clkbuf_8 rises about 15% faster than the kit's Liberty gives, and the
       flop's CLK pin takes about 11.2 fF between 20% and 80% against its
       12.6 fF Liberty figure. So the check's lower end, 20 ps, is judged on
       a slew that may be slower than the real one.
     - None on this block, whose fastest CLK slew is 129.6 ps. A faster clock
       tree would need the lower end judged with that gap in mind.
     - ``tests/test_block_slew_sim.py`` (OpenSTA against ngspice at stage0,
       within 30%).
   * - BR-1
     - medium
     - The decode is one-hot only while ``drv`` is steady. With drv going
       from 01 to 00, drive0 drives from 1.29 ns (min) while drive1 lets go
       by 1.31 ns (max), and when both bits change the decode can pass
       through a third value. The netlist and the doc said exactly one
       driver at a time.
     - The netlist and ``doc/block.rst`` say one-hot while drv is steady and
       give the overlap. No break-before-make decode is built: the plan asks
       for a one-hot decode, and nothing in the block checks contention.
     - none; the STA figure is in ``doc/block.rst``.
   * - BR-2
     - medium
     - The CLK slew check passed on a SPEF that held only the bus net, and
       on a database and SPEF of different stages, with no wire on the clock
       nets.
     - With ``--spef`` the check reads OpenSTA's annotation report and exits
       2 when a driver with a load is unannotated.
     - ``tests/test_clk_slew.py`` (a SPEF cut down to ``bus``, and the
       report's parsing).
   * - BR-3
     - medium
     - The lower end of the CLK range is judged on OpenSTA's slew, which
       is 15 to 25% slower than ngspice's on the leaf net (B-6).
     - None on this block, whose fastest CLK slew is 129.6 ps; the gap is
       written in ``doc/block.rst``.
     - ``tests/test_block_slew_sim.py``.
   * - BR-4
     - low
     - A CLK table that named an undefined template was skipped, so its
       index did not count toward the range.
     - Such a table is an error, and the check exits 2.
     - ``tests/test_clk_slew.py``.
   * - BR-5
     - low
     - The garbled-Liberty test ran on a missing database, so it passed
       whether or not the Liberty error was caught.
     - It runs on the block's database and looks for the Liberty's name in
       the message.
     - ``tests/test_clk_slew.py``.
   * - BR-6
     - low
     - The check judged any non-zero number of flops, so a block that lost
       one would be judged on the rest.
     - ``--netlist block/at_block.v``: the database must hold as many flops
       as the netlist, or the check exits 2.
     - ``tests/test_clk_slew.py`` (a netlist with one flop more, and one with
       none).
   * - BR-7
     - low
     - The doc's cost came from a four-core run outside CI.
     - The doc names the CI runs' figures and their core counts.
     - the README's CI table.
   * - BR-8
     - low
     - The even-row check read the database after detailed placement only,
       and hold repair moved 49 cells after it.
     - ``make block`` runs it on ``6_final.odb`` as well.
     - the block run in CI.
   * - BR-9
     - low
     - ``block/config.mk`` said that the inputs were buffered in the netlist,
       and ``block/at_block.sdc`` named a file that does not exist.
     - Both comments are corrected.
     - none needed.
   * - BR-10
     - low
     - Nothing simulated the block's logic.
     - An Icarus testbench checks shifting, recirculation, every mux pick,
       the enables and the bus on the netlist and on the routed netlist.
     - ``tests/test_block_logic.py`` (with three damaged netlists that must
       fail).
   * - S-1
     - medium
     - 28 of at_dfxtp_ov_1's 60 placements differ only where a gate stands
       between its contacts, and give the router the same input, yet each
       was routed in li1 and again with met1. at_einvp_1 routed 22 six-site
       placements although a five-site one routes and sites rank first.
     - Placements are grouped by the router's whole input (contacts, pads,
       crossings, stripe positions, contact widths, ports), each group is
       routed once and each placement keeps its own diffusion in its score.
       Widths are routed narrowest first, and a wider one only when no
       narrower one routes.
     - ``tests/test_stick.py`` (the shuffled schematics),
       ``tests/test_committed.py`` and signoff's ``rebuilt`` check, which
       hold every stick file to the committed one.
   * - S-2
     - medium
     - A licon's place was tested against every li1 shape of the cell, and
       again for each net order and pad mode around an unchanged contact:
       54% of the flop's profiled time.
     - Only li1 within 0.5 um of the contact is read (the enclosure reaches
       0.165 um and the spacing 0.17 um), and the answer is remembered for
       that neighbourhood within one routing.
     - ``tests/test_search.py`` (a far change keeps the remembered answer, a
       near one is placed again, a wall at the spacing and 5 nm nearer).
   * - S-3
     - medium
     - The router's path search ran 73,086 times for the flop with 25.6
       million step tests in Python, and at_mux4_2's placement solved its
       difference constraints 640,000 times, each rebuilding its constant
       edges.
     - Both run in numba for plain x86-64, the search with the heap order of
       (cost, node, parent) tuples and the solve with the Python solve's
       edge order, on constant edges built once per ordering.
     - ``tests/test_search.py`` (every net of at_mux2i_1 and ties broken both
       ways against a Python search, steps at the spacing) and
       ``tests/test_place_fast.py`` (solves against the Python solve,
       conflicts, a tie at the tolerance, the grid snap).
   * - S-4
     - low
     - ``cellgen.stick`` opened the stick file before routing, so a cell that
       no placement routes left an empty stick file behind its error.
     - The file is written only after the whole cell is routed.
     - ``tests/test_search.py`` (a pull-down with its gate tied to VGND).
   * - CR-1
     - high
     - Straight ramps do not stand in for a real clock edge: at the same
       20-80% slew, CLK from a kit clkbuf_8 gave a longer TOV and a lower
       race margin than a ramp.
     - Every point of the corner sweep and every variant of the sizing runs
       with CLK from the kit's extracted clkbuf_8, loaded at each corner to
       the slew, as well as with a ramp. On the drawn cell the buffer's TOV
       was 3.5 to 28.6 ps longer (15.7 ps on average) and its race margin
       14.4 ps lower on average.
     - ``reports/overlap_corners.txt`` (``make overlap-corners``), and
       ``tests/test_overlap_corners.py`` (TOV and TCL behind clkbuf_8
       against a second simulation of one flop).
   * - CR-2
     - high
     - The tt Liberty's hold cannot carry what the hot corners lose, so the
       block's hold is timed where the race is least severe.
     - Every drawn cell is characterised at ff, 1.95 V and 100 C
       (``lib/at_sc_ff.lib``), and signoff judges it there. The block's
       hold is checked on its routed SPEF at tt and at ff, with the kit's
       ff_100C_1v95 Liberty for the kit's cells, and the flow repairs hold
       against both corners. Repaired at tt alone, all 15 direct links
       missed hold at ff (worst -60.1 ps); repaired at both, 15
       dlygate4sd3_1 hold them.
     - ``block/hold.py`` in ``make block``, ``tests/test_block_hold.py``
       (with a second simulation of a direct link at ff), and the whole
       signoff run at tt, ss and ff.
   * - CR-3
     - medium-high
     - The grid's worst point is not one point, it goes stale when the
       layout changes, and a TCL taken from a loaded chain ranks the points
       wrongly.
     - CI runs the bench and the chain again at the worst point of each of
       the three bounds in the committed report, with the bench's own TCL,
       and fails when the extracted netlist's sha256 differs from the
       report's.
     - ``tests/test_overlap_corners.py`` (the worst points, the sha256) and
       ``tests/test_overlap_corners_units.py`` (the worst point picked with
       unequal margins in both orders, a missing corner, a garbled figure).
   * - CR-4
     - medium
     - Moving M7 to the minimum length spends the bound that already fails,
       and adds CLK load through M6.
     - The lengths of M6 and M7 are free, each on its own, in the joint
       sizing, and each variant reports its CLK capacitance, V1's least
       level and the supply current in a capture of 0 after a 1. A longer
       M7 added race and M6, M7 margin and cost capture; M6 moved little.
     - ``reports/overlap_sizing.txt`` (``make sizing``).
   * - CR-5
     - medium
     - A full sweep of every variant would take hundreds of core-hours.
     - Variants are screened at the binding points of a full sweep of the
       present drawing (58 points), and only the drawn variant runs the
       whole grid (240 core-minutes on 8 cores). CI runs three points.
     - The cost lines of ``reports/overlap_corners.txt`` and
       ``reports/overlap_sizing.txt``, and the README's CI table.
   * - CB-1
     - high
     - No variant holds all three bounds at every point, over 20 to 300 ps
       or over 20 to 160 ps: capture binds at fs and 1.60 V, race at the
       hot, high-supply corners behind a slow buffered edge. Above 160 ps
       the first drawing raced through at 19 points.
     - The CLK range is narrowed to 20 to 160 ps, where the chain captures
       every bit at all 270 points; the Liberty, the bench and the block's
       slew check follow, and the block's clock tree takes clkbuf_16. The
       variant must also hold the locked spec rows at tt and ss. The
       margins that stay at or below zero (capture at 32 points, race at
       4) are a listed miss.
     - ``tests/test_overlap_corners.py`` (expected failures,
       ``attest-rows:miss:overlap_corners``) and
       ``reports/overlap_sizing_race300.txt`` (every variant fails at
       300 ps).
   * - CB-2
     - medium
     - A stack wider than two fingers of 0.65 um needs a third finger, and
       the generator's stick step gives up on that row (more than 20000
       orderings), so the widest-stack variants have no layout.
     - Such variants are reported as not drawn and never chosen.
     - ``reports/overlap_sizing.txt`` (the rows marked not drawn).
   * - CB-3
     - medium
     - clkbuf_8's load was chosen from its slew at the first edge, and by
       the edge that the bench times the flops' CLK pins loaded it more:
       166 ps where 160 ps was asked for. One such point stopped a
       30-minute sweep, and the sweep lost every other point with it.
     - The run moves the load by the difference over the load deck's slope,
       up to three times, until the slew is within 3%. Every point runs and
       every failing point is named; ``--reuse`` takes up a sweep that was
       cut short from its unchanged decks' logs.
     - ``tests/test_overlap_corners_units.py`` (the load's choice and
       slope), and the sweep's run.
   * - CB-4
     - low
     - With a 160 ps ramp, V1's least level and the supply current were
       read up to 0.1 ns before CLK's midpoint, inside its falling edge:
       the current came out at 1 uA where the held state draws 60 nA.
     - Both are read before CLK begins to fall.
     - ``tests/test_overlap_corners.py`` (V1's dip and the current against
       a second simulation).
   * - CB-5
     - high
     - The variant with the greatest least margin over the binding points,
       the inverter NMOS at 1.4 um, had a capture margin of -3.0 ps at ss,
       100 C, 1.60 V and 20 ps once drawn, so the locked spec row
       overlap_capture would fail at one of signoff's two corners.
     - The sizing runs every variant at signoff's corners over the bench's
       slews, and draws only a variant that holds all three bounds there.
       The drawn 1.45 um holds 0.93 ps of capture margin at ss.
     - ``tests/test_overlap_sizing.py`` (a better variant below the floor
       is passed over, at 0.01, 0, -0.01 ps and a failed flop) and
       signoff's spec rows in the whole signoff run.
   * - FF-1
     - high
     - An arc's energy took the supply current over the last 0.1 ns of its
       window as leakage, but inner nodes still draw current once the
       output has settled. At ff at_mux4_2's unselected paths drew 31 uA at
       the end of a 0.32 ns window, and A0's energy into X came out at
       49 fJ where signoff's ngspice run and a 3 ns window of our own gave
       80 fJ. At tt the same point's fall energy was 3.2 fJ against 31 fJ;
       signoff's check at tt took the arc from A2, whose sum was 49.3 fJ
       against 58.6 fJ, inside its factor of 1.35.
     - Energy runs over the window and a 1 ns tail, with the leakage read
       at the tail's end; where the current above it halfway through the
       tail moves more than 5% of the edge's charge over the tail's second
       half, the window and the tail double, up to three times. The tables
       of every corner changed with it.
     - ``tests/test_char.py`` (the leakage over window and tail, and the
       quiet rule just inside and past its bound in both signs), and
       signoff's ``arcs`` check at tt, ss and ff.
   * - FF-2
     - high
     - A flop state whose floating node DC would move was taken with the
       node held where a transient leaves it 5 ns after the state is set.
       At ff, with CLK high and D and Q at 1, that gave 670 pW, while the DC
       point, where Q holds and V1 has drifted up, draws 5.49 uW: the
       figure of a clock that stops high. Four states at tt moved from pW to
       21 to 256 nW the same way.
     - Where DC with every node free still holds Q, the DC point is the
       state's leakage; the held node stands only where DC loses Q.
     - signoff's ``arcs`` check (leakage states) at tt, ss and ff.
   * - FF-3
     - medium
     - The CLK slew check ran at tt only, and at ff the clock edges are
       faster, nearer the range's lower end of 20 ps.
     - ``block/clk_slew.py`` takes the kit's Liberty of the corner
       (``--kit-liberty``), and ``make block`` runs it on the routed block
       at ff too: 79.4 to 101.7 ps.
     - ``make block``.
   * - FF-4
     - low
     - A pin's own energy also takes the supply current at its window's end
       as leakage. In the states where the output holds, at_mux4_2's A0 at
       ff drew 5 to 17 nA there against about 1 nA of leakage, which moves
       its energy by at most 0.02 fJ of 0.8 to 9 fJ.
     - None: the error is below 3% of the smallest figure. The pin's
       capacitance runs, where the output switches and 6.4 uA still flow at
       the window's end, give only charge, not energy.
     - signoff's ``arcs`` check (pin energy) at tt, ss and ff.
   * - FF-5
     - low
     - signoff's ``arcs`` check at ss compares at_mux4_2's mean S0 energy
       into X, 62.3 fJ at 10 ps and 0.5 fF, with 81.95 fJ from its own run
       (a 2.4 ns window and a 119 ps maximum step), a ratio of 1.32 against
       its bound of 1.35. Sixteen runs of our own, one for each side state,
       with 5 ns windows and a 2 ps step, give a mean of 62.5 fJ and at most
       73.4 fJ.
     - None in the cell: our figure agrees with the fine-step runs. The item
       passes, and a change that moves it past 1.35 would fail signoff's
       check and bring the comparison back.
     - signoff's ``arcs`` check at ss.
   * - RC-1
     - high
     - At ff behind clkbuf_8, eight flops raced where OpenSTA passed: a
       capture of 0 after 1 left QI above 0 V.
     - M6 at QI, M7 at the rail; window resized.
     - Spec row ``race_chain``; ``make race``.
   * - HH-1
     - medium
     - At ff, D rising at 1.5 ns after leaving in the high phase, as a Q
       does, left CLK-to-Q 1.37 times the far edge's at the Liberty's hold.
     - Hold bisected over three D histories; CLK-to-Q at 1 ps steps.
     - Spec rows ``hold_history``, ``clkq_fine_step``.
