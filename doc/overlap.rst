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
     - P 0.42 / 0.15, N 0.42 / 1.6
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
   * - M7 (N, gate V1), M6 (N, gate CLK)
     - mn7, mn6
     - 0.42 / 0.85 each, M7 at QI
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
and M7 pull QI down. V1 floats once CLKB has fallen, though, and when QI
falls from 1 (a capture of 0 after a capture of 1) it pulls V1 down to about
1.1 V at tt through the gates of M7 and M5. M5 then conducts against M6 and
M7, about 68 nA, for the rest of the high phase. Q is still right, and this
is a listed miss with its cases in ``tests/test_flop_nodes.py``. The stack keeps CLK at the rail and CLKB at V1, so the node between
M2 and M4 is charged through M2 before the edge (CLKB high, CLK low). The
node between M4 and M3 is charged only when D is high, and is cut from V1 by
M4 when D is low, so a low D shares no charge with V1.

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
are drawn at 0.85 um length and that inverter at full width, which holds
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
(1.60 V, 100 C). ``make overlap-sf`` runs it at sf (1.80 V, 25 C), outside
CI. Three extracted flops share one CLK. The first is fed from an ideal data
source that moves only while CLK is low, the second is the cell under test,
and the third loads its Q. The data make the flop under test capture 0 while
its D rises just after the edge, capture 1 from a driver that holds 1,
capture 1 while its D falls just after the edge, and capture 0. Its Q is
checked before each next edge, within 10% of VDD.

CLK is a straight ramp, and its slew is the 20% to 80% time. Every timing
point is at VDD/2.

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
   * - TM6 + TM7
     - QI's fall after CLK's rise, with V1 high
   * - margins
     - TOV - TC1, TCL - TOV and TM6 + TM7 - TC1, each the least over the
       slews 20, 50, 100, 200 and 300 ps

The bench prints one line for each slew and the figures
``tov_margin_ps``, ``race_margin_ps`` and ``m67_margin_ps`` for the spec
rows overlap_capture, overlap_race and overlap_m67, with ``tc1_ps`` (the
greatest over the slews), ``tov_ps``, ``tcl_ps`` and ``tm67_ps`` (the
least). Each corner runs ten ngspice processes, two for each slew, one
thread each. The bisection runs in one ngspice control loop per slew, and
the bench repeats it in Python from the trials that ngspice printed.

CLK slew range
--------------

The cell is specified for CLK slews from 20 ps to 300 ps (20% to 80%) at tt
and ss. The 20 ps end lies well below the 45 ps at which the plan's
schematic sketch lost capture with a narrow stack (DR-13). TOV grows with the slew faster than TCL, so the
race margin is least at 300 ps, and the capture and M6, M7 margins are least
at the fast end. The Liberty of issue 6 spans this range in its CLK index
with ``max_transition`` at 300 ps, and the block of issue 7 checks every
flop's CLK slew against it in OpenSTA.

Sizing
------

The stack was sized first, then the inverter NMOS's length, then M6 and M7,
on the extracted netlist of the drawn cell. ``make sizing`` resizes one of
them at a time in a copy of that netlist (the stack's junction areas scale
with its width, and the wiring stays as drawn) and runs the bench on each
copy at tt and ss. The table gives the least margin over the slews, in ps,
from ``reports/overlap_sizing.txt``, written by ``make sizing`` on the
layout of the commit that adds this page, with the race margins run again
on the same layout after the bench moved to the longer overlap (HR-5).

.. list-table::
   :header-rows: 1

   * - Variant
     - Capture tt / ss
     - Race tt / ss
     - M6, M7 tt / ss
   * - stack 2 x 0.42 um
     - -6.7 / -39.7
     - 55.2 / 144.7
     - 7.7 / -33.2
   * - stack 2 x 0.50 um
     - 1.7 / -15.2
     - 43.5 / 107.8
     - 15.3 / -8.5
   * - drawn (stack 2 x 0.65 um, inverter L 1.6 um, M6, M7 L 0.85 um)
     - 15.4 / 13.5
     - 16.9 / 72.9
     - 28.2 / 15.5
   * - stack 2 x 0.80 um
     - 24.6 / 33.8
     - -2.3 / 44.9
     - 37.8 / 30.6
   * - inverter L 1.0 um
     - -14.1 / -28.6
     - 114.7 / 278.8
     - 59.4 / 76.7
   * - inverter L 1.3 um
     - -1.9 / -8.4
     - 60.8 / 142.4
     - 43.6 / 46.0
   * - inverter L 1.9 um
     - 33.2 / 34.4
     - -17.9 / -18.3
     - 14.0 / -13.8
   * - M6, M7 L 0.35 um
     - 31.1 / 40.4
     - -34.3 / -40.5
     - -45.7 / -101.6
   * - M6, M7 L 0.6 um
     - 23.3 / 27.1
     - -3.8 / 45.9
     - -6.7 / -39.6
   * - M6, M7 L 1.1 um
     - 7.2 / -0.4
     - 40.2 / 98.6
     - 58.6 / 82.2

The stack is two fingers at the channel's full N width of 0.65 um, which
is 1.3 um in all. A wider stack lowers TC1 further, but it needs a third
finger of three more gates in a row that is already the longer one, and at
2 x 0.80 um the race margin is already lost at tt. The inverter's length
trades the capture margin against the race margin, and 1.6 um keeps both at
13 ps or more at both corners. M6 and M7 trade the
M6, M7 margin against capture, because a slower QI also stretches the
CLK-to-Q that TC1's 10% rule is taken from. Each of them was set by its
own loop. The first drawing (inverter L 1.2 um, M6 and M7 at 0.35 um, first
output inverter at 0.42 um) had an M6, M7 margin of -30 ps at tt and -70 ps
at ss and a capture margin of 5 ps. Resized copies of that drawing's netlist
and of a second drawing chose the drawn point, and the table above is the
same study around it.

Results
-------

The figures of the whole ``signoff run signoff/at_sc.toml`` on the layout
of the commit that adds this page, and of ``make overlap-sf`` on the same
layout. The race margins were run again on that layout after the bench moved
to the longer overlap, that of a capture of 0 (HR-5): tt and ss from the
drawn rows of ``make sizing``, sf from ``make overlap-sf``. At a capture of
1 the falling V1 pulls CLKB down through M2's gate, so the overlap at a
capture of 0 is 31 to 44 ps longer at tt and 54 to 61 ps at ss, and it is
the one a race runs into.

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
     - 177.8
     - 139.7
     - 247.7
     - 152.5
     - 15.4
     - 16.9
     - 28.2
   * - ss
     - 294.9
     - 242.1
     - 408.1
     - 244.2
     - 13.5
     - 72.9
     - 15.5
   * - sf
     - 136.3
     - 130.1
     - 278.1
     - 145.4
     - 25.5
     - 45.0
     - 40.8

TC1 is the greatest over the slews and the other window figures the least,
so the margins are not differences of the columns. The least capture and
M6, M7 margins are at 20 ps, the least race margin at 300 ps.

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

The N row carries eleven gates, among them the inverter's 1.6 um gate and
the two 0.85 um gates of M6 and M7, and sets the width. The P row holds
five devices and ends near the middle of the cell. At 19 sites the cell is
1.19 times the kit's dfxtp_1 (20.02 um2), and that stands in
``signoff/pending``. Its stick step took 28.9 CPU seconds with two search
processes in the run of ``make stick-cost`` on commit 08ceec1
(``reports/stick_cost.txt``). It routes the 32 distinct router inputs among
its 60 placements first in li1 alone, where none routes, and then with met1.
