The regular fabric
==================

Every Odrel cell is two sky130_fd_sc_hd rows tall (5.44 um) and a whole number
of 0.46 um sites wide. The lower half is an hd R0 row and the upper half is
its mirror, so VGND runs on both outer rails and VPWR is shared in the middle.
One n-well covers both pfet rows across the middle, and taps are left to the
kit's tap cell beside the cell in the block.

All dimensions live in ``odrel/fabric/rules.py``. Each value there carries the
name of the kit rule or the hd frame feature it comes from, and the generator,
the PCells and the tests read it from there.

Horizontal grid
---------------

Poly lines sit on site centres, x = (k + 1/2) x 0.46 um, and source and drain
contacts sit on site edges, x = k x 0.46 um. A contacted gate needs
0.15 + 0.17 + 2 x 0.055 = 0.43 um, so the 0.46 um site holds it. The first and
last line positions of a cell are boundary dummies, 0.155 um inside each
edge.

Diffusion ends 0.125 um past its last column (licon.5a around the contact).
A line on the next position would then be 0.03 um from the diffusion, so that
position stays empty and the region-edge dummy goes on the position after it.
Two regions in one row are at least three positions apart (empty, dummy,
empty).

Vertical frame
--------------

Heights are measured from the cell edge, in the lower half. The upper half is
the mirror image about y = 2.72 um.

.. list-table::
   :header-rows: 1

   * - feature
     - y (um)
     - reason
   * - VGND rail (met1)
     - -0.24 to 0.24
     - hd rail
   * - VGND skirt (met1)
     - 0.24 to 0.475
     - source mcons clear hd rail mcons (ct.2)
   * - source mcons to VGND
     - 0.275 to 0.445
     - 0.19 um past hd rail mcons, which end at 0.085 um
   * - lowest li1
     - 0.255
     - 0.17 um past the hd li1 rail
   * - n-diffusion
     - from 0.235
     - hd diffusion edge
   * - met1 strap in the nfet row
     - 0.615 to 0.845
     - 0.14 um above the skirt
   * - nsdm top
     - 1.015
     - hd edge, 0.38 um from the tap cell's nsdm
   * - relaxed pad row (poly contacts)
     - centred on 1.19
     - hd met1 track 3
   * - relaxed second pad level, for pads on adjacent lines
     - centred on 1.61
     - 0.42 um above the first (poly.2 corner to corner, see Folding)
   * - strict pad levels N1, N2 and P
     - set per gap
     - see End pads of the strict variant
   * - n-well edge
     - 1.305
     - hd edge
   * - psdm bottom
     - 1.385, or 1.805 in a relaxed half with pads at 1.61, 1.765 in both halves of strict xor2_1
     - 0.11 um past the highest pad licon top (licon.9), and never below 1.355 um, which keeps 0.38 um to the tap cell's psdm (psdm.1)
   * - met1 strap in the pfet row
     - 2.11 to 2.34
     - 0.14 um below the VPWR rail
   * - p-diffusion
     - up to 2.485
     - hd diffusion edge
   * - VPWR rail (met1)
     - 2.48 to 2.96
     - hd rail, shared by both halves

Met1 straps carry mcons, so they are 0.23 um tall (0.17 um mcon and 0.03 um
on each side, m1.4) and reach 0.06 um past the end mcons (m1.5). Two straps
of different nets that overlap in x are therefore at least one strap pitch
(0.37 um) apart in y. A strap centre lies between 0.73 um (0.14 um above the
VGND skirt) and 2.225 um (0.14 um below the VPWR rail). Inside that range
``rules.HEIGHTS`` holds the allowed heights of a half, 34 of them, each with
the feature that places it. These are the two ends, the hd tracks 2 to 6
(where the router lands on a pin), the low and high pad licons (1.19 and
1.61 um, where an mcon sits on a pad), and each of these moved by whole strap
pitches. For example, 1.56 um is one pitch above the low pad licon, and
1.855 um is one pitch below the VPWR rail's limit.

Li1 runs vertically only, 0.17 um wide, on columns and line positions. A
column and the next line position are only 0.23 um apart, so their li1 must
be 0.17 um apart in y (li.3). The wiring assignment (see Folding) keeps that
window, diffusion contacts are placed only where it holds, and a placement
that cannot keep it is refused.

Pin access
----------

Every input and output pin must keep at least two access points for the
router. An access point is an hd met1 track (y = 0.17 + 0.34 k um) at which
an mcon fits entirely on the pin's li1 and its met1 landing, 0.29 um by
0.23 um as in the kit's L1M1_PR via, stays 0.14 um (m1.2) from all other
met1: rails, skirts, straps of other nets, and straps of the pin's own net,
which the LEF writes as obstructions because only the labelled li1 is the
pin. The wiring assignment picks two such tracks for every pin, grows the pin's
li1 along its line or column to both, within its half, and keeps every met1
landing clear. Diffusion contacts are placed after that, and contacts on the
neighbouring columns give way to the pin (li.3). The generator counts the
access points of every pin again once the li1 is final and refuses the
placement, naming the pin, when a pin keeps fewer than two.

Sign-off's lef check compares the LEF with the layout but does not ask
whether a router can reach a pin, so ``tests/test_pin_access.py`` runs
OpenROAD's ``pin_access`` on one instance of each cell in the orientations
R0, MX, MY and R180 and fails on any signal pin without an access point.

Antenna areas
-------------

Each input pin in the LEF carries its ANTENNAGATEAREA and each output pin its
ANTENNADIFFAREA, in um² and in the place and number format of the hd LEF, so
that OpenROAD's ``check_antennas`` and ``repair_antennas`` see the gates and
drains behind our pins. The LEF writer traces the nets on the GDS with
klayout's LayoutToNetlist over diff, poly, licon, li1, mcon and met1, with the
diffusion cut apart at every gate. The gate area of a pin is the poly over
diffusion on its net. The diffusion area is the source and drain diffusion on
its net, and a drain shared by two devices counts once at its drawn size, as
in hd. Magic splits such a drain between the ad of one device and the as of the
other, so the sum over the terminals on the net gives the same figure. An
input that reaches no gate, or an output that reaches no diffusion, stops the
LEF writer with an error that names the pin.

.. list-table::
   :header-rows: 1

   * - pin
     - odrel_strict__xor2_1 (um²)
     - odrel_relaxed__xor2_1 (um²)
     - sky130_fd_sc_hd__xor2_1 (um²)
   * - A, ANTENNAGATEAREA
     - 0.318
     - 0.4305
     - 0.495
   * - B, ANTENNAGATEAREA
     - 0.318
     - 0.4305
     - 0.495
   * - X, ANTENNADIFFAREA
     - 0.2864
     - 0.470
     - 0.8005

``tests/test_antenna.py`` checks the strict gate areas against W x L of the
CDL, the X diffusion against the ad and as of the Magic extraction, and the
hd xor2_1 figures computed from the kit's GDS against its LEF.

Finger limits
-------------

In the relaxed variant the pads sit on lines between the rows, so the pad
row sets the limits. A gap staggers its pads when folding puts pads on two
adjacent lines of it (see Folding). The second pad level at 1.61 um then moves
psdm up, and the pfets of that half take the staggered row below. In xor2_1 a
half staggers as soon as one of its regions folds, and the other half keeps
the one-finger limits. In the strict variant the end pads of each half set
its limits (next section). Before any pads, a strict half is bounded only by
the frame, at 0.65 um for nfets (nsdm.5a at the hd nsdm edge) and 1.00 um for
pfets (difftap.8 inside the n-well), and ``rules.limits("strict")`` gives these.

Sizes are checked against the limits of their half when they are read. We
fold the cell at the given counts and find its pads for this, without wiring
it, so relaxed nor_p at 0.97 um beside nor_n at two fingers is refused at
once, with nor_p, the lower half and its 0.55 um limit named. Sizes handed to
the generator directly are checked the same way, and the fold cases and the
tuning grid are sized to these limits.

.. list-table::
   :header-rows: 1

   * - variant
     - nfet finger (um)
     - pfet finger (um)
     - binding rule
   * - relaxed
     - 0.36 to 0.65
     - 0.42 to 0.97
     - nsdm top at 1.015 um (nfet), psdm at 1.385 um with psd.5a (pfet)
   * - relaxed, staggered pads
     - 0.36 to 0.65
     - 0.42 to 0.55
     - psdm at 1.805 um with psd.5a (pfet)
   * - strict, frame only
     - 0.36 to 0.65
     - 0.42 to 1.00
     - nsdm top at 1.015 um (nfet), n-well edge at 1.305 um with difftap.8 (pfet)
   * - strict, each half of xor2_1 at one finger
     - 0.36 to 0.65
     - 0.42 to 0.59
     - N2 at 1.485 um with licon.9 and psd.5a (pfet), below a 0.65 um nfet

The strict pfet limit falls to 0.58 um when the nfet of the same half is at
0.65 um, because licon.14 then lifts N1 from 1.065 to 1.075 um. The tuning
grid gives each strict pfet the limit that its half's nfet width leaves.

An nfet finger under 0.42 um is written as special_nfet_01v8, because Magic
extracts that device under areaid.standardc. pfets are pfet_01v8, where hd
uses pfet_01v8_hvt.

Folding
-------

``cells/NAME/placement.toml`` describes a cell at one finger. Each region is
a chain of nets with its half, row and first column. ``[[pad]]`` names, per
net, the gap that takes the pad of a line running through both halves.
``[[strap]]`` names, per net, a half and the places it joins (its height is
left to the wiring assignment):

* a region: the net's columns in it, in all fingers;
* ``pad``: the net's pad lines in that gap;
* a column ``cN`` or line ``lN`` given at one finger.

``[pins]`` puts a pin on ``pad`` or on a column or line. No column of a
region is written down, so a fold breaks nothing. The cell width is not
given either. It follows from the widest row.

``odrel/fold.py`` folds a region with count f by mirroring its chain f times,
so n, B, m, A, VPWR becomes n, B, m, A, VPWR, A, m, B, n at two. A chain that
starts and ends on one net may also repeat, so VGND, B, q, A, X, n, VGND
becomes VGND, B, q, A, X, n, VGND, B, q, A, X, n, VGND. Each finger
adds the region's gate count to its row, and what lies to its right in that
row moves by as much. A column or line named at one finger moves by the
largest growth of the rows of its half to its left. A place inside a region
is refused, with the region named. The nfet and pfet rows of a half fold
independently.

In the relaxed variant ``odrel/pads.py`` then finds the gate segments of
each line. The strict variant cuts every gate line instead (see End pads of
the strict variant). A line whose two rows in a half carry one net runs
through the gap. A line whose rows
differ is cut in the gap, and each gate segment gets its own pad. A line
carrying one net in both pfet rows runs through the middle, as at one
finger. A segment confined to one half takes its pad in that gap. A segment
through both halves takes its pad in the gap that ``[[pad]]`` names. A net
with pads in a gap then takes a pad there on each segment that reaches that
gap, so its full-height lines join the gaps. A cut line with two nets is
refused, because it would need two pads on one line in one gap. A dummy
beside a cut gate segment is shortened to poly.2 from it, and is refused if
it no longer spans its region's diffusion.

Pads on adjacent lines of one gap are 0.19 um apart across the pitch, so they
are staggered. One level stays on the pad track (1.19 um) and the other is
0.33 + 0.09 = 0.42 um above it (1.61 um). The 0.09 um is
sqrt(0.21^2 - 0.19^2) = 0.0894 um, poly.2 corner to corner, on the 0.01 um
grid. A pad alone keeps the pad track. The npc squares of staggered pads are
0.09 um apart, so one band covers each such group, and the generator refuses
a band that comes within 0.09 um of a diffusion licon (licon.4). Pads at
1.61 um move psdm to 1.805 um, so the pfets of that half must be narrower
(the staggered rows of the limits table).

``odrel/wiring.py`` resolves the listed straps at the folded positions and
adds two kinds of strap:

* the copies of a non-series net in a folded region are joined, unless a
  listed strap names the region;
* the pads of one net in one gap are joined.

Wiring assignment
~~~~~~~~~~~~~~~~~

``odrel/assign.py`` wires the whole cell as one integer program, solved by
scipy's ``milp`` (HiGHS). Every item below has a set of options, and the
program picks exactly one option per item.

.. list-table::
   :header-rows: 1

   * - item
     - options
   * - run of pads on adjacent lines of a gap (relaxed)
     - low level first, or high level first; the strict levels are fixed
       before the program by the end-pad search
   * - strap (listed, copy or join)
     - each height of ``rules.HEIGHTS`` in either half from which li1 reaches
       every place that the strap joins
   * - pin
     - each place of the pin (a pad line of its net, or its column), with
       each pair of hd tracks of its half

An option carries the shapes that it adds. For a strap these are its met1
and mcons and the li1 from each mcon to the fixed li1 of its strip. For a
run they are the pad li1 at the chosen levels, and for a pin its li1 up to
both tracks and the router's landing on each. The rails, skirts, rail
contacts and lone pads are fixed shapes. The li1 of one net on one column
or line is one strip: one per row on a region's column (it splits at the
pad track), one per half on a line, and one over the whole height on a
column that the placement names. Two options on one strip therefore draw
their hull, and a variable for the pair stands for it. Every two shapes that
break m1.2, li.3 or ct.2, or a landing that comes within m1.2 of any met1,
exclude their options from each other. The m1.4 and m1.5 enclosures are
part of the strap's shape. An option whose shapes break a rule with the
fixed shapes is dropped before the solve.

A strap of a pfet row may take a height in the pfet row of the other half.
Its li1 then crosses the VPWR rail on its columns, and the program turns it
down wherever the other half's li1 or contacts are in the way. Poly lines
that run through the middle keep the segments of ``odrel/pads.py``, so the
program does not cut them.

The objective is the least wire: the met1 length of every strap plus the
li1 that each option adds to the fixed li1 of its strip. The li1 that a pair
adds between two options is not counted. The generator draws the chosen
wiring and runs its own checks on it (every net in one piece, contacts, npc
bands, and access points on the final li1). A wiring that fails them is
excluded and the program solved again, up to 25 times, after which the
generator refuses the cell as undecided. The rows of the program are
necessary conditions, so when it has no solution, no wiring of that
placement keeps the rules. The refusal then names the groups of rows that
bind, found by a deletion filter over the groups (one group per rule and pair
of nets, such as "m1.2 between B and n"). Corners are compared by their x or
y separation, as the generator's checks compare them, which is stricter
than the kit's Euclidean corner spacing.

When no wiring exists with every fold mirrored, the folded regions whose
chain starts and ends on one net are tried with repeated copies, in every
combination, and the refusal lists the outcome of each order. On a region's
column, li1 stays in its row, and only a column that the placement names by
number crosses a gap.

Series nodes
~~~~~~~~~~~~

A node that occurs once inside a region's chain and nowhere else in the cell,
such as m of nor_p or q of aoi_n, becomes one separate diffusion island per
finger (review R20). We chose to have the schematic write one series stack
per finger through such a node, named m, m_1, m_2 and so on as the layout has
it, rather than strap the copies together. Devices that touch no series
node keep one line with m = f. LVS decided the choice. With the stacks,
signoff's lvs passes the fold cases below. In a scratch configuration that
pointed odrel_strict__xor2_1_nor_p2 at a schematic with one node m and
m = 2 on both pfets, ``signoff run --only lvs`` failed with "12 nets in the
layout, 11 in the schematic". Strapping the copies would add met1 and li1 on
a node that needs no joining to work.

Fold cases of xor2_1
~~~~~~~~~~~~~~~~~~~~

``python -m odrel folds`` draws every combination of one and two fingers of
the four regions of xor2_1, and each region alone at three and four, in both
variants, into ``build/folds/``. A case is named by its counts in the order
nor_n, nor_p, aoi_n, aoi_p, so odrel_strict__xor2_1_f1121 has aoi_n at two
fingers. Each region takes its committed width divided by its count, rounded
up to the 0.01 um grid and never below the minimum, and no wider than the
limit of its half at those counts (see Finger limits). ``make folds``
then runs ``signoff run signoff/folds.toml --only drc,lvs`` on the cases that
build, and the folds command fails when those differ from the list in
``signoff/folds.toml`` or when a case is left undecided.

Each case is decided within one budget of 5000 branch-and-bound nodes
(``assign.NODES``). Every solve counts at least one node, and the budget
covers the re-solves after the full checks, every chain order, every
placement and the deletion filter that finds the binding groups. A case that
spends it is refused as undecided (``generate.Undecided``), which the table
would show as such. The node counts depend on the HiGHS release, so the table
names the scipy and HiGHS versions that ``constraints.txt`` pins.

The generator tries the placements of ``placement.toml`` in order and keeps
the first that wires. A placement moves on to the next only when it is proven
to have no wiring (or its half limits refuse the widths), and the deletion
filter runs only when the last placement is refused too, so a case that
falls through to ``wide`` spends one node per chain order on ``narrow``.

The table below was written by ``python -m odrel folds --table doc/folds.rst``
on the 8-core development machine, with each worker pinned to one core. The
time is the generator's wall-clock time per case (strict / relaxed),
including the GDS, CDL and LEF, and the first case of each worker also
carries the worker's start (about 1 s). The node count is that of the whole
decision, and the placement column names the placement that built.

.. include:: folds.rst

Every case builds in both variants. ``narrow`` builds 11 of the 24 in each
variant, at 7 to 16 sites: the NOR2 folds at every count, aoi_n alone at two
and four, and nor_n with aoi_n at two. ``wide`` builds the other 13, at 11 to
17 sites: every case with aoi_p above one finger, nor_p with aoi_n at two, and
aoi_n at three. No fold takes longer than 2.3 s or more than three nodes. In the run
of ``make folds`` named under Run times, all 48 passed signoff's drc (48 of
48) and lvs (96 of 96) and the licon.9 check.

Before ``wide`` was added, ``narrow`` alone refused aoi_p at two, three and
four fingers, nor_p with aoi_n at two, and aoi_n at three, each with its
binding groups. Those refusals took 4 to 29 s and 34 to 106 nodes, most of it
in the deletion filter (``python -m odrel folds --table`` at commit d2c9ab6,
where relaxed f2112 was the slowest at 29.0 s and 106 nodes). For aoi_p, B's
pin sits on a B pad in the upper gap, on line 2 or line 7, where three or
four straps pass. The landing on a track needs 0.37 um from every strap
centre, and with the strap of r held at least 0.17 um above the li1 of the
high pads, B keeps one access point on either line. ``tests/test_fold.py``
keeps these refusals of ``narrow`` as cases.

nor_n at two fingers, strict, lower half (the A pin on column 8, n on
column 1):

.. list-table::
   :header-rows: 1

   * - line
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - pfet row
     - dummy
     - empty
     - B
     - A
     - empty
     - dummy
     -
     -
     - dummy
   * - pad (um)
     -
     -
     - B at 1.61
     - A at 1.19
     - A at 1.61
     - B at 1.19
     -
     -
     -
   * - nfet row
     - dummy
     - empty
     - B
     - A
     - A
     - B
     - empty
     - dummy
     - dummy

Lines 4 and 5 are cut in the gap. The dummy of nor_p on line 5 starts
0.21 um above B's pad. The program put A's strap at 1.16 um, joining lines
3 and 4 to column 8, and B's join at 1.56 um, joining lines 2 and 5. Line 2
carries B's pad in both gaps.

Width and area of xor2_1 by the finger count of one region, from
``make folds`` (signoff's ``area_um2`` figures in
build/signoff/folds/report.json), with the placement that built:

.. list-table::
   :header-rows: 1

   * - region
     - count 1
     - count 2
     - count 3
     - count 4
   * - nor_n
     - narrow, 7 sites, 17.52 um2
     - narrow, 9 sites, 22.52 um2
     - narrow, 11 sites, 27.53 um2
     - narrow, 13 sites, 32.53 um2
   * - nor_p
     - narrow, 7 sites, 17.52 um2
     - narrow, 9 sites, 22.52 um2
     - narrow, 11 sites, 27.53 um2
     - narrow, 13 sites, 32.53 um2
   * - aoi_n (three gates)
     - narrow, 7 sites, 17.52 um2
     - narrow, 10 sites, 25.02 um2
     - wide, 14 sites, 35.03 um2
     - narrow, 16 sites, 40.04 um2
   * - aoi_p (three gates)
     - narrow, 7 sites, 17.52 um2
     - wide, 11 sites, 27.53 um2
     - wide, 14 sites, 35.03 um2
     - wide, 17 sites, 42.54 um2

Each area is the site count times 0.46 um times 5.44 um, and a test checks
this on the GDS and the LEF of the NOR2 folds and of aoi_n at two.

End pads of the strict variant
------------------------------

The strict variant follows the MAX LITHO template of the reference paper on
regular cell fabrics (section 3.1). Every line that carries a gate is cut in
the gap of its half, and each gate segment ends in its own pad, 0.27 um across
the line and 0.33 um along it. nfet segments take their pads on level N1 or
N2, and pads on adjacent lines are staggered between the two. pfet segments
take theirs on level P. A pfet line whose two halves carry one net runs
through VPWR as one segment and takes one pad, in whichever gap fits. Each
gap has its own N1, N2 and P height. ``rules.gap_heights`` derives them from
the rule table, the n-diffusion top t of the half, what each row holds on
the pad lines, and the contacts and straps beside them. ``pads.end_pads``
tries every staggering of each run of adjacent nfet pads and both gaps of
each pfet line through VPWR, keeps the assignment that leaves the most room
in its tighter half, and refuses with the net named where none fits.

All heights below are licon bottoms in the lower half (the upper half is its
mirror), and a pad's poly reaches 0.08 um below and above its licon.

.. list-table::
   :header-rows: 1

   * - level or edge
     - least height
     - rule
   * - N1
     - t + 0.19
     - licon.14 to the n-diffusion
   * - N1 beside a contacted column
     - 0.835
     - li.3: the lowest diffusion contact has its li1 up to 0.585 um
   * - N1 beside a drain strap
     - 1.065
     - li.3: the strap's mcon, at the lowest strap height, has its li1 up to 0.815 um
   * - N2
     - N1 + 0.42
     - poly.2 corner to corner (0.33 + 0.09 um, see Folding)
   * - P on a line with an N1 pad
     - N1 + 0.54
     - poly.2 along the line (0.33 + 0.21 um)
   * - P beside an N1 or N2 pad
     - that level + 0.42
     - poly.2 corner to corner
   * - P above a dummy or empty nfet position
     - t + 0.29, or t + 0.155
     - poly.2 to the dummy, or poly.4 to the diffusion
   * - p-diffusion
     - top licon + 0.405
     - licon.9 and psd.5a, over every pad of the gap
   * - p-diffusion over an N1 or N2 line whose pfet gate has its pad elsewhere
     - that level + 0.59
     - poly.2 and poly.8
   * - p-diffusion
     - 1.485
     - difftap.8 inside the n-well

A P pad on an N2 line would leave less than the two least widths, and two P
pads on adjacent lines have no second level to stagger onto, so both are
refused. With N1 bound by licon.14 alone, a half whose gap holds N1 and N2 and
a pfet gate over N2 leaves 2.25 - 1.20 = 1.05 um between the hd diffusion
edges (0.235 and 2.485 um) for its nfet and pfet together. A P pad beside N2
moves the p-diffusion to t + 1.435 um and leaves 0.815 um. The tests in
``tests/test_endpads.py`` check each of these heights against this
arithmetic and refuse each level 0.005 um below its least height.

The floors bind in practice. A NOR2 or NAND2 nfet region has its output drain
on a column beside each of its gate lines, and that drain is strapped, so
N1 sits at 1.065 um and N2 at 1.485 um whatever the nfet width. *Odrel
architecture* puts this floor at 1.055 um, which leaves out 0.01 um of the
0.08 um that li.5 asks of li1 around the pad's licon. A P pad beside N2 would
then need p-diffusion from 2.31 um, so xor2_1's pfets must stand clear of
its nfet pads. ``python -m odrel endpads xor2_1`` fits the end pads to each
placement, and with ``--search`` it also tries every first column from 2 to 6
and both directions of every region's chain. The narrow and wide placements
are refused (A or B beside an N2 pad at 2.31 um), and the narrowest moved
placements that take the end pads are 11 sites wide, with the nfet and pfet
regions of each half on separate lines.

The wiring adds two sites. Adjacent pfet lines of one net pair (B and A of
the NOR2 stack, and B, A and n of the AOI21 pull-up) cannot all take pads in
one gap, so B's pfet line takes its pad in the upper gap and A's in the lower.
The nfet pads of A and B in the other gap then reach them only through a
column that crosses between the halves, and so does n. The strict placement
of xor2_1, ``ends``, gives A, B and n a column each (c2, c3 and c12) and lands
X on column 1:

.. list-table::
   :header-rows: 1

   * - half
     - nfet gates (pads)
     - pfet gates (pads)
   * - upper
     - B, A, n on lines 4 to 6 (N1, N2, N1)
     - B, A, n on lines 8 to 10 (B and n at P)
   * - lower
     - B, A on lines 4 and 5 (N1, N2)
     - B, A on lines 8 and 9 (A at P)

The pfet lines 8 and 9 run through VPWR. At the committed sizes both gaps have
N1 at 1.065 um, N2 at 1.485 um and p-diffusion from 1.89 um (licon.9 and
psd.5a above N2). The P pads sit lower, where only licon.14 binds in the
lower gap (0.985 um) and poly.2 to the nfet dummy below in the upper gap
(0.925 um).

With one P level the strict xor2_1 folds no region. A folded pfet region
puts pfet pads on adjacent lines that the other half's pfet row does not
share, and a folded AOI21 nfet region runs its nfet pads under the pfet
lines. ``fold.end_counts`` finds only one finger everywhere and nor_n at two
fingers, and the wiring refuses the second on m1.2. The fold table
(``doc/folds.rst``) gives each refusal, and ``signoff/pending`` keeps
``fabric:strict-folds`` open.

Where the kit differs from the architecture
-------------------------------------------

We followed the kit's decks where they disagree with *Odrel architecture*.

* The implant edges of the tap cell bind. Its nsdm starts 1.395 um and its
  psdm ends 0.975 um from the VGND edge, so our nsdm must end at 1.015 um and
  our psdm start at 1.355 um or higher (nsdm.1 and psdm.1, 0.38 um). With 0.125 um of
  implant around diffusion, the relaxed nfet limit is 0.65 um, not 0.68 um.
* A poly licon must be 0.11 um from drawn psdm (licon.9), so psdm starts
  at 1.385 um in a half with pads, 0.03 um above the hd edge, and the
  p-diffusion stays 0.125 um inside it (psd.5a). The relaxed pfet limit is
  0.97 um. Neither of the kit's decks that signoff runs checks licon.9
  against drawn psdm. Magic checks a 0.235 um stand-in to p-diffusion and
  the KLayout deck leaves the rule out, so an earlier xor2_1 with psdm from
  1.355 um passed signoff 0.03 um short. Our own check,
  ``python -m odrel check``, measures every poly licon against drawn psdm
  in each generated GDS and fails below 0.11 um, and ``make cells`` runs it.
* A contacted diffusion end needs 0.125 um past its column (licon.5a), a
  little more than the 0.105 um that follows from 0.335 um past the gate
  centre in *Odrel architecture* (Fabric).
* Source mcons on a VGND rail collide with the mcons of an hd cell sharing
  that rail (case S1 of the design review). The VGND skirt above fixes this.
  In a scratch copy with the source mcons moved inside the 0.48 um rail (0.04
  to 0.21 um) and li1 let down to 0.03 um, ``signoff run signoff/odrel.toml
  --only abutment,drc`` passed drc of each cell alone but failed abutment on
  ct.2 and li.3 against fill_1, inv_1 and decap_4.
* Our site is not unithd, so signoff places no kit tap by default. The
  configuration names sky130_fd_sc_hd__tapvpwrvgnd_1 as the tap.

xor2_1
------

xor2_1 is NOR2 into AOI21, as in hd. The NOR2 sits in the lower half and the
AOI21 in the upper half. The strict cell uses the ``ends`` placement of the
previous section. The relaxed cell uses the ``narrow`` placement below, where A
and B run the full height so that their pads can go to different halves. Line
positions 0 to 6 hold:

.. list-table::
   :header-rows: 1

   * - line
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - upper half
     - dummy
     - empty
     - B (pad)
     - A
     - n (pad)
     - empty
     - dummy
   * - lower half
     - dummy
     - empty
     - B
     - A (pad)
     - empty
     - dummy
     - dummy

Net n leaves the NOR2 in met1: a strap in the nfet row joins the two nfet
drains to column 1, and a strap in the pfet row joins the pfet drain to it.
Column 1 climbs in li1 into the upper half, where its strap runs at
3.88 um from the cell edge to the pad on line 4, below the pad track, so
that the B pin keeps the tracks at 4.25 and 4.59 um. An
earlier xor2_1 ran this strap over the B pad on the pad track, and OpenROAD
found no access point for B (DRT-0073). In the upper half, column 6 joins the
nfet and pfet drains of X and carries the X pin. In the lower half, a strap
at 1.16 um, inside the li1 of A's pad, joins it to column 6, which carries
the A pin with the tracks at 1.87 and 2.21 um. An earlier xor2_1 had the A pin on its pad line;
the pads and joins that a fold of the NOR2 adds in the lower gap take every
track of a pin there (see Folding).

This is the ``narrow`` placement, the first in ``placement.toml``. It cannot
fold aoi_p at all, nor nor_p and aoi_n together, so the file carries a second
placement, ``wide``, one site wider at one finger. Its regions all start on
column 3, with the chains reordered so that A takes line 3 and B line 4 in
every row:

.. list-table::
   :header-rows: 1

   * - region
     - chain
   * - nor_n
     - VGND, A, n, B, VGND
   * - nor_p
     - VPWR, A, m, B, n
   * - aoi_n
     - X, A, q, B, VGND, n, X
   * - aoi_p
     - r, A, VPWR, B, r, n, X

Both input pins sit on column 1, left of every region, so no fold moves them
and no strap of a folded region passes over them. A's pad is in the upper gap
and B's in the lower, each joined to column 1 by a strap in its own half. n's
drains join on column 2, which climbs in li1 to n's pad in the upper gap, and
X's pin is on column 7, right of the AOI21. The generator takes ``wide`` only
where ``narrow`` is proven to have no wiring, so the committed one-finger
relaxed cell keeps 7 sites. Both carry ``variants = ["relaxed"]``, and ``ends``
carries ``variants = ["strict"]``.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - against hd xor2_1 (8.76 um2)
     - fingers (nor_n, nor_p, aoi_n, aoi_p, um)
   * - odrel_strict__xor2_1
     - 13
     - 5.98
     - 32.53
     - 3.7 x
     - 0.56, 0.58, 0.40, 0.58
   * - odrel_relaxed__xor2_1
     - 7
     - 3.22
     - 17.52
     - 2.0 x
     - 0.42, 0.84, 0.64, 0.97

The areas are the ``area_um2`` figures of ``signoff run signoff/odrel.toml
--only drc,lvs`` (build/signoff/odrel/report.json), and the widths are the
committed sizes of ``python -m odrel tune`` (cells/xor2_1/sizes.toml). Each
cell has one finger per region. The strict cell pays for its end pads with six
sites, and its pfets stay at or below 0.59 um because N2 at 1.485 um sets
psdm. The
relaxed cell needs only one pad row per half and spends its room on wider
fingers.

Run times
---------

Measured on the 8-core development machine, wall clock, before the strict
variant took its end pads (the times of the current CI run are in
``README.md``):

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - ``signoff extract signoff/odrel.toml`` (both xor2_1 variants)
     - 3.1 s
   * - ``signoff run signoff/odrel.toml`` (both variants and the routed block, whole run with the two planted faults)
     - 122 s
   * - ``make folds`` (48 fold cases, every one drawn and judged by drc, lvs and licon.9)
     - 22 s
   * - ``python3 -m pytest -q tests/test_pin_access.py`` (three OpenROAD runs, fold cases drawn on every core)
     - 72 s
   * - ``.ci/run`` on a clean clone, with the new ``build/venv``, build, routed block, the CI grid of the tuning loop, tests, fold cases and sign-off
     - 15 min 8 s
