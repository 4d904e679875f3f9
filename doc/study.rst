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

The relaxed variant has the same three subjects of its own. Each twin takes
the placement of its variant, so the strict twins are 13-site cells with end
pads and the relaxed twins 7-site cells with pads between the rows.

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
     - 7.48
     - 11.39
     - 2.32, met
     - 14.28
   * - strict xor2_1
     - ss
     - 12.45
     - 16.63
     - 1.78, met
     - 21.23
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
1.52). Before the strict variant took its end pads, the two twins were the
same layout, and their two samples gave 14.99 and 15.80 ps at ss, which shows
how far 64 draws move a sigma.

``make mismatch`` runs the same study with 500 copies into
``build/mismatch/``, where the critical ratio falls to 1.16. It has been run
on our subjects only, as ``python -m odrel study --copies 500 --out
build/mismatch --kinds tuned,twin,twin42``, last after the strict variant
took its end pads. Its 12 sessions took 1122 to 1374 s each, eight at a time,
and its tables are kept in ``reports/mismatch/``. The relaxed rows repeat the
figures of the first run exactly, and only their session times differ. Every
target is met. The hd subjects have not been run at 500 copies.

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
     - 7.60
     - 11.08
     - 2.13, met
     - 14.41
   * - strict xor2_1
     - ss
     - 12.33
     - 17.81
     - 2.09, met
     - 23.05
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

At 500 copies the relaxed sigmas lie within 2 % of the loop's 16-copy
figures. The strict ones are 0.87 (tt) and 1.05 (ss) of the loop's, inside
the band of 0.67 to 1.81 for 500 and 16 copies. The 64-copy samples of the
strict cell (7.48 and 12.45 ps) lie within 2 % of the 500-copy figures.

Against the tuning loop
-----------------------

The study compares its figures for each tuned cell and twin with the row of
the same sizes in ``cells/xor2_1/pareto_VARIANT.csv``. Delay and energy may
differ by 3 %, because the loop takes the median of 16 copies and the study a
nominal copy. A sigma is flagged when its ratio to the loop's lies outside
the two-sided 1 % band of two samples of one population, 0.63 to 1.86 for 64
and 16 copies. A flag is a row ``study:remeasure:NAME/CORNER`` in
``signoff/pending``. In the run of ``make study`` nothing was flagged. The
largest differences were the relaxed ss delay, 1.7 % above the loop's, and
the relaxed twin's ss sigma at 0.75 of the loop's (``reports/remeasure.csv``).
The strict cell's delays and energies lie within 0.7 % of the loop's.

Beside hd
---------

``reports/compare.md`` gives every figure side by side. In short, from the
run of ``make study``: the relaxed xor2_1 takes 17.52 um2, twice hd xor2_1's
8.76 um2, because the cell is double height, and the strict one 32.53 um2,
3.7 times, because of its end pads. At tt the relaxed cell is 9.1 % faster
than hd xor2_1 and 13.7 % slower than the hd netlist with pfet_01v8, at about
the same energy, and its sigma of 6.04 ps is 48 % above hd's 4.08 ps. The
strict cell is 34.9 % slower than hd xor2_1, with 8.3 % more energy and a
sigma of 7.48 ps, 83 % above hd's. Leakage follows the pfet model: the relaxed
cell leaks about 150 times as much as hd and 12 % less than hd with
pfet_01v8. The strict cell leaks about a third of the relaxed cell's (0.125
against 0.357 nW), and we have not traced which devices make the difference.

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

The leakage of strict xor2_1 in its tt Liberty (0.125 nW, written by the
characteriser) equals the study's figure.
