Characterisation
================

Every cell is characterised on the netlist that ``signoff extract`` writes
with ``parasitics = "rc"``, which is the netlist that signoff's logic and arcs
checks simulate again. ``make liberty`` runs the extraction, then
``python3 -m odrel characterize``, which starts one ngspice session per cell
and corner, and then ``python3 -m odrel verilog``, which writes each cell's
Verilog from the tt library. The libraries land in ``build/lib`` and are
committed in ``lib/`` by ``make commit-views``. Signoff's rebuilt check
compares the two within 1 %.

Corners and files
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - temperature
     - VPWR
     - library of the strict variant
   * - tt
     - ``sky130.lib.spice`` section tt
     - 25 C
     - 1.80 V
     - ``odrel_strict__tt_025C_1v80.lib``
   * - ss
     - ``sky130.lib.spice`` section ss
     - 100 C
     - 1.60 V
     - ``odrel_strict__ss_100C_1v60.lib``

The models are the kit's combined ones under ``libs.tech/combined``. Each
variant is its own library, so the relaxed files are named the same way with
``odrel_relaxed``.

How a session runs
------------------

The session loads the models and the netlist once. It first takes the
supply power at the operating point of every input state, which gives one
``leakage_power`` per state and their mean as ``cell_leakage_power``. Then it
runs one short transient for each input edge, each state of the other inputs
and each grid point. Between transients it changes only the input waveforms
and the load capacitor with ``alter``, so the models are never read again.

Every transient starts from the operating point of the edge's starting
state. We started with one edge train per input, as the plan has it, but a
train holds each state for only one window, and the floating node between
the series nfets of the AOI21 had not settled by the next edge. For A
falling with B at 1 at ss (0.04 ns, 0.5 fF) the train gave 98.1 ps, the
transient from the operating point gave 103.0 ps and signoff's arcs check
measured 103.1 ps. For xor2_1 this means 8 transients per grid point where
the trains needed 2, but fewer simulated edges (8 instead of 10), because a
train also spent a window on each change of a side input.

The grid is 5 x 5.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - input slew (ns, 20 to 80 %)
     - 0.01, 0.04, 0.15, 0.5, 1.5
   * - output load (pF)
     - 0.0005, 0.002, 0.008, 0.03, 0.1

The input is a straight ramp whose 20 to 80 % time is the slew, so the full
ramp lasts slew / 0.6. Delays are taken from 50 % of the input to 50 % of the
output, and output slews from 20 to 80 % of the output edge. Both slew
thresholds are taken on the output's final edge, so a dip that recovers before
the edge is not counted. A point outside the grid is refused rather than
extrapolated.

Each edge starts 0.5 ns into its transient, and its window runs from the
start for 0.5 ns plus the ramp plus 1 ns plus 120 ns per pF of load. The
output must be within 1 % of its rail at the end of the window, or the run
stops and names the edge. The maximum time step is 3 ps plus 1 ns per pF of
load, at most 1/200 of the window, and chgtol is lowered to 1e-17 because the
default of 10 fC is larger than the charges being measured.

gmin is set to 1e-15 S. ngspice's default of 1e-12 S puts a conductance
across every junction, and at 1.8 V those currents added 2 to 11 % to the
leakage of xor2_1 at tt (A&!B gave 0.193 nW instead of 0.174 nW). At 1e-15 S
the leakage no longer moves with gmin.

What goes in the tables
-----------------------

For each input, the edges are grouped by sense. When the states of the other
inputs give both senses, as in every XOR, each group gets a ``when`` and an
``sdf_cond`` that hold in exactly its states. xor2_1 thus has four timing
groups, A when !B (positive unate), A when B (negative unate), and the same
for B. A delay table holds, at each grid point, the slowest state that its
``when`` allows, and the slew table takes the slew of that same state.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``rise_power``, ``fall_power`` of X
     - energy from VPWR and VPB over the window, less the leakage of the
       states before and after, and less C x VPWR squared on an output rise
       (the supply charges the load then); the mean over the group's states
   * - ``rise_power``, ``fall_power`` of an input
     - the same for edges that leave the output as it was, per slew at the
       least load; xor2_1 has none
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge from the input's source over the window divided by VPWR, the
       mean over the states of the other inputs, at 0.04 ns and 0.5 fF
   * - ``capacitance``
     - the mean of the two
   * - ``leakage_power``
     - VPWR times the supply current at the operating point of each state

The output pin also carries its limits. ``max_transition`` is 1.5 ns, the
end of the input slew axis, as in hd. ``max_capacitance`` is the load at
which the slowest output slew of any timing group, output edge and input
slew reaches 1.5 ns, interpolated linearly between load points as a timer
reads the table. For strict xor2_1 at ss the rise slew gets there at
29.9 fF, while the fall slew would allow 58.1 fF, so the limit always comes
from the slower edge. A cell whose slew stays under 1.5 ns up to the last
load point is refused, because its limit would lie past the table. A
drive-2 cell will need a longer load axis for that reason.

Every cell has a ``cell_footprint`` of its variant and function, for example
``odrel_strict__xor2``. OpenROAD's resizer then keeps to one variant when it
changes drive.

A negative internal energy is kept as measured. When A rises with B at 1,
the rising gate pushes charge back into VPWR through the pfet overlap
capacitance, and the supplies deliver less than nothing over the window
(about -1 fJ).

Any measure that ngspice reports as failed, does not print, or prints as
something other than a number ends the run with the cell, corner, edge and
grid point named. A transient that fails leaves no plot behind for its
measures, so they fail too rather than read the previous one.

Verilog
-------

Each cell's Verilog has a specify block written from the tt library of its
variant, at 0.04 ns and 0.008 pF, with one state-dependent path per timing
group. The first line of the file names that library and grid point. As in
hd, the model is a ``celldefine`` module inside an include guard, and its
power ports VGND, VNB, VPB and VPWR exist only when ``USE_POWER_PINS`` is
defined.

.. code-block:: verilog

   if (!B) (A +=> X) = (0.238, 0.195);
   if (B) (A -=> X) = (0.186, 0.110);

Results for xor2_1
------------------

Delays are the worst over the four timing groups at 0.04 ns and 0.008 pF,
read from the committed libraries that ``make commit-views`` wrote.

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - rise delay (ps)
     - fall delay (ps)
     - A (fF)
     - B (fF)
     - leakage (pW)
     - max_capacitance of X (fF)
   * - strict
     - tt
     - 238
     - 195
     - 4.00
     - 3.62
     - 330
     - 64.5
   * - strict
     - ss
     - 327
     - 278
     - 3.96
     - 3.55
     - 2267
     - 49.7
   * - relaxed
     - tt
     - 233
     - 190
     - 4.16
     - 3.83
     - 357
     - 69.9
   * - relaxed
     - ss
     - 320
     - 269
     - 4.11
     - 3.76
     - 2397
     - 54.1

hd xor2_1 has 4.38 and 4.34 fF on A and B and 4.3 pW of leakage at tt. Its
pfets are pfet_01v8_hvt, so the leakage is not a fair comparison (design
review R11).

In ``signoff run signoff/odrel.toml`` (report in
``build/signoff/odrel/report.json``), the arcs check passed all 103 items on
both variants at both corners. Its largest difference from our delay and
slew tables was 0.66 % (0.56 ps), on the fall slew from B (A at 1) of the
relaxed cell at tt. The largest difference in switching energy was 0.82 %
(0.12 fJ), on the relaxed cell at ss.

Cross-check
-----------

``tests/test_crosscheck.py`` runs a hand-written deck,
``tests/cases/crosscheck/xor2_1_tt.sp``, on the strict cell at tt, 0.04 ns and
0.03 pF. The deck shares no code with the characteriser. It drives one edge
train through all eight arcs with ``.meas`` statements and takes its own
static current before each edge. The test compares four figures with the
library that the build has just written in ``build/lib``, within 2 %, and it
also checks that the wrong reading of each table (the other edge, the other input
or twice the value) would fail.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - library
     - wrong readings
   * - delay, A rising with B at 0 (ps)
     - 560.5
     - 560.4
     - fall 300.7, from B 510.4
   * - output slew of that edge (ps)
     - 703.5
     - 703.6
     - fall 198.6, from B 638.5
   * - internal energy of that edge (fJ)
     - 7.86
     - 7.87
     - fall 21.2, from B 5.55
   * - rise capacitance of A (fF)
     - 3.99
     - 3.98
     - B 3.64

The rise and fall capacitances of A differ by about 1 %, so the test does not
claim to catch a swap of those two. The figures above come from running
``tests/crosscheck.py`` and reading ``lib/odrel_strict__tt_025C_1v80.lib``.

Two more decks check the figures that lie off the grid, again on the strict
cell at tt. ``xor2_1_maxcap_tt.sp`` drives the same eight arcs at an input
slew of 1.5 ns into a load that the test fills in (``@LOAD@``), and measures
the 20 to 80 % slew of X on every edge and the level of X at the end of each
15 ns slot. ``xor2_1_leakage_tt.sp`` takes the operating point at A=1, B=0
with a gmin that the test fills in (``@GMIN@``) and prints the power drawn
from VPWR and VPB. ``tests/crosscheck.py`` refuses a deck with a placeholder
left unfilled or a value for one it does not have.

``tests/test_crosscheck_limits.py`` compares them with the library in
``build/lib``. At pin X's ``max_capacitance`` the slowest of the eight slews
must be within 5 % of ``max_transition`` (1.5 ns), and every edge must end
within 1 % of VPWR of its rail. The slowest fall at that load and the slowest
slew at half the load must not be within 5 %, so a limit taken from the fall
edge or off by a factor of 2 would fail. The deck's leakage must move by less
than 0.5 % between gmin 1e-15 S (the characteriser's) and 1e-16 S and agree
with the library's ``A&!B`` figure within 1 %. At ngspice's default of
1e-12 S it must be more than 2 % above the library, which shows that the test
can see the effect it guards against.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - library
     - bound
   * - slowest slew at 64.48 fF, B falling with A at 1 (ps)
     - 1477.2
     - 1500 (``max_transition``)
     - within 5 %
   * - slowest fall at 64.48 fF, A rising with B at 1 (ps)
     - 827.6
     - 1500
     - not within 5 %
   * - slowest slew at 32.24 fF (ps)
     - 852.0
     - 1500
     - not within 5 %
   * - ``A&!B`` leakage at gmin 1e-15 S (nW)
     - 0.17396
     - 0.17396
     - within 1 %
   * - the same at 1e-16 S (nW)
     - 0.17394
     -
     - within 0.5 % of 1e-15 S
   * - the same at 1e-12 S (nW)
     - 0.19340
     - 0.17396
     - more than 2 % above

``python3 -m pytest -q -s tests/test_crosscheck_limits.py`` prints the deck
figures above, and all 16 of its tests passed on the library that ``make``
had just written.

At the fastest input slew and the least load, gate coupling pulls X of the
strict cell down to about 80 % of VPWR when A falls with B at 0, and X
recovers before it falls. ``xor2_1_dip.sp`` runs that edge alone at tt and ss
and reads the slew on the final edge. ``tests/test_crosscheck.py`` requires
the committed ``fall_transition`` from A when !B at that point within 5 % or
2 ps of it, at both corners.

.. list-table::
   :header-rows: 1

   * - corner
     - deck (ps)
     - library (ps)
   * - tt
     - 60.20
     - 60.29
   * - ss
     - 97.02
     - 97.11

``python3 -m pytest -q -s tests/test_crosscheck.py -k dip`` prints these
figures, with the library read from ``lib/``.

Run time
--------

Measured with ``taskset -c 0,1 python3 -m odrel characterize --jobs 2``, so
on two cores, from its progress lines:

.. list-table::
   :header-rows: 1

   * - session
     - time (s)
   * - odrel_strict__xor2_1 tt
     - 25.9
   * - odrel_strict__xor2_1 ss
     - 28.2
   * - odrel_relaxed__xor2_1 tt
     - 29.6
   * - odrel_relaxed__xor2_1 ss
     - 32.0

All four took 61 s. A session spends about 8.6 s loading the models and the
rest on 200 transients (8 edges at 25 points) at about 0.1 s each.

For the sixteen cells of the first release we count the transients per
session from each function. xor2 and xnor2 need 200, xor3 and xnor3 600,
gt2 800 and eq2 960, because edges that leave the output as it was run at
one load only. Taking 0.1 s per transient for a two-input cell and twice to
2.4 times that for the larger cells, whose netlists have two to three times
the devices, one corner needs about 1,600 s and both about 3,150 s of one
core. On two cores that is about 26 minutes, against the 12 minutes of the
plan. The projection is an estimate until xor3_1 and gt2_1 are
characterised.
