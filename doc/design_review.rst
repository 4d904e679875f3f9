Design review
=============

Before any cell was drawn, the plan in *Odrel architecture* went through an
independent review, which worked concrete cases from normal operation, from
the limits of the fabric and from the time budgets.
Every row below is a case that held when it was checked against the kit, and
the row gives the fix (or the reason there is none yet) and what covers it now.

In the last column, "signoff" is the machine's sign-off command and the word
after it names one of its checks (drc, lvs, abutment, lef, pex, original,
routed, logic, liberty, arcs). Our own tests are the pytest files under
``tests/``. Cases without a fix yet stand as rows in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A boundary dummy centred on the cell edge reaches 0.075 um into the next cell. Beside hd dfxtp_1 it comes 0.035 um from hd poly (poly.2 needs 0.21 um) and 0.06 um from hd diffusion (poly.4 needs 0.075 um).
     - serious
     - Lines sit on site centres, which puts the boundary dummies 0.155 um inside the edge.
     - signoff abutment with inv_1, buf_1, dfxtp_1, decap_4, tapvpwrvgnd_1 and fill_1 of sky130_fd_sc_hd (``library.abuts``) passes on odrel_strict__xor2_1. signoff routed runs Magic's and KLayout's DRC on the block from ``make block``, where both variants sit beside hd cells and taps.
   * - R2
     - A 0.48 um li1 rail that ends at the cell side is 0.127 um from the li1 of hd xor2_1, and li.3 needs 0.17 um.
     - serious
     - The rails are drawn in met1 only.
     - The same abutment run as R1.
   * - R3
     - With an li1 rail across the middle, vertical li1 and horizontal met1, only poly could take a net from one half to the other. The NOR2 output of xor2_1 could not reach the AOI21 in the other half.
     - serious
     - There is no li1 rail, so li1 crosses the middle and lines may run the full height. The generator refuses a placement it cannot wire and names the net.
     - signoff lvs of xor2_1, where net n runs from the lower half to a pad in the upper half. ``tests/test_generate.py``.
   * - R4
     - Pads on adjacent lines at 0.46 um pitch are 0.19 um apart, against 0.21 um for poly.2. The A and B gates of the xor2 NOR2 stack are on adjacent lines.
     - serious
     - Strict has one pad row per half, and the generator refuses pads on adjacent lines in one half.
     - signoff drc of both xor2_1 variants and ``tests/test_generate.py``. The relaxed xor2_1 uses the same single pad row, so the staggered second row is not built yet.
   * - R5
     - The height budget was counted from the rail edge. The strict band as first written never bound, because licon.14 already kept diffusion off the nearest track, and both variants gave the same limits.
     - serious
     - Heights are counted from the cell edge. The strict band is the pad's met1 track together with the track on each side of it.
     - The band itself was later dropped (R16). ``tests/test_rules.py`` checks the maxima (relaxed nfet 0.65 um and pfet 0.97 um, and the strict frame before its end pads, 0.65 and 1.00 um) and refuses a width 0.01 um past each. ``tests/test_endpads.py`` checks the limits that the end pads give a strict half.
   * - R6
     - Source and drain li1 on site edges and pad li1 on lines are only 0.06 um apart (li.3 needs 0.17 um). A drain net from nfet to pfet then cannot pass a padded line in li1.
     - serious
     - The generator keeps li1 of a neighbouring column and line 0.17 um apart (li.3) and refuses a placement that does not.
     - signoff drc and ``tests/test_generate.py``.
   * - R7
     - An nfet finger under 0.42 um in areaid.standardc extracts as special_nfet_01v8, the only model with a bin there. A schematic that writes nfet_01v8 fails LVS and simulation.
     - serious
     - The CDL writer changes the model name at 0.42 um.
     - ``tests/test_rules.py`` and ``tests/test_views.py`` at 0.41 and 0.42 um, ``tests/test_tune_sim.py`` on each side of 0.42 um, ``tests/test_twins.py``, signoff lvs of every twin in ``signoff/twins.toml``, and the 0.42 um twin in ``reports/compare.md``.
   * - R8
     - With corners merged before the sigma comparison, a candidate at 3.9 and 3.0 % beats a twin at 3.5 and 4.0 % on the worse corner but misses at tt. Relative sigma also reports false misses when the tuned cell is faster.
     - serious
     - Absolute sigma is compared corner by corner, and the worst corner for delay and energy is a max. The rule stands in *Odrel architecture* (Tuning loop).
     - ``tests/test_tune.py`` (``test_sigma_below_is_absolute_at_each_corner`` with these numbers in both orders, ``test_worst_corner_is_the_greatest``) and the planted fault worst_corner.
   * - R9
     - A sigma from 16 draws has a standard error of about 18 %. In a resampling probe, a cell with no real gain passed at both corners one time in four.
     - serious
     - A one-sided F-test at 5 % decides the target, on 64 copies per corner in CI and 500 from ``make mismatch``.
     - ``tests/test_sigma.py`` (variance ratios just inside and just past the critical value, in both orders, at 64 and 500 copies) and the run of ``make study`` (*The study bench*, The sigma target).
   * - R10
     - The finger-width fault on a region tuned to one finger has no second finger to differ from. Regularity passes and only LVS fails.
     - serious
     - The patch aims at a region of two or more fingers, and a guard test fails if that region ever holds fewer.
     - Not built yet (regularity checker and its faults).
   * - R11
     - Every hd pfet is pfet_01v8_hvt. Changing only that model in hd xor2_1 moved an ss rise delay from 289 to 212 ps and tt leakage from 8.4 to 144 pA, so the comparison would measure the device rather than the fabric.
     - serious
     - A second hd reference uses pfet_01v8 at the same sizes, and our overheads are given against both.
     - ``reports/compare.md`` from the run of ``make study``, and ``tests/test_remeasure.py`` for the changed netlist.
   * - R12
     - Liberty on a 7 x 7 grid with every side state needs about 13,300 transients and an 8 s model load per session. That is about 46 min on two cores where the budget allowed 15.
     - serious
     - A 5 x 5 grid and one session per cell and corner. The edge trains gave way to one transient per edge (C1), and the budget was measured again on xor2_1.
     - Four sessions of xor2_1 took 61 s on two cores (doc/characterisation.rst, Run time). The projection for the sixteen cells is about 26 min on two cores, above the 12 min of the plan, and stays an estimate until xor3_1 and gt2_1 are characterised.
   * - R13
     - Every tuning candidate loads tt_mm and ss_mm (16 s) before its first transient. 80 candidates took 31 to 51 min per cell on two cores, and the 8 candidates of CI did not finish a first generation.
     - serious
     - 16 mismatch copies share one netlist, popsize is set and 120 candidates run from ``make tune`` only. CI runs a reduced-grid loop, and the optimizer is tested on a synthetic objective.
     - ``tests/test_tune.py`` (``test_search_keeps_to_its_budget``, ``test_search_finds_a_known_optimum`` on a synthetic objective) and ``make tune-ci`` in CI, which scores the CI grid of both variants end to end (five candidates in relaxed, three in strict).
   * - R14
     - The loop extracts RC, while signoff extraction writes C only by default and comes out 9 to 14 % faster. The loop and Liberty would disagree.
     - minor
     - ``parasitics = "rc"`` in the signoff configuration.
     - signoff pex, and signoff arcs, which passes all 103 items on both xor2_1 variants at tt and ss with the libraries characterised on that netlist.
   * - R15
     - On our own site, signoff pairs no kit cell with ours in the abutment check and tries 500 junctions in CI.
     - minor
     - ``library.abuts`` names the six kit cells of R1.
     - signoff abutment passes. The release run with 5,000 junctions has not been run yet.

Second reading
--------------

The changed plan was read a second time, and five more cases held. S1 is
fixed and S4 waits for the study bench. The other three are still open, and
the fix column gives the reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - Source mcons to the VGND rail come 0.06 um from the mcons on an hd rail in the row above or below, and ct.2 needs 0.19 um.
     - serious
     - The VGND rail has a met1 skirt up to 0.475 um from the cell edge. Source mcons start 0.275 um from the edge, which is 0.19 um past the hd mcons (they end at 0.085 um). Our li1 stays 0.255 um from the outer edges, 0.17 um past the hd li1 rail.
     - signoff abutment, with hd cells and taps in the rows above and below, and signoff drc. signoff routed runs the same decks on the block from ``make block``.
   * - S2
     - Input pads sit in the middle of their lines, while the requirement asks for them at the line ends.
     - serious
     - The strict variant now cuts every gate line in its gap and ends each segment in its own pad, on levels N1 and N2 for nfets and P for pfets (doc/fabric.rst, End pads of the strict variant). The relaxed variant keeps pads between the rows, as the MIN AREA template allows. Strict xor2_1 takes its own placement, ``ends``, at 13 sites.
     - ``tests/test_endpads.py`` (the gap heights against the plan's arithmetic, adjacent pads at one level refused, N1 and N2 built, a P pad on an N2 line refused, the search and its refusals). signoff drc, lvs, pex, lef, original, abutment and logic of odrel_strict__xor2_1 in ``signoff/odrel.toml``.
   * - S3
     - Because of the empty position at each region edge, an end gate has its nearest neighbour at 0.92 um while a middle gate has one at 0.46 um.
     - moderate
     - Open. A tied-off gate over extended diffusion beside each end gate would even out the spacing, but it costs a device and a pad at every region edge.
     - Listed in ``signoff/pending`` as ``fabric:end-gate-spacing``.
   * - S4
     - The study bench needs about 62 min of CI instead of the 8 min in the budget.
     - serious
     - The bench finds the worst arc on one nominal copy and runs the 64 copies on the two edges of that arc only.
     - The run of ``make study``: 28 sessions at two corners took 597 s on eight cores (*The study bench*, The bench).
   * - S5
     - Fixed line positions conflict with a finger count that the tuning loop varies.
     - serious
     - ``placement.toml`` gives each region at one finger as a chain of nets, and its pads, straps and pins per net, with no column of a region written down. The generator folds a region by mirroring its chain, moves what lies to its right, and places pads (staggered where adjacent), straps, pad joins and pins again (doc/fabric.rst, Folding). The NOR2 of xor2_1 folds to two, three and four fingers. A fold of its AOI21 is refused with the nets and the rule named, and stays open.
     - ``tests/test_fold.py``: chains whose ends are equal and differ, counts 0, 5 and garbled refused with file and line, shifts, the area of each fold, every region of xor2_1 at two fingers and nor_n at three and four in both variants. ``make folds`` runs signoff drc and lvs on the fold cases that build (``signoff/folds.toml``), and ``tests/test_pin_access.py`` runs OpenROAD's ``pin_access`` on them. The AOI21 cases are listed misses, ``fabric:fold-aoi21`` in ``signoff/pending``.

Repairs of xor2_1
-----------------

The review of the fabric revision found R17 in the committed cells, and a
probe that placed both xor2_1 variants in a small OpenROAD-flow-scripts block
found P1. Both cells passed ``signoff run`` with either fault. The same probe,
run again on the repaired cells through ``make finish``, found P2 in the
flow's power grid rather than in the cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R17
     - The pad licons of both xor2_1 variants reached 1.275 um from the VGND edge, and psdm started at 1.355 um, so they were 0.08 um apart where licon.9 needs 0.11 um. Magic checks a 0.235 um stand-in to p-diffusion and the kit's KLayout deck leaves licon.9 out, so signoff drc passed both cells.
     - serious
     - The frame draws psdm in each half 0.11 um past the highest pad licon of that half and never below 1.355 um (psdm.1 against the tap cell). The pfet limits follow from that edge and psd.5a, and they did not change. The decks' gap stays open as a ``tool:`` row in ``signoff/pending``.
     - ``python -m odrel check``, which ``make cells`` runs on every generated GDS, with its cases at 0.105 and 0.110 um in ``tests/test_licon9.py``. ``tests/test_rules.py`` (psdm edge) and ``tests/test_generate.py::test_psdm_clears_pad_licons``.
   * - P1
     - Net n's met1 strap ran on the pad track straight over the li1 pad of pin B. An mcon on B would short to it, and li1 cannot leave B because of the 0.06 um gaps to its neighbours, so global routing stopped with DRT-0073 (no access point) for B of every instance. Signoff's lef check passed the cell.
     - serious
     - Every pin keeps two access points, hd met1 tracks where an mcon and its L1M1_PR landing fit 0.14 um (m1.2) from other nets' met1. Pad pins grow along their line to a second track before the diffusion contacts are placed. The generator refuses a placement that leaves a pin with fewer and names the pin. The n strap of xor2_1 moved to the gap-p height below the upper pads. With folding, a pin's own straps count as well, since the LEF makes them obstructions, and pins may grow along a column; the A pin of xor2_1 moved to column 6.
     - ``tests/test_generate.py`` (a strap over B is refused, a pin with exactly two access points passes and one with one fails). ``tests/test_pin_access.py`` runs OpenROAD's ``pin_access`` on the built LEFs, and on the LEFs from before the fix in ``tests/cases/lef_before_pin_fix``, which must fail on B. The routed block (``make block``) uses both variants, and its detailed routing ends with no violation.
   * - P2
     - In a 70 x 70 um sky130hd block with 16 xor2_1 instances, the platform's pdn.tcl lays its met1 follow-pin rails from every row and takes the top edge of an R0 row as power. On a 5.44 um odrel_dh row that edge is a VGND boundary, so VDD rails landed on the outer VGND rail of every odrel cell and on the VGND pins of the hd cells in those rows. Detailed routing and KLayout DRC reported nothing, and the flow's power-grid check flagged only the one such boundary without an odrel cell on it.
     - serious
     - ``block/config.mk`` sets ``PRE_PDN_TCL`` and ``POST_PDN_TCL``. The first removes the odrel_dh rows before pdngen runs and the second rebuilds them with their names, origins, orientations and site counts, so the follow-pin rails come from the unithd rows alone and alternate VGND and VPWR every 2.72 um.
     - The fault ``pdn_rails`` in ``signoff/odrel.toml`` removes both scripts from a copy and runs ``make block``, and signoff's routed LVS then reports the ports vdd and vss shorted. On the block as built, the routed check passes.

Review of the fabric revision
-----------------------------

Rows of the review of the fabric revision that the folding of regions and the
strict end pads answer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R16
     - With pads at line ends, the three-track band of R5 leaves less than 0.78 um (nfet 0.36 plus pfet 0.42) for a strict half.
     - serious
     - The band is gone from both variants. The requirement as written, no diffusion under the met1 track nearest a poly contact, holds by itself, because that track's far edge is 0.24 um from the licon centre and licon.14, or licon.9 with psd.5a, keeps diffusion 0.275 um or more away. ``odrel/fabric/rules.py`` asserts this when it is loaded. The strict limits of each half come from its end pads.
     - ``tests/test_endpads.py``: ``test_strict_and_relaxed_limits_differ``, ``test_strict_limits_of_a_half_sum_to_the_height_table``, ``test_strict_limits_beside_a_strap``. ``tests/test_rules.py``: ``test_strict_limits_are_the_frame_before_end_pads``. The regularity checker, when built, tests the track on every pad (``check:regularity``).
   * - R18
     - A 0.27 x 0.30 um pad breaks licon.8a, and the plan's heights were 0.035 um low for a P pad beside N2.
     - serious
     - Pads are 0.27 x 0.33 um. The heights are N1 from t + 0.19, N2 0.42 um above it, a P pad 0.42 um above the level beside it or 0.54 um above N1 on its own line, and the p-diffusion 0.405 um above the highest licon.
     - ``tests/test_endpads.py``: ``test_heights_follow_the_hand_arithmetic`` (t + 1.20 and t + 1.435), ``test_each_level_just_past_its_limit_is_refused``, ``test_p_pad_on_an_n1_line_just_past_poly2_is_refused``. signoff drc of odrel_strict__xor2_1 and its twins.
   * - R19
     - An N1 pad beside a strapped nfet drain column must keep li.3 to the drain's li1, which reaches 0.815 um at the lowest strap.
     - serious
     - ``rules.FLOOR_STRAP`` puts such an N1 licon at 1.065 um or higher (0.815 + 0.17 + 0.08 um, with the 0.08 um of li.5 around the licon, where the plan had 1.055 um). The generator takes the floor of every pad line from the contacts and listed drain straps beside it, computes each half's limits from it, and refuses with the net named where a finger would fall under its minimum.
     - ``tests/test_endpads.py``: ``test_floors_follow_the_hand_arithmetic``, ``test_n1_beside_a_strapped_drain_below_its_floor_is_refused`` (1.05 and 1.06 um), ``test_four_adjacent_nfet_gates_alone_build``, ``test_four_adjacent_nfet_gates_under_series_pfets_are_refused_with_the_nets``, ``test_xor2_1_mid_line_placements_are_refused_with_a_net_and_ends_fits``. signoff drc of odrel_strict__xor2_1.
   * - R20
     - Folding nor_p to two fingers gives n, B, m, A, VPWR, A, m, B, n, with the two m nodes on separate diffusion islands. Netgen merges parallel devices only, so LVS finds one net more than the schematic.
     - serious
     - The schematic writes one series stack per finger through a node that occurs once inside a chain and nowhere else, named m, m_1 and so on as in the layout. Devices that touch no such node keep m = f. LVS decided: a scratch run with one node m and m = 2 for nor_p at two fingers failed with 12 nets in the layout and 11 in the schematic (doc/fabric.rst, Series nodes).
     - signoff lvs of the fold cases in ``signoff/folds.toml`` (``make folds``), with nor_p at two fingers. ``tests/test_fold.py``: ``test_series_nodes_of_xor2``, ``test_series_copies_are_named_per_finger``, ``test_cdl_stack_per_finger_through_series_node``, ``test_cdl_parallel_fingers_take_m``.
   * - R21
     - Staggered pads with one npc square each are 0.09 um apart, and npc.2 needs 0.27 um.
     - serious
     - One npc band covers each group of staggered pads in a gap, and a pad alone keeps its own square. The generator refuses a band that comes within 0.09 um of a diffusion licon (licon.4).
     - signoff drc of the fold cases in ``signoff/folds.toml``. ``tests/test_fold.py``: ``test_staggered_pads_share_one_npc_band``, ``test_npc_band_keeps_licon4_from_diffusion_licons``.

Found while drawing the strict end pads
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - With one P level, no gap takes pfet pads on adjacent lines. The pfet pairs of xor2_1 (B and A of the NOR2 stack, B, A and n of the AOI21 pull-up) can only take their pads on lines that run through VPWR, one gap each, so A, B and n each need a column that crosses the halves. Strict xor2_1 takes 13 sites (32.53 um2, 3.7 times hd xor2_1) and folds no region. ``fold.end_counts`` keeps only nor_n at two fingers besides one finger everywhere, and the wiring refuses that case on m1.2.
     - serious
     - Open. A second pfet level, or pfet lines through VPWR in pairs, would need a change of the plan. The tuning grid offers only counts whose end pads fit (``tune.nearest_counts``), and the strict cell is tuned at one finger.
     - Listed in ``signoff/pending`` as ``fabric:strict-folds``. ``tests/test_tune.py``: ``test_strict_offers_only_counts_whose_end_pads_fit``. The strict rows of ``doc/folds.rst`` give each refusal.
   * - E2
     - The plan's N1 pad from t + 0.11 um leaves out li.3 to the diffusion contacts beside the pad line. The lowest contact licon sits at 0.335 um (li.3 above the hd li1 rail), so its li1 reaches 0.585 um.
     - moderate
     - ``rules.FLOOR_CONTACT`` puts an N1 licon beside a contacted column at 0.835 um or higher, which binds for nfets under 0.41 um.
     - ``tests/test_endpads.py``: ``test_floors_follow_the_hand_arithmetic``. In each gap of strict xor2_1 an N1 line also has a strapped drain beside it, so the 1.065 um floor of R19 sets the gap's N1 level instead.

Found while characterising
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - An edge train holds each input state for one window only. The node between the series nfets of the AOI21 of xor2_1 floats in some states and had not settled by the next edge. For A falling with B at 1 at ss (0.04 ns, 0.5 fF), the train gave 98.1 ps, a transient from the operating point 103.0 ps, and signoff's arcs check 103.1 ps.
     - serious
     - One transient per edge, side state and grid point, each from the operating point of its starting state, in the same ngspice session.
     - signoff arcs on both xor2_1 variants at tt and ss. ``tests/test_characterize.py`` (edges, side-state pick, failed and missing measures) and ``tests/test_crosscheck.py``.
   * - C2
     - Strict xor2_1's fall_transition from A when !B read 252 ps at tt (0.01 ns, 0.5 fF), where the edge takes 60 ps, because a coupling dip crossed 80 %.
     - moderate
     - Both slew thresholds take their last crossing.
     - ``tests/test_characterize.py``, ``tests/test_crosscheck.py``.

Views in a block flow
---------------------

The views of xor2_1 were tried in Magic, Netgen, OpenSTA, OpenROAD, Yosys,
Icarus Verilog and Verilator beside sky130_fd_sc_hd (P3 to P7), and the
review of the third revision of the plan found T3 and T4 in the output
limits. signoff passed the cells with every one of these faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P3
     - Magic extracted xor2_1 with the ports VGND VPWR B A X. The GDS labelled VPB and VNB but drew no nwell.pin or pwell.pin under them, so a Netgen run against the CDL failed pin matching on both. hd xor2_1 extracts all seven ports.
     - serious
     - The frame draws a 0.17 um nwell.pin (64/16) under the VPB label on the VPWR line and a 0.17 um pwell.pin (122/16) under the VNB label on the lower VGND line, as hd does.
     - ``tests/test_body_pins.py``: Magic extracts every port from each built GDS, and the same GDS with the two pin shapes removed loses exactly VNB and VPB.
   * - P4
     - max_capacitance of X was 0.1 pF, the end of the load axis, where the slowest output slew is about 2 ns against max_transition 1.5 ns. OpenSTA reported no capacitance violation between about 0.066 and 0.1 pF.
     - serious
     - max_capacitance is the load at which the slowest output slew of any arc, edge and input slew reaches 1.5 ns, interpolated linearly between load grid points. X also carries max_transition 1.5 ns. Strict xor2_1 gets 40.1 fF at tt and 29.9 fF at ss (64.5 and 49.6 fF before it took its end pads).
     - ``tests/test_characterize.py``: crossings between grid points, the slower edge and the slower arc in both orders, the ends of the axis and garbled tables. The tt value against a second simulation is covered under T3.
   * - P5
     - OpenROAD's report_equiv_cells found strict and relaxed xor2_1 equivalent with matching footprint, so repair_timing could swap a strict cell for a relaxed one.
     - minor
     - Each cell carries a cell_footprint of its variant and function, such as odrel_strict__xor2.
     - ``tests/test_footprint.py`` runs report_equiv_cells on the committed LEF and tt Liberty beside hd. The variants stay equivalent by function, and with ``-match_cell_footprint`` no cell of the other variant is offered. ``tests/test_liberty.py`` covers the footprint names.
   * - P6
     - A netlist that instantiated xor2_1 without power pins failed ``verilator --lint-only`` (PINMISSING on VGND).
     - minor
     - Each model is a celldefine module whose power ports exist only under USE_POWER_PINS, inside an include guard. Its first line names the Liberty and grid point of its specify values.
     - ``tests/test_verilog.py``: a netlist without power pins compiles in Icarus Verilog and lints clean in Verilator without the define. With the define, the same netlist gives PINMISSING on VGND, and one with power pins passes. A model with its last endif removed fails in both tools.
   * - P7
     - Liberty leakage of strict xor2_1 at tt was 2 to 11 % above a second simulation (A&!B 0.193 against 0.174 nW). The whole gap came from ngspice's default gmin of 1e-12 S.
     - minor
     - The characteriser sets gmin to 1e-15 S. A&!B is now 0.174 nW.
     - ``tests/test_crosscheck_limits.py`` runs the A&!B state in a hand-written deck at 1e-15 S and at a tenth of it (0.17396 and 0.17394 nW) and compares it with the library within 1 %. At the old 1e-12 S the deck gives 0.1934 nW, which the test must see as more than 2 % above the library.
   * - T3
     - signoff does not simulate max_capacitance. For strict xor2_1 at ss (before the end pads) the rise slew reached 1.5 ns at 49.6 fF, while the fall slew would have given 88.9 fF, so a limit taken from the wrong edge would pass every check.
     - serious
     - The limit is taken from the slowest edge (P4), and one tt value is compared with a second simulation at that load.
     - ``tests/test_characterize.py::test_max_capacitance_of_strict_xor2_at_ss`` gives 29.9 fF from the committed tables of the end-pad cell, and 58.1 fF from the fall tables alone. ``tests/test_crosscheck_limits.py`` simulates the committed tt limit in a hand-written deck and requires the slowest slew there within 5 % of 1.5 ns, while the slowest fall and the slowest slew at half the load are not. On the earlier cell that limit was 64.47 fF, with 1477 ps, 828 ps and 852 ps.
   * - T4
     - hd xor2_2's max_capacitance is 1.69 times that of xor2_1, so our xor2_2 would land near 110 fF, past the 0.1 pF end of the load axis.
     - minor
     - The characteriser refuses a cell whose slowest slew stays under max_transition to the end of the load axis, and names the cell and corner, so the axis must grow before a drive-2 cell is characterised. The axis is still one for the whole library, because only xor2_1 is built.
     - ``tests/test_characterize.py::test_max_capacitance_at_the_end_of_the_axis``, with the last slew at 1.5 ns and 0.1 ps under it.

Folding and wiring
------------------

A separate mismatch bench found strict xor2_1 spreading about twice as much
as hd xor2_1 with its pfets changed to pfet_01v8 (P8). Folding is the way
past the single-finger limits, and the review of the third revision showed
that a wiring program per half cannot fold the AOI21 (T2).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P8
     - Strict xor2_1 had 6.3 ps of delay sigma at tt and 11.4 ps at ss against 3.2 and 5.0 ps for hd xor2_1 with pfet_01v8 (64 copies, worst arc). hd's devices are 0.65 and 1.0 um, above every strict single-finger limit, and the generator folded one NOR2 region at a time only. nor_n and nor_p at two fingers together failed li.3 between B and n, and either AOI21 region at two fingers failed m1.2.
     - serious
     - One exact wiring assignment per cell (``odrel/assign.py``), and the li1 of a named column joined over the whole height only for the net that the placement names there. The li.3 failure came from column 6, which X's pin names in the upper half, merging n's nfet and pfet li1 in the lower half.
     - The fold outcome table in *Odrel fabric*, Fold cases of xor2_1, written by ``python -m odrel folds --table doc/folds.rst``. Eight of the eighteen combinations build in each variant, nor_n and nor_p at two together among them, and all sixteen pass signoff drc and lvs (``make folds``). ``tests/test_fold.py`` and ``tests/test_assign.py``. The sigma of folded sizes is left to the tuning loop.
   * - T2
     - aoi_n at two fingers puts the pads B A n n A B on six lines of the upper gap. A program per half has too little met1 height there for the B and A joins and both straps of X, and cannot consider li1 crossing VPWR.
     - serious
     - One program per cell, with the stagger order of each run of pads, the height of every strap in either half (so a pfet-row strap may cross VPWR in li1) and each pin's place and tracks as variables, over the heights of ``rules.HEIGHTS``. The repeated chain order is tried where the mirrored fold has no wiring. Poly lines through the middle are not cut by the program.
     - The fold outcome table: aoi_n at two builds mirrored in both variants and passes signoff drc and lvs. aoi_p at two is refused with the binding groups named, and fabric:fold-aoi21 in ``signoff/pending`` keeps the track arithmetic (B's pin keeps one access point).


A fresh machine and the solver
------------------------------

A review of the fold work on a new machine, and 80 random sizes of xor2_1,
found that the build leant on packages left from earlier sessions, that a
width limit was reported as a wiring refusal, and that the wiring depended
on the HiGHS release.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P9
     - On a machine whose ``python3`` has klayout and numpy but no scipy, ``make`` stopped at ``python3 -m odrel build`` with ModuleNotFoundError, because ``odrel/assign.py`` imports scipy and the package was installed only by ``make test``, after the build.
     - serious
     - Every target that runs the package depends on ``make venv``, which makes ``build/venv`` without the machine's site packages and installs the package with its test extra. ``.ci/run`` makes that environment anew in every run.
     - ``.ci/run`` on a clean clone, on a machine whose ``python3`` has no scipy or pytest. ``tests/test_imports.py`` fails on any import that ``pyproject.toml`` does not list, with an unlisted, an unknown and a garbled case.
   * - P10
     - 56 of 80 random sizes put a pfet finger between 0.55 and 0.88 um into a half whose gap staggers its pads. ``read_sizes`` passed them, and the generator refused each after 4 to 40 s as a wiring refusal.
     - serious
     - The limits of a half follow from the variant and from whether its gap staggers at the asked counts, and sizes are checked against them when they are read, with the region, width and limit named. ``library.fold_sizes`` uses the same limits.
     - ``tests/test_limits.py``: a pfet finger at the staggered limit of each half builds in both variants, 0.01 um past it is refused when read, and an unfolded half keeps the single-finger limit at and just past it.
   * - P14
     - Some fold refusals took up to 110 s, and a trial placement ran two workers for 14 minutes without a decision, because the node limit held per solve while the re-solves and the binding-group search multiplied it. aoi_n built at two and four fingers but never at three.
     - minor
     - One budget of 5000 branch-and-bound nodes for the whole decision of a case, every solve counting at least one, with the re-solves, the chain orders and the binding-group search included. Past it the case is undecided (``generate.Undecided``), never refused as having no wiring. The fold cases include each region alone at three and four fingers.
     - ``tests/test_assign.py``: the aoi_p case at a budget of 10 nodes is undecided and not built, and at 1000 it is refused with no wiring. A budget of zero or a garbled one is refused. ``doc/folds.rst`` gives each case's node count, and aoi_n at three is refused there with its binding groups.
   * - T8
     - With numpy and scipy unpinned and a new environment in every CI run, a new HiGHS may return the other of two wirings of equal cost, which changes the GDS and the LEF and fails signoff rebuilt. It also counts nodes differently.
     - serious
     - Exact versions of every Python package in ``constraints.txt``, used by every install. Each option carries a fixed tie-break, below one nm of length over the whole program, taken from a CRC of its item and label, and the solve runs with a MIP gap of zero. Two wirings with equal sums of tie-breaks as well remain possible, so uniqueness is likely rather than proven. The fold table prints the scipy and HiGHS versions. The tie-break moved the straps of A, n, X and r of the committed xor2_1, whose views were written again.
     - ``tests/test_assign.py``: two wirings of equal length give the same winner in either order of the options, and a 1 nm longer option loses whatever its tie-break. signoff rebuilt on the committed views.

Placements tried in order
-------------------------

The same review tried other placements of xor2_1 and measured folds of it
against hd xor2_1 on a separate bench.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P11
     - With the committed placement aoi_p never folds, and nor_p with aoi_n at two fingers has no wiring, so 8 of the 16 combinations of counts 1 and 2 built. No 7-site placement that folds aoi_p was found.
     - serious
     - ``placement.toml`` may hold more than one placement, tried in order. xor2_1 keeps its 7-site ``narrow`` placement first and adds an 8-site ``wide`` one with both input pins on column 1, every region from column 3 and n climbing on column 2.
     - ``make folds``: all 24 fold cases build in both variants and pass signoff drc and lvs and ``python -m odrel check``. ``tests/test_fold.py``: counts 1 take ``narrow`` and aoi_p at two takes ``wide``, and every region builds alone at two, three and four fingers. ``tests/test_pin_access.py`` runs OpenROAD on every fold case in four orientations.
   * - P12
     - aoi_n sets most of xor2_1's delay sigma and widens only by folding, which staggers the upper gap and holds aoi_p to 0.54 um unless aoi_p folds too. f2121 was 1.8 to 2.0 times slower than hd.
     - serious
     - Every region of xor2_1 now folds at counts 1 to 4 in the fold cases, so the tuning loop can widen aoi_n and aoi_p together. Sigma against hd is left to the tuning loop and the study.
     - The fold table in *Odrel fabric* (cases f1122, f2222, f1113 and f1114 build). No sigma was measured here.
   * - T9
     - With one error for "undecided" and "no wiring exists", a first placement that ran out of budget would fall through to the second, and the cell would widen from 7 to 8 sites with its pins moved.
     - serious
     - Only a proven refusal (``assign.NoWiring``, or a width past the limits of that placement) moves on. An undecided placement ends the case as ``generate.Undecided``, and the binding groups of every placement are searched only after the last one is refused, within the same node budget.
     - ``tests/test_fold.py``: with a budget of one node the narrow placement is undecided at nor_p and aoi_n at two and the wide one is never built, while three nodes build the wide one. A cell whose placements both fail is refused with both reasons.

The tuning loop
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P13
     - Two ngspice 45 sessions of one tt_mm deck drew different mismatch values with ``set rndseed`` alone.
     - serious
     - Every mismatch circuit of the loop sets ``.option seed`` (4407 at tt and 4408 at ss), and the seeds are written in the first line of each table.
     - ``tests/test_tune_sim.py``: one deck run twice gives the same draws, another seed gives other draws, and the two copies of one run differ.
   * - T5
     - Two candidates of one cell extracted at once both wrote ``build/extracted/CELL.spice``, and a second run with one configuration name was refused by signoff's lock on its log folder, so one candidate's ngspice could read the other's netlist.
     - serious
     - Each candidate runs ``signoff extract signoff/odrel.toml CELL -D layouts=RUN/gds -D schematics=RUN/cdl --to RUN --out RUN/signoff -j 1`` in its own run folder under ``build/tune``. The configuration takes its layout and schematic folders from ``[vars]``.
     - ``tests/test_tune_sim.py``: two candidates with different widths extracted at the same time, each netlist's W checked against its own sizes.
   * - T6
     - Differential evolution's bounds are fixed, while a fold lowers a half's pfet limit from 0.88 to 0.54 um (strict), so most candidates of a width index over 0 to 46 would be refused or clipped.
     - serious
     - The width variable is a step from 0 to 46 mapped onto the 0.01 um grid between the least width and the limit of its half at the candidate's counts (``tune.candidate_of``), so no width past a limit is offered. Candidates that map onto the same sizes are scored once.
     - ``tests/test_tune.py``: the last step lands on the limit and never 0.01 um past it, a count change that moves the relaxed limit from 0.97 to 0.55 um maps the same step onto the new grid, and in strict the pfet step maps onto what the end pads leave beside the chosen nfet width (0.59 or 0.58 um) and counts map onto those whose end pads fit. CI's grid of four candidates simulates each of them (``make tune-ci``).

The study bench
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T10
     - The plan gave the study 8 min on two cores for 32 cells and 6 hd references. ``make study`` took 597 s on eight cores for 14 subjects. In one 76 s session of strict xor2_1 at tt, loading ``tt_mm`` with 64 copies took 28 s and the two transients on them 39 s, against 8 s for the nominal models and 0.5 s for every nominal edge and state. Sessions of hd xor3_1 took 250 to 311 s. At these rates the 16 cells, their 32 twins and 8 hd subjects come to about 112 sessions and 43 min on eight cores (56 two-input sessions at 90 s and 56 larger ones at 280 s), which does not fit in CI beside the rest.
     - serious
     - None yet. The load and the transients grow with the copies, and 64 copies are what the F-test needs to show a sigma ratio of 0.81, so the bench keeps them. The open budget is the row ``study:ci-budget`` in ``signoff/pending``, to be settled before xor3_1 and gt2_1 join the study.
     - The run of ``make study`` (*The study bench*, The bench), timed by its progress lines.
