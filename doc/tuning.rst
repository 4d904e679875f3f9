The tuning loop
===============

``python -m odrel tune`` sizes one cell in one variant. Its variables are the
finger count of every region (1 to 4) and a width step from 0 to 46. For each
candidate the step is mapped onto the 0.01 um grid between the least width
(0.36 um nfet, 0.42 um pfet) and the limit of the region's half at the
candidate's counts, in every placement of the cell. A fold that staggers a
gap lowers its pfet limit from 0.88 to 0.54 um (strict), so step 46 lands on
0.88 um at one finger and on 0.54 um once the gap staggers, and no width past
a limit is ever offered. Candidates that map onto the same sizes are scored
once.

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
