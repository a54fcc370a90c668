The block
=========

``make block`` routes a small design that uses every row cell we have drawn,
with ORFS on a copy of the sky130hd platform under ``build/block/``, and
checks it on the way. signoff's ``routed`` check then judges the routed GDS:
that the block holds every drawn cell as it is now drawn, and that its GDS
passes DRC (Magic and the kit's KLayout deck) and LVS.

.. image:: block.png
   :width: 400
   :alt: the routed block, drawn by KLayout

``doc/block.png`` is drawn by ``make block-picture`` (``block/picture.py``
in ``klayout -zz``, with the platform's layer properties) from the routed
GDS of the run named below.

The design
----------

``block/at_block.v`` is a structural netlist:

- a 16-stage shift register of at_dfxtp_ov_1;
- its first stage fed through at_mux2i_1, which picks the serial input
  ``sin`` or, with ``recirc`` high, the last stage; a kit inv_1 after it
  restores the sense, because at_mux2i_1 inverts;
- four at_mux4_2, mux k passing stage 4k + ``pick``;
- four at_einvp_1 driving one tri-state net, ``bus``, straight to its port;
- a one-hot decode of ``drv`` in kit cells (nor2_1, two and2b_1, and2_1),
  so that while ``drv`` is steady exactly one driver is enabled and the bus
  never floats.

The decode is not break-before-make. While ``drv`` changes, one driver may
start before another has let go, and when both bits change the decode can
pass through a third value. OpenSTA on the routed block, with drv going
from 01 to 00 at tt, gives drive0 driving from 1.29 ns (min) while drive1
lets go by 1.31 ns (max): about 20 ps in which two drivers can fight.
Nothing in the block checks for such contention.

The ports drive the cells directly. ``block/at_block.sdc`` gives every input
a kit buf_1 as its driver and every output 5 fF, with a 5 ns clock, 1 ns of
outside delay on each side and 0.1 ns of clock uncertainty.

.. list-table::
   :header-rows: 1

   * - Cell
     - In the netlist
     - Routed
   * - at_dfxtp_ov_1
     - 16
     - 16
   * - at_mux4_2 (double height)
     - 4
     - 4
   * - at_einvp_1
     - 4
     - 4
   * - at_mux2i_1
     - 1
     - 1
   * - kit logic (inv_1, nor2_1, and2b_1, and2_1)
     - 5
     - 5
   * - kit clock tree: clkbuf_16, and a clkinv_8 that CTS adds as a dummy
       load
     -
     - 3 and 1
   * - kit hold buffers: dlygate4sd3_1
     -
     - 15
   * - kit taps: tapvpwrvgnd_1
     -
     - 15

The flow
--------

The netlist goes in through ``SYNTH_NETLIST_FILES``, so Yosys only copies it:
its ``check -assert`` stops on the tri-state bus with "multiple conflicting
drivers" (DR-2). The flow reads our committed LEF (``lib/CELL.lef``), the
GDS that Magic writes (``lib/CELL.gds``), and the committed Liberty of two
corners: tt (``lib/at_sc_tt.lib`` with the platform's tt Liberty) and ff
(``lib/at_sc_ff.lib`` with the kit's ``sky130_fd_sc_hd__ff_100C_1v95.lib``,
read where it lies under ``$PDK_ROOT``). Because it uses the committed
Liberty, it runs alongside the characteriser: ``.ci/run`` starts
``make -j3 liberty block``, and signoff's ``rebuilt`` check holds the
committed Liberty to the new one (DR-12).

.. list-table::
   :header-rows: 1

   * - Setting (``block/config.mk``)
     - Value, and why
   * - ``ADDITIONAL_SITES``
     - ``unithddbl``, the rows of at_mux4_2
   * - ``CORE_UTILIZATION`` / ``PLACE_DENSITY``
     - 40 / 0.65
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/keep.tcl`` marks the net ``bus`` dont-touch before the flow's
       first repair, so no buffer is put on the tri-state net
   * - ``DONT_BUFFER_PORTS``
     - 1: the ports are the block's edge, and ``bus`` must reach its port
       unbuffered
   * - ``CTS_BUF_LIST``
     - ``sky130_fd_sc_hd__clkbuf_16``. Each of the tree's two leaves drives
       eight CLK pins of 12.7 fF. With the platform's list the leaves were
       clkbuf_4 and CLK rose in 0.36 ns; with clkbuf_8 in up to 0.20 ns,
       past the 0.16 ns ``max_transition`` of at_dfxtp_ov_1's CLK. A
       cluster size of 4 or a cluster diameter of 15 um (``CTS_CLUSTER_SIZE``,
       ``CTS_CLUSTER_DIAMETER``, ``-sink_buffer_max_cap_derate`` 0.4) left
       clkbuf_8's tree at two leaves of eight.
   * - ``ENABLE_DPO``
     - 1, the ORFS default: the block does not meet DPL-0400 (DR-9).
   * - ``CORNERS``, ``TT_LIB_FILES``, ``FF_LIB_FILES``
     - ``tt ff``: OpenSTA in every OpenROAD step times both corners, so the
       flow's setup and hold repair works against both. at_dfxtp_ov_1's
       hold is longest against its CLK-to-Q at ff (see Hold buffers).

The platform copy is made with ``cp -rL``. The platform's
``rcx_patterns.rules`` is a relative link to sky130hs, and a plain copy
left it dangling, so the final report stopped (RCX-0468).

Two things in the flow were tried and dropped:

- Marking our instances dont-touch as well as the bus stopped clock-tree
  synthesis ("ODB-0370 Attempt to disconnect term CLK of dont_touch
  instance"). Only the bus net is kept. That the routed block still holds
  every at_ instance as drawn is what signoff's ``routed`` check reports.
- The netlist first buffered every input and ``sout`` with a kit buf_2.
  Timing-driven global placement removed all seven ("RSZ-0026 Removed 7
  buffers"), so the netlist no longer has them and the SDC names the
  driver instead.

The checks in the run
---------------------

After detailed placement, ``block/rows/check_rows.py`` (``doc/rows.rst``)
reads ``3_5_place_dp.odb`` and fails if a double-height instance does not
start on an even row. It reads the routed ``6_final.odb`` again, because
hold repair moves cells after detailed placement.

After clock-tree synthesis, and again on the routed block at tt and at ff,
``block/clk_slew.py`` runs OpenSTA and fails if any at_dfxtp_ov_1 sees a CLK
slew outside the range that its Liberty states (DR-13):

- The upper end is the CLK pin's ``max_transition``. The lower end is the
  first CLK slew index of the cell's CLK-related tables (the CLK-to-Q
  tables, the setup and hold tables' related-pin axis, and the internal
  power on CLK), the greatest of them. A table that ends below
  ``max_transition`` leaves the range undecided. For ``lib/at_sc_tt.lib``
  the range is 20 to 160 ps, the overlap study's.
- OpenSTA reads the database, the kit's Liberty of the corner with ours
  (the platform's tt Liberty by default, the kit's ff_100C_1v95 with
  ``--kit-liberty``), and the stage's SDC, with the clocks propagated. After clock-tree synthesis the
  parasitics are estimated from placement with the platform's
  ``setRC.tcl``. On the routed block they are read from ``6_final.spef``,
  and OpenSTA's annotation report must leave no driver with a load
  unannotated (the dummy load that clock-tree synthesis adds drives
  nothing).
- The database must hold as many instances of at_dfxtp_ov_1 as
  ``block/at_block.v`` (``--netlist``), so a flop that the flow lost is not
  left out of the judgement.
- Every instance's fastest and slowest rising and falling CLK slew is
  judged. The check exits 0 when all lie in the range, 1 on findings, and
  2 when it cannot decide: an unreadable Liberty, database or SDC, a
  Liberty table that names no defined template, fewer or more instances
  than the netlist's, a SPEF that leaves a loaded net unannotated, a slew
  that OpenSTA does not give, an error from OpenROAD, or a line of its
  output that it does not understand.

At ff the CLK edges are faster, so the lower end is checked there too.

``tests/test_clk_slew.py`` holds its tests:

- the range of the committed Liberty, and a raised first index, put in
  either the first or the last CLK table;
- a table that ends below ``max_transition``, a missing
  ``max_transition``, a table of an undefined template, another cell or a
  data pin, and a garbled Liberty;
- a slew just past each end;
- the fastest and the slowest pin, in both orders;
- ten kinds of garbled OpenSTA output;
- the annotation report: an unloaded driver passes, and a report cut
  short, miscounted, with a loaded driver or with an unread line does not;
- OpenSTA on the block's database after clock-tree synthesis, and on the
  routed block with its SPEF, which pass;
- the routed block with a SPEF cut down to the net ``bus``, and netlists
  with one flop more or none, each exit 2;
- a copy of that database with its clock buffers swapped for clkbuf_1,
  flagged above 160 ps;
- a copy of the Liberty whose CLK axes start at 150 ps, flagged below;
- a missing database, a text file as the database, a missing SPEF, and no
  openroad on PATH, each exit 2.

``tests/test_block_slew_sim.py`` compares the CLK slew that the check
reports for stage0 with an ngspice run of its leaf net: the extracted
clkbuf_16 driving the extracted flops and the net's estimated wire
capacitance as one capacitor, from a ramp of OpenSTA's input slew. The test
holds them within 30%, which catches a factor of 2, and it was set on
clkbuf_8 leaves, where OpenSTA gave 209.7 ps rise and 129.5 ps fall and
ngspice 157.9 and 109.5 ps: about 15 points of the rise came from the kit's
Liberty for clkbuf_8, and the rest from the flop's CLK pin, which takes
less charge between 20% and 80% than its Liberty figure. With clkbuf_16
leaves OpenSTA gives 128.8 ps rise and 86.7 ps fall, and ngspice 84.9 and
64.0 ps: OpenSTA's rise is 52% above ngspice's. The rise and the swapped-edge case are expected
failures with their row in ``signoff/pending``
(``attest-rows:miss:block_slew_sim``). OpenSTA is the slower, so the upper
end of the range is judged on a slew above the simulated one, and the lower
end on one that may be slower than the real one. On this block the fastest
slew is 85.0 ps, far from 20 ps (B-6, BR-3).

Logic
-----

``tests/test_block_logic.py`` runs ``tests/cases/at_block_tb.v`` in Icarus
Verilog on ``block/at_block.v`` and on the routed ``6_final.v``, with our
cells' Verilog models and the kit's functional models. It shifts random
serial data in for 24 cycles and recirculates it for 24, and in each of the
last 32 cycles it checks all 16 stages, ``sout``, and for each of the 16
values of ``drv`` and ``pick`` that one enable is high and that ``bus`` is
the inverse of the picked stage: 544 checks. Three damaged copies of the
netlist (an enable decoded from the wrong bits, a stage skipped, a mux
input moved) must each fail it.

Hold buffers
------------

The Liberty hold of at_dfxtp_ov_1 is no less than its overlap TOV, so that
it carries the race margin (DR-13). TOV is longest against the flop's
CLK-to-Q where the supply is high and the die hot, so the block's hold is
checked at tt and at ff, 1.95 V and 100 C, on the routed SPEF, and the flow
repairs hold against both corners (``CORNERS``).

``block/hold.py`` runs OpenSTA on the routed database with the kit's and
our Liberty of one corner, the final SDC with the clocks propagated and the
routed SPEF, whose annotation report must leave no loaded driver
unannotated. It lists the worst hold path to every endpoint and the clock's
worst hold skew, and fails on any hold slack below 0. With ``--netlist``
every at_dfxtp_ov_1 of ``block/at_block.v`` must have a hold check on D. It
exits 0 when every slack is at least 0, 1 on findings, and 2 when it cannot
decide: a missing file, one that OpenSTA cannot read, a SPEF that leaves a
loaded net unannotated, a flop without a hold check, a slack that is not a
number, an error from OpenROAD, or a line of output that it does not
understand. ``make block`` runs it at both corners and writes
``build/block/hold_tt.txt`` and ``hold_ff.txt``, and ``build/block/cost.txt``
counts the hold gates in the routed netlist.

.. list-table::
   :header-rows: 1

   * - Hold repair against
     - Hold gates
     - Worst hold slack at tt
     - Worst hold slack at ff
   * - tt alone
     - 0
     - 27.0 ps, stage7 to stage8
     - -41.0 ps, stage7 to stage8; 15 of the 15 direct links below 0
   * - tt and ff
     - 15 dlygate4sd3_1, one on each direct link
     - 301.8 ps, stage15 to stage0
     - 174.9 ps, stage15 to stage0

The first row is ``block/hold.py`` on the block that the flow routed with
the tt Liberty alone (the flow of ``make block`` with ``CORNERS=tt``, on
the layout and Liberty of commit e60e5f2); the second is the same check on
the block routed with ``CORNERS = tt ff`` (``make block`` on the same
layout and the Liberty whose holds take the worst D history). At ff the flop's hold at the block's 105.6 ps CLK slew
is 0.182 ns and its CLK-to-Q into one D pin 0.211 ns, so a direct link
keeps 28 ps before the SDC's 0.1 ns of uncertainty and the skew; at tt its
hold is 0.21 ns against a 0.30 ns CLK-to-Q rise.
Each hold gate is 10.01 um2, so the race margin of the overlap flop costs
this block 150 um2, 17% of its 865 um2 of cells after clock-tree synthesis.
A register of kit flops was not routed to compare.

``tests/test_block_hold.py`` holds the hold check's tests:

- a slack of 0, just above and just below it;
- the worst slack with two endpoints in both orders, and one endpoint given
  twice in both orders, which keeps its least slack;
- the clock skew report, whose target latency OpenSTA prints negated;
- sixteen kinds of garbled OpenSTA output, among them a slack that is not a
  number or not finite, a count that does not match, a skew report cut
  short, an annotation report cut short and a loaded unannotated driver;
- a netlist flop without a hold check, and an unreadable netlist;
- the routed block at tt and at ff, which pass;
- a missing ff Liberty of ours, the kit's ff Liberty alone, a SPEF of
  garbage and an empty SPEF, and no openroad on PATH, each exit 2;
- a copy of our ff Liberty with every hold of at_dfxtp_ov_1 1 ns longer,
  which gives 16 findings;
- the second simulation of the ff hold: two extracted at_dfxtp_ov_1 linked
  directly, with a third as the load, at ff, 1.95 V and 100 C, CLK a ramp of
  the slowest ff CLK slew that OpenSTA gives at the capturing pin of the
  block's worst hold skew, and the capturing flop's CLK that skew later. The
  capturing flop's overlap in the link (its greatest over eight edges) must
  be the Liberty's hold within 10%, and the launching flop's least CLK-to-Q
  the Liberty's within 10%; the link must shift every bit at the block's
  skew and with the Liberty's whole margin (CLK-to-Q less hold) added to
  that skew, where OpenSTA's slack without the uncertainty is minus the
  block's skew, and must race
  through with the skew at the Liberty's CLK-to-Q. On the block of the
  commit that adds this text, at 0.8 ps of skew and a 105.3 ps CLK, the
  overlap was 148.3 to 182.9 ps against a 182.3 ps hold, the CLK-to-Q
  210.4 ps against 210.6 ps; the link shifted every bit with 0.8 and
  29.1 ps of skew, and raced at three of the eight edges with 210.6 ps.

The run
-------

The 8-core CI run of commit 44c0106 (``bash .ci/run`` on a clean clone,
README), where ``make block`` ran beside the characteriser:

- ORFS took 77 s of wall time and 2.7 core-minutes, against the plan's
  budget of 8 (``build/block/cost.txt``), and put in 15 hold gates;
- the even-row check: 4 double-height instances, 0 findings, 14 row edges
  showing the expected rail, after detailed placement and on the routed
  block;
- the CLK slew check after clock-tree synthesis: 16 pins, 90.0 to
  136.8 ps, 0 findings; on the routed block with its SPEF, 89.7 to
  136.1 ps at tt and 82.9 to 105.6 ps at ff, 0 findings;
- the hold check on the routed block with its SPEF: 18 hold checks, 16 of
  them on at_dfxtp_ov_1/D, worst slack 301.8 ps at tt and 174.9 ps at ff
  (stage15 to stage0), 0 findings; the worst hold skew 0.7 ps at tt and
  0.8 ps at ff (stage0 to stage1);
- the flow's final report: no setup or hold violation, worst setup slack
  1.82 ns at 5 ns, no slew, capacitance or fanout violation, and 0 antenna
  violations;
- signoff's ``routed`` check: the block uses at_dfxtp_ov_1, at_einvp_1,
  at_mux2i_1 and at_mux4_2 as now drawn, LVS matches 694 devices, and Magic
  and the kit's KLayout deck find no DRC violation. Its six other items are
  the undrawn cells, each a row of ``signoff/pending``. signoff reports 167
  routed instances, fill and taps included.
