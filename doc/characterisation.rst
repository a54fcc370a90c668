Characterisation
================

``char`` writes the Liberty files ``lib/at_sc_tt.lib``, ``lib/at_sc_ss.lib``
and ``lib/at_sc_ff.lib`` from the netlists that ``signoff extract`` writes
into ``build/extracted/``, and ``cellgen.verilog`` writes ``lib/CELL.v`` from
the tt file. ``make liberty`` runs both into ``build/views/``, and ``make views``
copies them into ``lib/``. The signoff configuration names the committed files
as the corners' libraries and compares them with the rebuilt ones in its
``rebuilt`` check.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - File
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - ``lib/at_sc_tt.lib``
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - ``lib/at_sc_ss.lib``
   * - ff
     - ff
     - 1.95 V
     - 100 C
     - ``lib/at_sc_ff.lib``

The ff file is the one that the block's hold is checked against, beside the
kit's ``sky130_fd_sc_hd__ff_100C_1v95`` Liberty for the kit's cells
(``doc/block.rst``), so it holds every drawn cell. signoff judges all three
files in one configuration, ``signoff/at_sc.toml``: logic, liberty and arcs
run for every cell at tt, ss and ff, and so do the spec rows of the overlap
study. ``python -m char --corner sf --out FILE`` also runs the sf corner,
which no committed file holds.

The corners, the kit's model library and its MOSFET subset, the ngspice
start-up file, the batch runner, the deck helpers and the output parsers are
in ``simsetup.py``, which ``char`` and every bench import; ``char`` imports
no bench. The Liberty reader, ``char/libread.py``, sits beside the writer,
``char/liberty.py``, and the Verilog writer, the block's checks and the tests
read Liberty through it.

How a corner is run
-------------------

Each job is one ngspice process on one thread in its own run folder under
``build/char/CORNER/CELL/JOB`` (a screened arc and a combinational cell's pin
job run a second one after it, in a subfolder). Python drives ngspice through
a pipe, so the models load once and the process loops over the job's whole
grid with ``alterparam`` and ``reset``. The jobs of a corner are spread over the cores (``--jobs``,
all cores by default), and ``build/char/CORNER/cost.txt`` gives the ngspice
CPU time and each job's time. The jobs are:

.. list-table::
   :header-rows: 1

   * - Job
     - Figures
   * - ``arc_PIN``
     - delay, slew and internal energy of the output from PIN, 7 x 7
   * - ``disable_TE``
     - at_einvp_1's three-state disable delay
   * - ``clock_CLK``
     - at_dfxtp_ov_1's CLK-to-Q, slew and energy, 7 x 7
   * - ``constraint_D_KIND_EDGE``
     - setup or hold of D's rise or fall against CLK, 3 x 3
   * - ``pin_PIN``
     - rise and fall capacitance, and the pin's own energy
   * - ``leakage``
     - supply power in every static state

The decks load the MOSFET part of the corner's section of
``libs.tech/combined/sky130.lib.spice``: the section's parameters and its
``continuous/parameters_*``, ``models_global`` and ``models_fet`` files. The
extracted netlists hold no other device, and the rest of the section (bipolars,
resistors, capacitors and the legacy corner files) took about 7 s of each
7.5 s load. An at_einvp_1 delay and supply integral came out the same to all
printed digits with the whole section and with this part (103.2442 ps and
0.300655 fC).

Transients use a 10 ps maximum step (DR-12), and the flop's CLK-to-Q runs
1 ps, because Q's fastest edges take about 21 ps (20-80%) at ff, where a
10 ps step read them up to 2 ps slow. Inputs are straight ramps whose
full length is the 20-80% slew over 0.6, delays are taken at 50% and slews
from 20% to 80%, which are the thresholds the Liberty header states.

Tables
------

.. list-table::
   :header-rows: 1

   * - Index
     - Points
   * - input slew (ns)
     - 0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5
   * - at_dfxtp_ov_1 CLK slew (ns)
     - 0.02, 0.035, 0.05, 0.075, 0.1, 0.13, 0.16
   * - load (pF)
     - 7 points from 0.0005 in equal ratios up to 0.075 (at_einvp_1), 0.07
       (at_mux2i_1), 0.15 (at_mux4_2) and 0.13 (at_dfxtp_ov_1)
   * - setup and hold, D slew by CLK slew (ns)
     - 0.01, 0.25, 1.5 by 0.02, 0.1, 0.16

Each output's ``max_capacitance`` is the load at which its worst output
transition, over every arc and input slew of the corner, reaches the
1.5 ns ``max_transition``, by linear interpolation, or the top of the load
index where none does. The corners' files differ there: at_einvp_1 takes
0.069 pF at tt, 0.048 pF at ss and the top of its index, 0.075 pF, at ff.

The CLK index of at_dfxtp_ov_1 spans the slew range of the overlap study
(``doc/overlap.rst``), 20 to 160 ps, and ``max_transition`` on CLK is 0.16 ns,
because the window's bounds are shown only inside that range (DR-13). The
block checks every flop's CLK slew against it in OpenSTA.

Definitions
-----------

Delay and slew
   A combinational arc is simulated in every side state, the states of the
   other inputs in which the output follows the pin. Each input edge runs on
   its own from its DC operating point, and the table holds the slowest side
   state at every point. An arc with more than two side states is screened
   first at five points of its grid (the four corners and the middle), and
   the grid is run on the fewest side states that come within 0.5% (or
   0.2 ps) of the slowest at every screened point. at_mux4_2's S0 arc, for
   example, keeps 3 of its 16 side states. A three-state enable arc starts
   with the output at the other rail.

Window
   Each edge's window is the input ramp plus a settling time taken from the
   point before it in the same row: 1.3 times the sum of its delay and 3.5
   output slews, grown in proportion to the load (plus 5 fF for the cell's
   own). An output that ends further than 1% of VDD from
   its rail doubles the window, up to three times, and then the job fails.

Internal energy
   Energy from VPWR (VPB is tied to it) over the edge's window and a 1 ns
   tail after it, less leakage over both, and for a rising output less the
   load's share, C times VDD times the output's change. The leakage is the
   supply current over the last 0.1 ns of the tail. Inner nodes still draw
   current after the output has settled: at_mux4_2's unselected paths drew
   31 uA at the end of a 0.32 ns window at ff, and taking that as leakage
   left A0's energy into X at 49 fJ where a 3 ns window gives 80 fJ. The
   current above the leakage halfway through the tail may move at most 5% of
   the edge's supply charge over the tail's second half; otherwise the window
   and the tail double, up to three times, and then the job fails. Output
   tables are the mean over the side states that the grid runs, scaled by the
   mean of every side state over theirs at the screened middle point.

Pin energy and capacitance
   Each input pin rises and falls from its DC point (the flop's pins pulse
   twice and the second pulse counts, because its stored state is not a DC
   point). Capacitance is the charge that the pin's source gives over the
   swing, at the middle slew, averaged over the states of the other inputs,
   at most eight of them sampled evenly. The pin's own energy is taken at the
   middle slew in every state where the output holds, in one copy of the
   cell whose other inputs move between runs, and the other two slews add
   the mean change that the sampled states show from the middle slew. It is
   written as one table when all states agree within 1.25, and otherwise as
   one ``when`` group for every such state. at_einvp_1's Z capacitance is
   taken with TE low.

Leakage
   Supply power at DC in every state of the inputs (and of Q for the flop),
   one ``leakage_power`` group each, and their mean as
   ``cell_leakage_power``. The flop's QI while CLK is low and V1 while CLK is
   high float. Where the DC point with every node free still holds Q, that
   point is the state's leakage: it is what the flop draws once its clock has
   stopped in that state and the floating node has drifted to where its own
   leakage settles it. Where DC loses Q, the state cannot last, and each
   floating node is held by a source of its own, whose current is not
   counted, at the level that a transient leaves it 5 ns after the state is
   set. The transient reaches each state by a capture of the other value and
   then of its own. DC loses Q in the four states with Q at 0, which take
   the held levels and draw under 0.1 nW each at tt.

Three-state disable
   Z is held at VDD/2 by a source, and the delay runs from TE at 50% until
   the current that the cell drives into that source falls to 10% of its
   enabled value. ``cell_rise`` is for an output that was low and
   ``cell_fall`` for one that was high. The figure does not depend on the
   load, so each row repeats one value, and the transitions are 0. signoff
   does not simulate these arcs, and ``tests/test_char_figures.py`` checks
   them.

Setup and hold
   Bisection on a 1 ps grid between a D edge far from CLK, which must pass,
   and one past it, which must fail, with the lightest load on Q (R2-3). A
   trial fails when Q ends more than 10% of VDD from the value it should
   capture, or when its CLK-to-Q is more than 10% above that of the far
   edge at the same slews (R2-4). Setup is the least passing offset before
   CLK, hold the least passing offset after it. A hold trial captures one
   level at a first edge, and D leaves it for the level that the next edge
   must capture in one of three ways: late in the low phase before that
   edge; as a flop's Q does, its ramp starting 0.3 ns after the first
   edge's CLK ramp and ending inside the high phase; or from the same start
   with CLK falling at 85% of its ramp. In the last two CLK's period is
   twice its high time, which is lengthened to fit D's ramp. Each history
   is bisected against its own far edge, and the hold is the longest. At
   ff with D at 1.5 ns the early histories set it: the table gives 292 ps
   for D's rise at CLK 100 ps, where the late history alone gives 264 ps,
   which leaves CLK-to-Q 1.37 times that of the far edge after D left
   across CLK's fall.
   A setup trial moves D once, the move that is bisected, so it has no
   history to choose. The CLK-to-Q of a late
   capture of 0 can sit near the 10% line over 170 ps of offsets, so two
   neighbouring CLK slews may land at either end of that stretch. Each row is
   therefore bisected again halfway along both CLK intervals (60 and 200 ps),
   and where linear interpolation would fall below that figure, the lower
   end of the interval is raised until it does not.

Hold and the race margin
   at_dfxtp_ov_1's Liberty hold is no less than TOV, CLK at 50% to CLKB at
   50%, measured in the same run. The flop can race only while both clocks
   are high, so with this hold OpenSTA's hold slack on a flop-to-flop path is
   TCL + TCOMB - TOV less the skew, the conservative race bound of
   ``doc/overlap.rst``. The bisected hold lies below it wherever a fast D edge
   meets the window: at CLK 100 ps and D 10 ps the falling-D hold is
   bisected at 70 ps at tt, and TOV is 161 ps. The signoff configuration
   therefore sets ``[models] differs.hold``, so signoff prints the holds and
   does not compare them, and ``tests/test_char_figures.py`` checks the
   table against TOV and the bisected threshold, with D leaving late and
   early. The ``flop_liberty`` bench of ``signoff/at_sc.toml``
   (``benches/flop_liberty.py``) runs a hold trial of its own at each
   corner, D at 1.5 ns and CLK at 20, 100 and 160 ps, D leaving in the
   high phase in three ways, and its row ``hold_history`` holds CLK-to-Q
   at the Liberty's hold within 10% of that of a far D edge. Its row
   ``clkq_fine_step`` holds the Liberty's CLK-to-Q delays and transitions
   at 20 ps and 0.5 fF to a run at a 0.5 ps step, within the larger of 5%
   and 2 ps.

Cost
----

The characterise step of ``.ci/run`` on a clean clone of commit 44c0106, on
8 cores, where the three corners and the block ran at once
(``build/char/CORNER/cost.txt``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Jobs
     - ngspice CPU (core-minutes)
     - Wall time on 8 workers
   * - tt
     - 35
     - 7.8
     - 3.3 minutes
   * - ss
     - 35
     - 9.2
     - 3.7 minutes
   * - ff
     - 35
     - 7.2
     - 3.2 minutes

The three corners take 24.2 core-minutes, and the whole step, with the
Verilog writer and the block, took 273 s. The ff corner adds 7.2
core-minutes, and the plan's budget is 45 core-minutes for all ten cells at
three corners. By the jobs' own times in that run, at_mux4_2's six arcs
take 43 to 50% of each corner and at_dfxtp_ov_1 34 to 39%, more than half
of it in its two hold jobs, which bisect three D histories at each point. The
first version of ``char`` loaded the whole combined section in every
process and ran every side state over the whole grid, which took 24.8
core-minutes at tt alone (H-4). The README gives the step's time pinned to
two cores.

Results
-------

The specify delays in ``lib/CELL.v`` are the tt tables' entries at the
index points nearest 0.1 ns and 0.01 pF, and give the cells' speed at a
glance (ns, rise then fall). The ``$setuphold`` limits are the tables'
entries at 0.01 ns of D slew (the point nearest 0.1 ns) and 0.1 ns of CLK
slew, the greater of rise and fall: -0.032 ns of setup and 0.196 ns of
hold. Both lie below the flop's own CLK-to-Q, so a shift register of these
flops meets them in simulation.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - tt delay
   * - at_einvp_1
     - A to Z
     - 0.166, 0.082
   * - at_einvp_1
     - TE to Z, enable and disable
     - 0.188, 0.079 (to 1 and 0), 0.012, 0.136 (from 0 and 1)
   * - at_mux2i_1
     - A0 or A1 to Y, S to Y
     - 0.313, 0.135 and 0.351, 0.204
   * - at_mux4_2
     - A0 to A3 to X, S0 and S1 to X
     - 0.253 to 0.255, 0.350 to 0.364; 0.319, 0.377 and 0.247, 0.272
   * - at_dfxtp_ov_1
     - CLK to Q
     - 0.344, 0.392

at_dfxtp_ov_1's CLK pin is 12.7 fF at tt, about seven times the kit's
dfxtp_1 (1.8 fF). The clock inverter's NMOS gate, 0.42 by 1.7 um, sets TOV
and is most of it, so a clock tree drives fewer of these flops per buffer.
The worst setup and hold come with D at 1.5 ns. The mean leakage of the
three combinational cells is 9 to 84 pW at tt. at_dfxtp_ov_1's is 2.37 uW
at tt and 943 nW at ff, where the kit's dfxtp_1 gives 8.4 pW and 27.5 nW in
its own Liberty. With its clock stopped, a floating node drifts until the
gates that it drives conduct. At tt, with CLK low and Q at 1, QI drifts to
0.86 V, where the off currents of M5 and M6 balance, and the first output
inverter draws 9.26 uW; with CLK high and Q at 1, the flop draws 215 nW with
D at 1 and 237 nW with D at 0; every state with Q at 0 draws under 0.1 nW.
At ff, with CLK and D high and Q at 1, it draws 7.53 uW, and every other
state under 8 nW. The overlap flop therefore suits a clock that runs, and
its leakage is a cost to set beside its speed.
