The tuning loop
===============

``python -m odrel tune`` sizes one cell in one variant. Its variables are the
finger count of every region (1 to 4) and a width step from 0 to 46. For each
candidate the step is mapped onto the 0.01 um grid between the least width
(0.36 um nfet, 0.42 um pfet) and the limit of the region's half at the
candidate's counts, in every placement of the cell's variant. In relaxed, a
fold that staggers a gap lowers its pfet limit from 0.97 to 0.55 um, so step
46 lands on 0.97 um at one finger and on 0.55 um once the gap staggers, and no
width past a limit is ever offered. In strict, the counts are first moved to
the nearest counts that the strict placement builds at the least widths
(for xor2_1 only one finger everywhere, see ``doc/fabric.rst``, End pads of
the strict variant), and each pfet's limit is lowered to what the end pads of
its half leave beside the nfet width already chosen. Candidates that map onto the same sizes are scored
once. Where a range holds more than 47 widths, some are skipped: the relaxed
pfet range of 0.42 to 0.97 um holds 56, and 0.45, 0.51, 0.57, 0.63, 0.69,
0.76, 0.82, 0.88 and 0.94 um are never offered at one finger.

The committed sizes are scored beside the minimum-width version before the
search starts, and they are the search's starting point, so the loop never
settles on sizes that are worse by its own measure than the ones it had.

The search is scipy's differential evolution with integrality on every
variable, seed 4407, a Latin hypercube start, five candidates per variable in
a generation (40 for xor2_1), and the starting population with two
generations after it, so 120 candidates at most.
A generation is scored in parallel, one candidate per worker and one ngspice
thread each, and the search minimises the delay-energy product, multiplied by
the larger of the two ratios of sigma to the minimum-width version's where
that ratio is above one.

The bench
---------

Each candidate gets its own folder under ``build/tune/NAME/``. The generator
draws its GDS and the schematic writer its CDL there, and
``signoff extract signoff/odrel.toml NAME -D layouts=RUN/gds -D
schematics=RUN/cdl --to RUN --out RUN/signoff -j 1`` extracts it with
resistance and capacitance, as characterisation and sign-off do. Extraction
also compares the layout with the schematic, so a candidate whose drawing is
wrong fails there.

One ngspice session then loads the ``tt_mm`` section of the kit's combined
models with 16 copies of the extracted cell, then the ``ss_mm`` section with
16 more. The copies share the input sources, and each has its own supply and
a load of four hd inv_1 inputs (9.208 fF, from the kit's tt Liberty). The
kit's models draw mismatch per instance, so the 16 copies are 16 draws. The
seed is set with ``.option seed`` (4407 at tt and 4408 at ss), because
ngspice 45 draws new values on every run with ``set rndseed`` alone.

Every input edge in every state of the other inputs that switches the output
is simulated as its own transient, from the operating point of its starting
state, with a 50 ps input slew (20 to 80 %). Each corner is scored on its
own:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - the worst arc: the largest over the edges of the median 50 % delay over
       the copies
   * - sigma
     - the sample standard deviation over the copies of that arc's delay
   * - energy
     - the charge drawn from the copy's supply over the transient times VDD,
       median over the copies, mean over the edges
   * - area
     - the cell's sites times 0.46 um times 5.44 um

A copy whose output is not within 1 % of its rail at the end of the window
(2 ns at tt, 3 ns at ss) fails the candidate. A candidate that the generator
refuses, that is undecided, or that fails to extract or simulate stays in the
table with its reason and is scored infeasible, and the run goes on. The
table ``build/tune/NAME/candidates.csv`` is written as candidates finish, so
an interrupt loses nothing that had finished.

The choice
----------

The worst corner of delay and of energy is the greater of tt and ss. The
Pareto front is taken over worst delay, worst energy, area and worst sigma.
The loop first scores the minimum-width version of the cell (every region at
one finger of its least width) and chooses the front point with the least
delay-energy product whose sigma is below that version's at tt and at ss,
each corner compared on its own. Where no point meets that, it takes the
front point with the least sigma, and the miss is listed in
``signoff/pending``. The whole table, the minimum-width version first, goes
to ``cells/CELL/pareto_VARIANT.csv`` and the chosen sizes to ``sizes.toml``.

Results for xor2_1
------------------

The relaxed variant was tuned by ``python -m odrel tune xor2_1 --variant
relaxed --jobs 4``, run beside the strict loop of the earlier strict cell on
the 8-core development machine. The strict variant was tuned again after it
took the end pads, by ``python -m odrel tune xor2_1 --variant strict --jobs 7``
alone on that machine. Their tables are ``cells/xor2_1/pareto_strict.csv``
and ``pareto_relaxed.csv``.

.. list-table::
   :header-rows: 1

   * - variant
     - candidates
     - scored
     - refused by the generator
     - not settled in the window
     - on the front
     - wall time
   * - strict
     - 120
     - 120
     - 0
     - 0
     - 27
     - 19 min
   * - relaxed
     - 120
     - 88
     - 29
     - 3
     - 10
     - 56 min

In the relaxed run a scored candidate took 133 s (median) of one core under
that load, and one refused by the generator 16 s. Every refusal named both
placements. Each refused candidate has a region at three or four fingers
together with another folded region, which the fold cases do not cover. No
candidate was undecided. In the strict run every candidate is at one finger,
so all 120 were scored, at 65 s (median) each, in about 19 minutes from the
first candidate to the table.

The relaxed loop chose the committed sizes again. They were scored beside the
minimum-width version, and no other candidate that keeps sigma below the
minimum-width version's at both corners has a smaller delay-energy product.
The strict loop started from the sizes that a first end-pad run had chosen
(1x450, 1x590, 1x440, 1x560) and chose 1x560, 1x580, 1x400, 1x580. That first
run was made while the grid still held the earlier strict nfet limit of
0.54 um and offered folds that the strict placement does not build, and its
table was replaced. The figures below are from the two tables, with
delay and sigma of the worst arc (A rising with B at 0 in every row shown),
energy per output edge, and the delay-energy product at the worse corner.

.. list-table::
   :header-rows: 1

   * - variant
     - sizes (fingers x width in nm)
     - area (um2)
     - tt delay / sigma (ps)
     - ss delay / sigma (ps)
     - tt / ss energy (fJ)
     - delay x energy (ps fJ)
   * - relaxed, minimum width
     - 1x360, 1x420, 1x360, 1x420
     - 17.52
     - 411.4 / 8.51
     - 594.6 / 19.98
     - 22.15 / 17.62
     - 13168
   * - strict, minimum width
     - 1x360, 1x420, 1x360, 1x420
     - 32.53
     - 482.2 / 10.28
     - 689.4 / 19.71
     - 26.94 / 21.47
     - 14803
   * - strict, chosen (committed)
     - 1x560, 1x580, 1x400, 1x580
     - 32.53
     - 373.2 / 8.73
     - 503.0 / 11.75
     - 28.33 / 22.59
     - 11364
   * - relaxed, chosen (committed)
     - 1x420, 1x840, 1x640, 1x970
     - 17.52
     - 254.3 / 6.56
     - 338.7 / 12.89
     - 26.00 / 21.00
     - 8806

The sizes are in the order nor_n, nor_p, aoi_n, aoi_p. The relaxed front
also holds folded sizes with half the sigma or less, at more area and energy.
For example, relaxed 2x440, 2x520, 1x650, 1x910 (22.52 um2, 9 sites) has 3.66
and 6.92 ps of sigma at tt and ss and 326.7 ps at ss, for a delay-energy
product 1.6 % above the committed sizes'. The rule takes the least
delay-energy product, so it does not pick them. The strict cell cannot fold,
so its front is one finger only, and its pfets stop at 0.58 to 0.59 um. It is
47 % slower than relaxed at tt, at nearly twice the area.

The earlier strict cell, with pads between the rows like relaxed, was tuned to
1x420, 1x840, 1x540, 1x880 (259.8 ps at tt, 17.52 um2). Its table was
replaced by the end-pad run.

Limits of the bench
-------------------

Five candidates, each with two or three regions at three or four fingers,
failed because a copy had not settled within 1 % of its rail at the end of
its window (2 ns at tt). They are slow and would not have been chosen, but
the table records them as errors rather than as scored.

``tests/test_tune_sim.py`` runs the worst arc's 16 copies again with a deck
of its own (``tests/cases/tune/xor2_1_worst_arc_tt.sp``), which shares no
code with the loop. It runs on the first sizes of the strict end-pad cell
(1x420, 1x590, 1x540, 1x590), where the loop's first table gave 395.59 ps and
9.413 ps of sigma at tt. The test allows 1 % on the delay and 5 % on sigma,
and checks that the opposite output edge and twice the sigma fall outside
those bounds. It passed on the end-pad cell. On the earlier strict cell the
loop gave 259.78 ps and 6.953 ps and the deck 259.73 ps and 6.897 ps.
