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
   * - pad row (poly contacts)
     - centred on 1.19
     - hd met1 track 3
   * - n-well edge
     - 1.305
     - hd edge
   * - psdm bottom
     - 1.385
     - 0.11 um past the pad licon top at 1.275 um (licon.9), and never below 1.355 um, which keeps 0.38 um to the tap cell's psdm (psdm.1)
   * - met1 strap in the pfet row
     - 2.11 to 2.34
     - 0.14 um below the VPWR rail
   * - p-diffusion
     - up to 2.485
     - hd diffusion edge
   * - VPWR rail (met1)
     - 2.48 to 2.96
     - hd rail, shared by both halves

Met1 straps run at five heights in each half: in the nfet row (0.73 um), on
the pad track (1.19 um), one strap pitch below and above it (0.82 and
1.56 um, called gap-n and gap-p in ``placement.toml``), and in the pfet row
(2.225 um). Met1 straps carry mcons, so they are 0.23 um tall (0.17 um mcon and 0.03 um
on each side, m1.4) and reach 0.06 um past the end mcons (m1.5). Li1 runs
vertically only, 0.17 um wide, on columns and line positions. A column and
the next line position are only 0.23 um apart, so their li1 must be 0.17 um
apart in y (li.3). The generator enforces that window, places diffusion
contacts only where it holds, and refuses a placement otherwise.

Pin access
----------

Every input and output pin must keep at least two access points for the
router. An access point is an hd met1 track (y = 0.17 + 0.34 k um) at which
an mcon fits entirely on the pin's li1 and its met1 landing, 0.29 um by
0.23 um as in the kit's L1M1_PR via, stays 0.14 um (m1.2) from the met1 of
every other net, rails and skirts included. A pad pin on a line is
therefore grown along its line from the pad track to the nearest track with
a clear landing, before the diffusion contacts are placed, and contacts on
the neighbouring columns give way to it (li.3). The generator counts the
access points of every pin once the li1 is final and refuses the placement,
naming the pin, when a pin keeps fewer than two. A strap of another net must
then move to another height, and the gap-n and gap-p heights exist for that.

Sign-off's lef check compares the LEF with the layout but does not ask
whether a router can reach a pin, so ``tests/test_pin_access.py`` runs
OpenROAD's ``pin_access`` on one instance of each cell in the orientations
R0, MX, MY and R180 and fails on any signal pin without an access point.

Finger limits
-------------

The strict variant keeps diffusion away from the pad's met1 track and from
the track on each side of it. The relaxed variant keeps only licon.14 and the
implant edges.

.. list-table::
   :header-rows: 1

   * - variant
     - nfet finger (um)
     - pfet finger (um)
     - binding rule
   * - strict
     - 0.36 to 0.54
     - 0.42 to 0.88
     - no diffusion under met1 tracks 2, 3 and 4 (0.78 to 1.60 um)
   * - relaxed
     - 0.36 to 0.65
     - 0.42 to 0.97
     - nsdm top at 1.015 um (nfet), psdm at 1.385 um with psd.5a (pfet)

An nfet finger under 0.42 um is written as special_nfet_01v8, because Magic
extracts that device under areaid.standardc. pfets are pfet_01v8, where hd
uses pfet_01v8_hvt.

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
AOI21 in the upper half, and A and B run the full height so that their pads
can go to different halves. Line positions 0 to 6 hold:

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

Net n leaves the NOR2 on column 2, which crosses the lower gap, and climbs
column 1 into the upper half. There its strap runs at the gap-p height
(3.88 um from the cell edge) to the pad on line 4, below the pad track, so
that the B pin keeps the tracks at 4.25 and 4.59 um. An earlier xor2_1 ran
this strap over the B pad on the pad track, and OpenROAD found no access
point for B (DRT-0073). Pin A holds the tracks at 1.19 and 1.53 um. Column 6
joins the nfet and pfet drains of X and carries the X pin.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - area (um2)
     - against hd xor2_1 (8.76 um2)
   * - odrel_strict__xor2_1
     - 3.22
     - 17.52
     - 2.0 x
   * - odrel_relaxed__xor2_1
     - 3.22
     - 17.52
     - 2.0 x

The areas are the ``area_um2`` figures of ``signoff run signoff/odrel.toml``
(build/signoff/odrel/report.json). The relaxed cell has the same footprint,
because xor2_1 needs only one pad row per half, and it spends the extra room
on wider fingers (aoi_n 0.64 um, aoi_p 0.97 um).

Run times
---------

Measured on the 8-core development machine, wall clock:

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - ``signoff extract signoff/odrel.toml`` (both xor2_1 variants)
     - 3.1 s
   * - ``signoff run signoff/odrel.toml`` (both variants, whole run)
     - 16 s
   * - ``python3 -m pytest -q tests/test_pin_access.py`` (views drawn anew, two OpenROAD runs)
     - 6 s
   * - ``.ci/run`` on a clean clone, with pip install, build, tests and sign-off
     - 36 s
