The overlap flop
================

at_dfxtp_ov_1 is the seven-transistor overlap-based DFF of the overlap-based
DFF reference (Section II, Fig. 1), with a local clock inverter that makes
CLKB from CLK and two inverters that drive Q from the dynamic node QI. CLK
and CLKB are both high for the inverter's fall delay after each rising edge,
and that 1-1 overlap (TOV) is the window in which the first stage evaluates
D. The cell is 19 sites (23.77 um2) in one row of the ``unithd`` template.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic name
     - W / L (um)
     - Role
   * - clock inverter
     - mp0, mn0
     - P 0.42 / 0.15, N 0.42 / 1.7
     - makes CLKB; the NMOS length sets TOV
   * - M1 (P, gate CLK)
     - mp1
     - 0.42 / 0.15
     - precharges V1 while CLK is low
   * - M2 (N, gate CLKB), M4 (N, gate D), M3 (N, gate CLK)
     - mn2a, mn4a, mn3a and mn2b, mn4b, mn3b
     - two fingers of 0.65 / 0.15
     - discharge V1 during the window when D is high, CLKB at V1 and CLK at
       the rail
   * - M5 (P, gate V1)
     - mp5
     - 0.42 / 0.15
     - pulls QI up once V1 has fallen
   * - M6 (N, gate CLK), M7 (N, gate V1)
     - mn6, mn7
     - 0.42 / 1.0 and 0.42 / 0.7, M6 at QI and M7 at the rail
     - pull QI down while CLK is high and V1 stays high
   * - output inverters
     - mp8, mn8 and mp9, mn9
     - P 1.0 / 0.15, N 0.65 / 0.15 each
     - drive Q from QI, so the pin never carries the dynamic node (R2-1)

While CLK is low, M1 holds V1 at VDD and QI floats, because M5 and M6 are
both off. When CLK rises, M3 and M6 turn on while CLKB is still high. If D is
high, the stack discharges V1 until CLKB falls and M2 turns off; V1 then
floats at its new level for the rest of the high phase, and the second stage
makes QI the complement of V1. With D low, the stack leaves V1 high and M6
and M7 pull QI down.

V1 floats once CLKB has fallen, so charge coupled into it stays there for
the rest of the high phase. M6 therefore sits at QI and M7 at the rail: when
QI falls from 1 (a capture of 0 after a capture of 1), its fall reaches V1
only through M5's gate, and V1 stays near VDD (1.69 V at tt, 25 C, 1.80 V with a 160 ps ramp, and
no lower than 0.93 of VDD anywhere in the corner sweep below). M5 stays off, and
QI reaches 0 V before CLK falls, so the next capture of 1 starts from a
clean 0 and takes the CLK-to-Q of the Liberty. A QI left a few tenths of a
volt above 0 V would float there through the low phase and bring the next
capture of 1 to Q early enough to race through the next flop of a shift
register at ff (see The register against OpenSTA).
``tests/test_flop_nodes.py`` checks V1, the supply current and QI in that
state at tt and ff, and QI again at the end of the low phase.

With M6 at QI, QI is also cut from n67 while CLK is low, so a stored 1 shares
no charge with it. The stack keeps CLK at the rail and CLKB at V1, so the
node between M2 and M4 is charged through M2 before the edge (CLKB high, CLK
low). The node between M4 and M3 is charged only when D is high, and is cut
from V1 by M4 when D is low, so a low D shares no charge with V1.

The three bounds
----------------

The reference states two inequalities, TC1 < TOV < TCL + TCOMB (Eq. 1) and
TC1 < TM6 + TM7 (Eq. 2). They hold in our cell for the following reasons.

**Capture, TC1 < TOV.** V1 must be discharged before CLKB turns M2 off. A V1
that only reaches VDD/2 is not enough here. It leaves M5 weak and M7 half
on, and QI then rises slowly, so the flop captures late rather than not at
all. We therefore take TC1 as the least overlap at which the flop captures a
1 with its CLK-to-Q no more than 10% above the CLK-to-Q of the widest
window, the rule that our setup and hold bisection follows too (R2-4). TC1
is measured with D driven by another extracted at_dfxtp_ov_1 that holds 1,
because the driving flop's Q dips inside the window (R2-2).

**Race, TOV < TCL + TCOMB.** Q of one flop is the D (the M4 gate) of the
next. If that D moves while the next flop's window is still open, the next
flop evaluates the new data. TCL is the shorter CLK-to-Q of the two edges.
In a shift register TCOMB is 0, so TCL - TOV is the margin. It is
conservative, because the receiving flop still needs about TC1 after its D
moves before its V1 responds (DR-6). The two output inverters add their
delay to both CLK-to-Q edges, which widens this margin.

**TC1 < TM6 + TM7.** When the flop captures a 1 while QI already holds 1, V1
starts high, so M7 is on, and M6 turns on with CLK. QI falls until V1 has
fallen far enough to turn M7 off. If QI reaches the first output inverter's
threshold first, Q glitches low and the next flop may capture the glitch. In
the reference the load of this stage is the output pin, which is much larger
than C1. In our cell QI drives only the first output inverter, so M6 and M7
are drawn 1.0 and 0.7 um long and that inverter at full width, which holds
TM6 + TM7 above TC1.

TM6 + TM7 is measured from CLK's midpoint to QI's falling midpoint while V1
stays high (D low). Every margin is taken at the lightest load the cell will
see, one extracted D pin with no wire, because a heavy load hides a race
(R2-3). The smallest load of the Liberty of issue 6 must not be lower than
that pin, or the margins are taken again at it.

The bench
---------

``benches/overlap`` runs as the ``overlap`` bench of ``signoff/at_sc.toml``
on the netlist that ``signoff extract`` writes, at tt (1.80 V, 25 C) and ss
(1.60 V, 100 C). ``make overlap-sf`` runs it at sf (1.80 V, 25 C), and
``make overlap-corners`` over the kit's corners (below), both outside CI.
Three extracted flops share one CLK. The first is fed from an ideal data
source that moves only while CLK is low, the second is the cell under test,
and the third loads its Q. The data make the flop under test capture, from
e2 on, 0 while its D rises just after the edge, 1 from a driver that holds
1, 1 while its D falls just after the edge, 0, 0 while its D rises again, 1,
0 after that 1 while its D rises (e8), and 1. Its Q is checked before each
next edge, within 10% of VDD. The cell under test has a supply of its own,
so that its current can be read.

CLK is a straight ramp, and its slew is the 20% to 80% time. The corner
sweep also drives CLK from the kit's extracted clkbuf_8, whose input is a
ramp of the same slew and whose output carries, besides the three flops, a
capacitor chosen at each corner to give that slew on CLK (the 20% to 80%
rise at e3, within 3%). Where the buffer's fastest edge is slower than the
slew asked for, it runs with no capacitor and the report gives the slew it
made. Every timing point is at VDD/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - TOV
     - CLKB's fall minus CLK's rise, at the edge that captures 1
   * - TC1
     - least capturing overlap, by bisection to 0.5 ps in a copy of the
       netlist whose clock inverter is cut from CLKB, so that a source
       drives CLKB with the real edges' shape and any overlap at that edge
   * - TCL
     - the shorter of CLK-to-Q rise and fall
   * - race overlap
     - the longest of the overlaps at e2 (a 0 after a 0), e3 (a 1) and e8
       (a 0 after a 1), which the race margin takes
   * - TM6 + TM7
     - QI's fall after CLK's rise, with V1 high
   * - V1's least level, supply current
     - in the high phase of e5, a capture of 0 after a 1 with D low: V1's
       lowest level, and the cell's mean supply current over the 0.4 ns that
       end 0.1 ns before CLK begins to fall
   * - margins
     - TOV - TC1, TCL - race overlap and TM6 + TM7 - TC1, each the least over
       the slews 20, 50, 100, 130 and 160 ps

The bench prints one line for each slew and the figures
``tov_margin_ps``, ``race_margin_ps`` and ``m67_margin_ps`` for the spec
rows overlap_capture, overlap_race and overlap_m67, with ``tc1_ps`` (the
greatest over the slews), ``tov_ps``, ``tcl_ps`` and ``tm67_ps`` (the
least). Each corner runs ten ngspice processes, two for each slew, one
thread each. The bisection runs in one ngspice control loop per slew, and
the bench repeats it in Python from the trials that ngspice printed.

CLK slew range
--------------

The cell is specified for CLK slews from 20 ps to 160 ps (20% to 80%). The
Liberty spans this range in its CLK index with ``max_transition`` at
160 ps, and the block checks every flop's CLK slew against it in OpenSTA.
TOV grows with the slew faster than TCL, so the race margin is least at the
slow end, and the capture and M6, M7 margins are least at the fast end.

The range stopped at 300 ps on the first drawing (inverter NMOS 1.6 um),
whose window was sized at tt and ss alone. Over the kit's corners (below)
that drawing raced through: the bench's own flop or a flop of the chain
held a wrong bit at 16 of the 90 points with a 300 ps CLK and at 3 with
160 ps, all at 100 C or at 1.95 V (``reports/overlap_corners_linv16.txt``).
At 300 ps every variant of the joint sizing races through at some of the
race bound's binding points (``reports/overlap_sizing_race300.txt``), so
the range ends at 160 ps.

Corners
-------

``make overlap-corners`` runs the bench, and a chain of three flops with no
logic between, at every point of a grid: the five MOSFET corners of the
kit's models (tt, ss, ff, sf and fs; its ll, hh, hl and lh sections hold
the tt MOSFETs), -40, 25 and 100 C, 1.60, 1.80 and 1.95 V, and CLK at
20 ps, at the middle of the range and at its top, each as a straight ramp
and from the kit's clkbuf_8: 270 points. The chain runs 40 bits at 5 ns,
four zeros and then every run of five bits (the order-5 de Bruijn cycle),
and each flop's Q is read before each next edge. The report,
``reports/overlap_corners.txt``, names the sha256 of the extracted netlist
it ran on, and gives each point's TOV, TC1, TCL, TM6 + TM7, race overlap,
the three margins, V1's least level and the supply current in a capture of
0 after a 1, the CLK slew as run, the buffer's load, and the chain's wrong
bits.

From ``make overlap-corners`` on the drawn cell (the report's cost line:
270 points, 176.3 core-minutes, 26.2 minutes with 7 jobs, beside runs of
the characteriser for part of it):

- the chain of three flops captured every bit at all 270 points, with
  straight ramps and behind clkbuf_8;
- the M6, M7 margin is positive everywhere, least 26.8 ps (fs, -40 C,
  1.60 V, 20 ps ramp);
- the race margin is negative at 3 points, all behind clkbuf_8 at 160 ps
  and 100 C: -8.6 ps at fs and 1.95 V, -4.9 ps at ff and 1.95 V, and
  -0.1 ps at fs and 1.80 V;
- the capture margin is negative at 5 points, all at fs and 1.60 V with
  straight ramps, least -2.5 ps (fs, -40 C, 1.60 V, 90 ps ramp).

So all three bounds do not hold at every point, and that stands in
``signoff/pending`` (``attest-rows:miss:overlap_corners``). Both misses are
of the conservative rules, not of the flop's function: where the capture
margin is negative the flop still captures, with a CLK-to-Q more than 10%
above that of the widest window, and the race margin takes TCOMB = 0 and
leaves out the TC1 that the receiving flop needs after its D moves (DR-6).
At ff the eight-flop register of the next section shifts every bit behind
clkbuf_8 up to 160 ps, where OpenSTA passes the path. The two bounds pull
apart across the grid: capture binds at the fs corner and low supply, where
TC1 is long beside TOV, and race at the hot, high-supply corners behind a
slow buffered edge, where the race overlap is long beside TCL.

The buffer's edge is not a ramp's. At the same 20-80% slew, behind
clkbuf_8 TOV was 2.0 to 29.5 ps longer than with a ramp (16.5 ps on
average over the 85 points where the buffer was loaded to the slew), and
the race margin 14.7 ps lower on average. The buffer with the three flops
and no other load gave 53 to 120 ps across the grid, so its 20 ps points
run at that fastest edge.

``tests/test_overlap_corners.py`` runs the bench and the chain again at the
worst point of each bound named in the report, and fails when the extracted
netlist's sha256 differs from the report's, so a changed flop brings a new
sweep with it. It also compares the sweep's new kinds of figure with a
second simulation of one flop with an ideal D (TOV and TCL behind clkbuf_8,
V1's dip and the supply current), and fails while any point misses, as an
expected failure with its row in ``signoff/pending``.

Sizing
------

The stack width, the clock inverter NMOS's length and the lengths of M6 and
M7 are sized jointly. ``make sizing`` resizes them in copies of the
extracted netlist (the stack's junction areas scale with its width, the
wiring stays as drawn) and runs the bench at the binding points of a full
corner sweep: each bound's worst point and every point within 20 ps of it.
It also runs each variant at signoff's tt and ss corners over the bench's
slews, because the locked spec rows take the three margins there, and a
variant that does not hold them is not drawn. The table is
``reports/overlap_sizing.txt``: 128 binding points (60 of capture, 6 of race
and 62 of M6, M7) of the sweep of the cell with M6 at QI, the inverter NMOS
at 1.45 um and M7 at 0.85 um (``reports/overlap_corners_linv145.txt``), on
that drawing's extracted netlist (``make sizing
SWEEP=reports/overlap_corners_linv145.txt``). The margins are the least over
each bound's points, in ps, and the fifth column is the least capture margin
at tt and ss.

.. list-table::
   :header-rows: 1

   * - Variant (stack finger W, inverter L, M6 L, M7 L in um)
     - Capture
     - Race
     - M6, M7
     - Capture at tt and ss
     - Sites
   * - 0.65, 1.45, 1.0, 0.85 (swept)
     - -20.2
     - 40.0
     - 45.6
     - -6.8
     - 19
   * - 0.65, 1.55, 1.0, 0.85
     - -15.8
     - 27.1
     - 42.7
     - -0.6
     - 19
   * - 0.65, 1.6, 1.0, 0.85
     - -13.7
     - 18.3
     - 40.5
     - 2.0
     - 20
   * - 0.65, 1.65, 1.0, 0.85
     - -11.6
     - 8.0
     - 38.4
     - 5.1
     - 20
   * - 0.65, 1.7, 1.0, 0.85
     - -9.7
     - 0.7
     - 35.5
     - 7.8
     - 20
   * - 0.65, 1.7, 0.85, 0.85
     - -9.5
     - 0.2
     - 17.8
     - 8.2
     - 19
   * - 0.65, 1.7, 0.85, 0.7
     - -4.8
     - -6.0
     - 10.5
     - 14.3
     - 19
   * - 0.65, 1.7, 1.0, 0.7 (drawn)
     - -5.1
     - -5.7
     - 27.5
     - 14.0
     - 19
   * - 0.65, 1.8, 0.85, 0.7
     - -1.4
     - -14.8
     - 4.6
     - 20.1
     - 19

No variant holds all three bounds at every binding point. A longer inverter
NMOS buys capture with race margin, about 2 ps of the one for 8 ps of the
other per 0.05 um, and from 1.6 um it costs a site unless M6 or M7 gives
the length back. A shorter M7 takes gate charge off V1, which shortens TC1
and gains capture, and costs race margin and TM6 + TM7. A shorter M6 costs
TM6 + TM7 alone. Of the variants that can be drawn and hold signoff's
corners, 0.65, 1.7, 1.0, 0.7 has the greatest least margin, -5.7 ps, and is
drawn in 19 sites. Each row of the report also gives the variant's CLK
capacitance, V1's least level and the supply current in a capture of 0
after a 1 at tt, 25 C, 1.80 V and a 160 ps ramp.
``reports/overlap_sizing_race300.txt`` screens the race bound's binding
points of the cell with M7 at QI at 20 to 300 ps in the same way.

Results
-------

The figures at tt, ss and ff are those of the spec rows, from
``python -m benches.overlap`` at each corner on the drawn layout's
extracted netlist, and sf is ``make overlap-sf`` on the same layout. At a
capture of 1 the falling V1 pulls CLKB down through M2's gate, so the
overlap at a capture of 0 is the longer one, and it is the one a race runs
into.

.. list-table::
   :header-rows: 1

   * - Corner
     - TC1 (ps)
     - TOV (ps)
     - TCL (ps)
     - TM6 + TM7 (ps)
     - Capture margin (ps)
     - Race margin (ps)
     - M6, M7 margin (ps)
   * - tt
     - 145.3
     - 135.4
     - 288.5
     - 170.2
     - 19.5
     - 89.0
     - 54.2
   * - ss
     - 252.4
     - 230.4
     - 474.0
     - 296.1
     - 17.8
     - 149.5
     - 81.7
   * - ff
     - 113.8
     - 122.5
     - 205.6
     - 174.2
     - 23.2
     - 4.2
     - 75.0
   * - sf
     - 116.7
     - 126.5
     - 324.6
     - 157.2
     - 30.5
     - 119.5
     - 61.1

TC1 is the greatest over the slews and the other window figures the least,
so the margins are not differences of the columns. The least capture
margins are at 20 ps, the least race margins at 160 ps, and the least M6,
M7 margins at 20 ps, at ss at 50 ps. The race row binds at ff, with 4.2 ps
at a 160 ps ramp, where the race overlap is 209.1 ps against a TCL of
213.3 ps; in the block the Liberty's hold carries that margin, and holding
it at ff takes 15 hold gates (``doc/block.rst``).

The register against OpenSTA
----------------------------

The window bounds are conservative rules, and the Liberty's hold is what a
block is timed with, so ``benches/overlap/race.py`` checks the flop the way
a block uses it. Eight extracted flops form a shift register with each Q
straight into the next D. The first D comes from the kit's buf_1, whose
input moves a quarter period before each edge, and the last Q drives the
kit's inv_1. CLK is a straight ramp, or comes from an extracted kit clock
buffer (clkbuf_8 or clkbuf_16) whose input is a 100 ps ramp and whose output
carries the eight CLK pins and a capacitor. The capacitor brings the mean
rise of the judged edges within 3% of the slew asked for, and is left out
where the buffer alone is slower. clkbuf_4 alone gives 245 to 368 ps with
eight of these flops, past the Liberty's range. The register runs 24 bits
at 5 ns after two zeros, and a capture is wrong when a flop's Q before the
next edge is not the level that its D held before the edge, or lies between
the rails.

The same register goes through OpenSTA on the corner's Liberty with an
ideal clock, no skew and no wire, and each wrong capture is set against the
hold slack of its path at the CLK slew of its own edge as run. A wrong
capture counts when OpenSTA passes the path, that is, when the slack is 0
or more and the slew lies inside the Liberty's CLK range. The spec row
``race_chain`` of ``signoff/at_sc.toml`` runs at ff, behind clkbuf_8 at
140 and 150 ps and from a 160 ps ramp, and must count none.

``make race`` runs the register at tt, ss and ff, from ramps and from both
buffers at 20, 50, 100, 130, 140, 150 and 160 ps: 63 points. The report,
``reports/race_chain.txt``, names the sha256 of the extracted netlist and
of each Liberty, and ``tests/test_race.py`` fails when either differs. On
the drawn cell and the committed Liberty no capture went wrong at any point.
OpenSTA's least hold slack was 10.44 ps (ff, 160 ps ramp), and 11.04 ps
behind clkbuf_8 at 154.9 to 158.1 ps at ff. With eight flops and no
capacitor, clkbuf_8 gives 147 to 152 ps at tt and 194 to 206 ps at ss, so
its points below those slews run at that edge, and at ss outside the range.

Checks of the figures
---------------------

``tests/test_overlap.py`` runs the bench at tt and compares each kind of
figure at 100 ps with an estimate made apart from it, within a factor of
0.67 to 1.5, a band that a figure off by a factor of 2 cannot meet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
   * - TOV
     - C on CLKB times VDD/2 over the long NMOS's current (from an ngspice
       ``.op`` and ``.ac`` on the cell with its inner nets held), plus a
       quarter of CLK's 0% to 100% ramp, because every figure is timed from
       CLK's midpoint
   * - TM6 + TM7
     - the same on QI, with M6 and M7 conducting and V1 high
   * - TCL
     - a second simulation of one cell with an ideal D, at a 1 ps step
   * - TC1
     - a second simulation of the planted circuit at TC1 - 5 ps and
       TC1 + 5 ps, apart from the bisection, which must fail and capture

The estimate C_V1 x (VDD/2) / I_stack, which the reference's reasoning
suggests for TC1, came to about a sixth of the measured TC1 on the first
drawing. The 10% CLK-to-Q rule needs V1 near 0 V rather than at VDD/2, CLK
lifts V1 above VDD through M1's gate overlap and the wiring, and the stack
only conducts fully once CLK is well past its midpoint. That test stays in ``tests/test_overlap.py`` as an
expected failure with its row in ``signoff/pending``.

Area
----

The N row carries eleven gates, among them the inverter's 1.7 um gate and
the 1.0 and 0.7 um gates of M6 and M7, and sets the width. The P row holds
five devices and ends near the middle of the cell. At 19 sites the cell is
1.19 times the kit's dfxtp_1 (20.02 um2), and that stands in
``signoff/pending``. Its stick step took 14.8 CPU seconds with two search
processes in the run of ``make stick-cost`` in ``reports/stick_cost.txt``.
