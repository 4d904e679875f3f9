The study bench
===============

The study answers one question about each tuned cell: does it vary less from
die to die than the same circuit drawn at the least widths, and how does it
stand beside the kit's own cell? ``python -m odrel study`` (``make study``)
measures every cell of the library in both variants at its committed sizes,
its two minimum-width twins, and the hd cells xor2_1, xnor2_1, xor3_1 and
xnor3_1, each at tt (25 C, 1.80 V) and ss (100 C, 1.60 V). The bench,
``odrel/study/remeasure.py``, imports nothing of the tuning loop or the
characteriser. It has its own decks, its own sources and measures and its
own reader of ngspice's output, so a slip in the loop's bench cannot hide in
both.

Subjects
--------

.. list-table::
   :header-rows: 1

   * - subject
     - what it is
   * - ``odrel_strict__xor2_1``
     - the cell at the sizes in ``cells/xor2_1/sizes.toml``
   * - ``odrel_strict__xor2_1_mw``
     - the twin: same placement, every region at one finger of the least
       width (0.36 um nfets, which are special_nfet_01v8, and 0.42 um pfets)
   * - ``odrel_strict__xor2_1_mw42``
     - the same twin with its nfets at 0.42 um (nfet_01v8), because the 0.36 um
       device has a model of its own
   * - ``sky130_fd_sc_hd__xor2_1``
     - the kit's cell as Magic extracts it, with pfet_01v8_hvt
   * - ``sky130_fd_sc_hd__xor2_1_pfet``
     - the same netlist with every pfet_01v8_hvt changed to pfet_01v8 at the
       same size

The relaxed variant has the same three subjects of its own. At one finger
both variants of xor2_1 take the 7-site ``narrow`` placement, so their twins
are the same layout under two names. They are still measured apart, each
with its own mismatch seed.

The bench builds our subjects under ``build/study/`` and extracts all of
them, hd cells included, in one ``signoff extract signoff/study.toml`` run
with resistance and capacitance. ``signoff/study.toml`` exists only for that
extraction. The tuned cells are signed off by ``signoff/odrel.toml`` and the
twins by ``signoff/twins.toml``. The twins' configuration runs drc, lvs, pex
and lef on them, and its bench ``signoff/twins.sp`` holds the output of every
twin within 1 % of vdd of the rail that A ^ B names, at every input state, at
tt, ss and ff.

The bench
---------

Each subject gets one ngspice session per corner, in its own folder under
``build/study/runs/``. The session first loads the corner's nominal models
with one copy of the cell. It measures the leakage (VPWR current times vdd)
in every input state, then runs every input edge that switches the output
in every state of the other inputs, with a 50 ps input slew (20 to 80 %) and
a load of four hd inv_1 inputs (9.208 fF). Delay is taken from the input's
50 % crossing to the output's, and energy is the supply charge over the
window times vdd. The slowest edge is picked inside the session, and Python
picks it again from the printed delays and refuses the run if the two
differ.

The session then loads the ``_mm`` section of the same corner with 64 copies
of the cell on shared inputs and supply, each with its own load, and runs the
worst edge and the opposite edge of the same input and side state on all of
them. The kit draws mismatch per instance, so the copies are 64 draws.
``.option seed`` is 5000 plus the CRC-32 of the subject and corner modulo
4000. A cell and its twin therefore never share a random stream, which the
F-test below needs. A larger sample is loaded 64 copies at a time in the same
session, each group with the session's seed plus 4000 times its number,
because ngspice's time to read a netlist grows faster than its instance
count. One group of 64 copies of xor2_1 took 28 s to read, and 500 copies in
one netlist were still being read after 500 s. Running only the worst pair on the copies keeps the
bench inside CI. The run of ``make study`` at 64 copies took 597 s on eight
cores for 28 sessions: 73 to 110 s for each two-input subject and 250 to 311 s
for each hd xor3_1 or xnor3_1, whose 24 edges and larger netlist cost the most.

The sigma target
----------------

The target is met at a corner when a one-sided F-test at the 5 % level finds
the tuned cell's delay variance below its twin's. With 64 draws each, the
critical ratio of variances is 1.52, so the tuned sigma must be below about
0.81 of the twin's. A miss at either corner is a row
``study:sigma:NAME/CORNER`` in ``signoff/pending`` with the two sigmas and
the sample sizes, and ``make study`` fails while a miss has no row or a row
has no miss. The test against the 0.42 um twin is reported beside it and
gates nothing.

.. list-table:: Worst-arc delay sigma (ps), 64 copies, from ``make study``
   (``reports/sigma.csv``)
   :header-rows: 1

   * - cell
     - corner
     - tuned
     - twin
     - F (critical 1.52)
     - 0.42 um twin
   * - strict xor2_1
     - tt
     - 5.46
     - 10.84
     - 3.94, met
     - 9.90
   * - strict xor2_1
     - ss
     - 10.53
     - 15.80
     - 2.25, met
     - 14.90
   * - relaxed xor2_1
     - tt
     - 6.04
     - 9.69
     - 2.58, met
     - 11.47
   * - relaxed xor2_1
     - ss
     - 12.13
     - 14.99
     - 1.53, met
     - 15.90

The relaxed cell meets the target at ss by a narrow margin (F = 1.53 against
1.52). Its twin and the strict twin are the same layout, and their two
samples gave 14.99 and 15.80 ps at ss, which shows how far 64 draws move a
sigma.

``make mismatch`` runs the same study with 500 copies into
``build/mismatch/``, where the critical ratio falls to 1.16. It has been run
once, on our subjects only, as ``python -m odrel study --copies 500 --out
build/mismatch --kinds tuned,twin,twin42``. Its 12 sessions took 1231 to
1475 s each, eight at a time, and its tables are kept in
``reports/mismatch/``. Every target is met there too. The hd subjects have
not been run at 500 copies.

.. list-table:: Worst-arc delay sigma (ps), 500 copies (``reports/mismatch/sigma.csv``)
   :header-rows: 1

   * - cell
     - corner
     - tuned
     - twin
     - F (critical 1.16)
     - 0.42 um twin
   * - strict xor2_1
     - tt
     - 6.84
     - 9.61
     - 1.98, met
     - 10.80
   * - strict xor2_1
     - ss
     - 12.11
     - 14.86
     - 1.50, met
     - 17.50
   * - relaxed xor2_1
     - tt
     - 6.68
     - 9.85
     - 2.17, met
     - 11.37
   * - relaxed xor2_1
     - ss
     - 13.11
     - 15.39
     - 1.38, met
     - 17.25

At 500 copies the sigmas of the tuned cells lie within 2 % of the loop's
16-copy figures at tt. The strict ss sigma of 12.11 ps is 0.79 of the loop's
15.40 ps, inside the band of 0.67 to 1.81 for 500 and 16 copies. The 64-copy
sample of strict xor2_1 at tt (5.46 ps) was low against the 500-copy figure
(6.84 ps), a ratio of 0.80, which is inside the 1 % band of 0.77 to 1.25 for
64 and 500 copies as well.

Against the tuning loop
-----------------------

The study compares its figures for each tuned cell and twin with the row of
the same sizes in ``cells/xor2_1/pareto_VARIANT.csv``. Delay and energy may
differ by 3 %, because the loop takes the median of 16 copies and the study a
nominal copy. A sigma is flagged when its ratio to the loop's lies outside
the two-sided 1 % band of two samples of one population, 0.63 to 1.86 for 64
and 16 copies. A flag is a row ``study:remeasure:NAME/CORNER`` in
``signoff/pending``. In the run of ``make study`` nothing was flagged. The
largest differences were the ss delays, 1.9 % (strict) and 1.7 % (relaxed)
above the loop's, and the strict ss sigma at 0.68 of the loop's
(``reports/remeasure.csv``).

Beside hd
---------

``reports/compare.md`` gives every figure side by side. In short, from the
run of ``make study``: both variants of xor2_1 take 17.52 um2, twice hd
xor2_1's 8.76 um2, because the cell is double height. At tt the strict cell
is 6.9 % faster than hd xor2_1 and 16.4 % slower than the hd netlist with
pfet_01v8, with 3.4 % less energy. Its sigma of 5.46 ps is 34 % above hd's
4.08 ps and 55 % above the pfet_01v8 version's 3.53 ps. Leakage follows the
pfet model: ours is about 140 times hd's and 19 % below hd's with pfet_01v8.

Cross-checks
------------

``tests/test_study_crosscheck.py`` simulates strict xor2_1 at tt again with
its own deck. It writes waveforms with ``wrdata``, takes the crossings and the
supply integral in numpy, and compares:

* the worst arc and its nominal delay (within 0.5 %), the mean energy of the
  eight edges (2 %) and the mean leakage of the four states (2 %);
* the sigma and median of the worst edge over 64 more copies with another
  seed, the sigma within the two-sided 1 % band for 64 and 64 copies (0.72 to
  1.39, so a factor of 2 fails) and the median within 1 %.

The leakage of strict xor2_1 in its tt Liberty (0.330 nW, written by the
characteriser) equals the study's figure.
