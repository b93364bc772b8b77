=================
Layout primitives
=================

.. sectnum::
   :suffix: .

Primitives
==========

The primitives of ``taclight.primitives`` place the templates of ``taclight.tech`` and route them with laygo2. Each takes a ``Cell`` (a laygo2 design with the klayout.db polygons drawn beside it), a position in nm and its parameters, and returns the shapes through which its nets are reached. Coordinates are integers in nm on the 5 nm grid.

The primitives and their parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - Primitive
     - Parameters
     - Draws
   * - ``device_row``
     - device (nmos, pmos), finger width and length, fingers, dummies at each end, nets, gate side
     - one device of several fingers on one diffusion, gates joined by a poly bar and li1 strap on one side, sources and drains on met1 tracks
   * - ``matched_pair``
     - device, finger width and length, units per device, pattern (``interdigitated`` or ``common_centroid``), dummies, nets
     - devices A and B with a common source; units of two fingers in A B A B order in one row, or split over two rows (A B over B A, A B B A over B A A B) that share the A gate band
   * - ``current_mirror``
     - device, finger width and length, input units, ratio, dummies, nets
     - input device A and output device B (ratio times the units) with one gate net, units spread evenly along one row and symmetric about its centre where both counts are even
   * - ``tap_row``
     - length, substrate or n-well
     - a contacted p+ or n+ tap stripe, with its n-well for n+
   * - ``guard_ring``
     - inner box, p+ or n+
     - a closed tap ring 250 nm wide round the box, its implant, contacts at 340 nm pitch on every side, li1 all round; an n+ ring gets an n-well over ring and box
   * - ``photodiode``
     - junction type (p+ in n-well, n+ in p-substrate), area in um2, aspect
     - a junction of the area, contacted along one edge, under the areaid.diode marker (81/23)

The ring is a polygon with a hole, which laygo2's rectangles cannot express, so ``guard_ring`` draws it with klayout.db. Every other shape is a laygo2 template instance, a rectangle or a wire of a laygo2 routing grid.

Rows
====

A row is one diffusion whose fingers each belong to a gate net or are dummies. Each source and drain region has a net. Regions of one net are joined by a met1 track, one track for each net, 370 nm apart, placed by a laygo2 routing grid whose vertical lines are the li1 stripes of the regions and whose horizontal lines are the tracks. The 370 nm pitch keeps m1.2 between mcon pads of neighbouring tracks that sit one column apart.

The gates of one net are contacted in a band above or below the diffusion. A poly bar 340 nm from the diffusion (poly.8 and poly.2 from the ends of the other side's fingers) joins the fingers, with a contact on each and an li1 strap over them. Dummies sit at the ends only. Their regions and gates join the net of the outer region, through a bar on the side away from their neighbouring finger, so that LVS drops them as shorted devices.

A row that is too narrow for its tracks over the diffusion runs its source and drain stripes on beyond the diffusion, and its gate bars move out until li.3 holds between the stripes and the straps. The 0.5 um fingers of the current mirror use this.

The generators refuse, with a message, a gate length that is not a multiple of 10 nm (contacts centre on the fingers), a dummy that is not at an end, a plan whose regions and fingers do not agree, and gate bars of different nets that share a band closer than poly.2, li.3 or npc.2. The last happens for a common-centroid pair of two units below 0.36 um of gate length, where a dummy's bar meets the A bar in the shared band. Copies of the matched_pair cell at 0.3 um and 0.36 um, run through ``signoff run signoff/primitives.toml --only drc``, failed npc.2 and passed, and the generator now refuses the first and draws the second.

Test cells
==========

Each primitive has a test cell under ``cells/``, and the matched pair has one for each pattern, with an xschem schematic written apart from its layout, ``layout.py`` and ``sizes.toml``. The test cells are blocks with their own taps. The sizes below are the bounding boxes printed by ``make`` and the areas are signoff's ``CELL.area_um2``.

.. list-table::
   :header-rows: 1
   :widths: 16 44 22 18

   * - Cell
     - Contents
     - Ports
     - Size
   * - device_row
     - nfet_01v8 and pfet_01v8 rows, each W = 1 um, L = 0.5 um, 4 fingers, one dummy at each end, with a substrate and an n-well tap row
     - ND NG NS PD PG PS VPB VNB
     - 5.33 um x 6.46 um
   * - matched_pair
     - two nfet_01v8 of 2 um by 2.5 um fingers, 2 units each, common centroid over two rows, inside a p+ guard ring
     - DA DB GA GB S VNB
     - 20.12 um x 7.62 um
   * - interdigitated_pair
     - the same devices in A B A B order in one row, inside a p+ guard ring; its generator is matched_pair's
     - DA DB GA GB S VNB
     - 29.69 um x 4.67 um
   * - current_mirror
     - two nfet_01v8 of 0.5 um by 20 um fingers, 2 units each, ratio 1, one dummy at each end, gate joined to the input drain on met2, inside a p+ guard ring
     - IN OUT VGND VNB
     - 205.33 um x 3.20 um
   * - tap_row
     - a substrate and an n-well tap row 3 um long, each tying the source and body of a 1 um by 0.15 um device above it
     - ND NG PD PG VPB VNB
     - 3.36 um x 5.14 um
   * - guard_ring
     - a p+ ring round an nfet_01v8 and an n+ ring in n-well round a pfet_01v8, each ring the source and body of its device
     - ND NG PD PG VPB VNB
     - 5.64 um x 3.50 um
   * - photodiode
     - a 4 um2 pd2nw diode inside an n+ ring and a 4 um2 pw2nd diode inside a p+ ring
     - PD ND VPB VNB
     - 7.59 um x 3.66 um

The tap_row and guard_ring cells hold a device each because signoff's LVS refuses a schematic without a device, and a tap that is the body of a device shows in LVS that it ties its well.

The pictures below were rendered from the built GDS by ``make figures`` (``klayout -zz`` with ``doc/render.py``).

.. figure:: figures/device_row.png
   :width: 60%

   device_row

.. figure:: figures/matched_pair.png
   :width: 90%

   matched_pair

.. figure:: figures/interdigitated_pair.png
   :width: 100%

   interdigitated_pair

.. figure:: figures/current_mirror.png
   :width: 100%

   current_mirror, 205 um long, drawn to scale

.. figure:: figures/tap_row.png
   :width: 40%

   tap_row

.. figure:: figures/guard_ring.png
   :width: 60%

   guard_ring

.. figure:: figures/photodiode.png
   :width: 70%

   photodiode

Sign-off
========

``signoff run signoff/primitives.toml`` passes drc (KLayout and Magic), lvs, pex, rebuilt (the seven committed netlists), the three specification rows and the planted fault, and ends ``SIGNOFF PASS``. The extracted wiring capacitance of each cell, signoff's ``CELL.wiring_fF`` from that run, is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Wiring
     - LVS
   * - device_row
     - 6.97 fF
     - 2 devices and 8 ports match
   * - matched_pair
     - 21.11 fF
     - 2 devices and 6 ports match
   * - interdigitated_pair
     - 17.10 fF
     - 2 devices and 6 ports match
   * - current_mirror
     - 95.56 fF
     - 2 devices and 4 ports match
   * - tap_row
     - 1.84 fF
     - 2 devices and 6 ports match
   * - guard_ring
     - 2.39 fF
     - 2 devices and 6 ports match
   * - photodiode
     - 2.51 fF
     - 2 devices and 4 ports match

signoff's LVS compares each diode's area but not its perimeter, so the perimeter is compared by ``taclight.checks.diode_perimeter`` in ``make test`` (``make diode-check``), on the netlist that ``signoff extract`` writes. Both diodes have 8 um in layout and schematic. This stands as a ``tool:`` row on ``signoff/pending``.

Benches
=======

The mirror bench (``benches/primitives/mirror.sp``) forces 1 uA into IN and holds OUT at half the supply, and prints ``mirror.ratio_error_pct``, the output over the input current less one, in percent. 1 uA puts the 0.5 um by 20 um fingers in strong inversion, as the monitor's narrower mirrors will be at 114 to 391 nA. The pair bench (``benches/primitives/pair.sp``) runs on matched_pair. It diode-connects each device, forces 1 uA into each drain with the source at 0 V, and prints ``pair.offset_mv``, V(GA) less V(GB).

The results below are from ``signoff run signoff/primitives.toml`` on the extracted netlists. The mirror ratio row ran at the five locked corners, each at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V. The mismatch rows ran 40 fixed-seed samples at tt, 27 C, 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Row
     - Limit
     - Result
     - Where
   * - mirror_ratio
     - -2 to 2 %
     - -0.088 to +0.187 %
     - least at fs, -40 C, 1.62 V; greatest at ff, -40 C, 1.98 V
   * - mirror_mismatch
     - -5 to 5 %, mean and three sigma
     - -2.08 to +2.10 % (mean +0.01 %, sigma 0.70 %)
     - tt, 27 C, 1.8 V, 40 samples
   * - pair_offset
     - -10 to 10 mV, mean and three sigma
     - -3.41 to +3.37 mV (mean -0.02 mV, sigma 1.13 mV)
     - tt, 27 C, 1.8 V, 40 samples

The spread of the ratio over each corner is widest at -40 C, where it runs from the 1.62 V to the 1.98 V point. The kit's mismatch model moves the threshold voltage only, with no mobility term for nfet_01v8, so the mirror figure leaves out the current factor's mismatch. Magic extracts one device for each finger, and the kit scales the threshold spread by each instance's width, so the extracted mirror spreads more than the schematic, whose devices are written as one device of four fingers. The sizes were chosen on netlists of one device a finger for that reason.

Photodiode capacitance
======================

The pd2nw junction capacitance of the photodiode cell at 1.8 V of reverse bias and 27 C was worked out from the kit's model (``sky130_fd_pr__diode_pd2nw_05v5`` in ``libs.tech/combined/continuous/models_diodes.spice``, tt parameters) and compared with an ``.ac`` run of the extracted cell (``benches/primitives/photodiode_cap.sp``) by ``make junction-check``. The junction capacitance is

    C = cj A / (1 + V/pb)^mj + cjsw P / (1 + V/php)^mjsw

with A = 4 um2 and P = 8 um, cj = 0.7408 fF/um2 and cjsw = 0.0992 fF/um at tt, and the extracted wiring capacitance from PD to VPB added.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Part
     - Capacitance
   * - area term
     - 1.875 fF
   * - perimeter term
     - 0.550 fF
   * - extracted wiring, PD to VPB
     - 0.293 fF
   * - hand calculation
     - 2.718 fF
   * - ``.ac`` of the extracted cell at 1 MHz
     - 2.721 fF

The two agree within 0.1%, against the 20% that ``taclight.checks.junction_cap`` allows. The hand calculation takes the model's temperature scaling from its tref of 30 C, while ngspice 45 applies none at 27 C, which makes 0.1% of difference.

Guard-ring check and planted fault
==================================

``python -m taclight.checks.guard_ring GDS CELL`` requires, for each named cell, a hole in the merged tap region that holds every gate (poly over diffusion) of the cell, and holds the tap polygon around that hole to the rules below. ``make guard-check`` runs it on the cells that must be guarded, current_mirror in this release. It prints one line a cell and exits 0 on a pass, 1 for a failing ring and 2 for a missing or unreadable GDS or an unknown cell.

The rules on the ring are listed below. A side is the strip of the ring between two corners, and the corners belong to no side.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Layer
     - Rule
   * - li1
     - covers the ring without a break
   * - licon1
     - at least one on each side, and no stretch of a side longer than 0.680 um (two contact pitches of 0.340 um) without one
   * - psdm or nsdm
     - covers the whole tap, psdm for a ring outside n-well (p+) and nsdm for a ring inside it (n+); a ring across an n-well edge fails

Two pitches let one contact drop out of a row at minimum pitch. ``guard_ring`` spreads each row at under two pitches, so its gaps stay below 510 nm. The longest licon gap of each ring of the built cells is given below, from ``licon_gaps`` of ``taclight.checks.guard_ring``. Each implant encloses its ring's tap by 125 nm.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Ring
     - Longest licon gap
   * - current_mirror
     - p+
     - 235 nm (left and right sides)
   * - guard_ring
     - p+
     - 280 nm (bottom and top sides)
   * - guard_ring
     - n+
     - 200 nm (left and right sides)

guard_ring holds one device in each of its two rings, so the check fails on the cell as a whole, and ``tests/test_guard_ring_mutants.py`` holds each of its rings to the rules alone. The same file cuts broken copies of the current_mirror that its generator writes: a 0.3 um band of psdm across the whole width of the ring's left side, and every licon of the top or left side but the one at each end. Each copy must fail, naming the side.

The planted fault ``guard_ring_deleted`` (``tests/faults/guard_ring_deleted.patch``) removes the ring from the current_mirror generator. Its ``[[fault]]`` entry reruns the generator and the check, which must print ``no closed tap ring``. ``signoff run signoff/primitives.toml`` reports it caught. The check reads shapes only. It does not look at the ring's supply connection, and the n-well only decides which implant the ring needs.
