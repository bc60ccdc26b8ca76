.. Document written by `python -m andrive.build`; do not edit.

Row template
============

The row is derived from the kit's rule values by ``andrive/layout/template.py``. Each value below names the rule or finger width that binds it now, and after it the other rules and widths that it reads. Every value lies on the kit's manufacturing grid of 0.005 um, the MANUFACTURINGGRID of the technology LEF. The cells sit in rows of their own, which never abut ``sg13g2_stdcell`` rows.

Row height
----------

The row is 16 Metal1 tracks of 0.42 um high (6.72 um). This is the least whole number of tracks that holds the widest n-type finger of the catalogue (1.1 um) and the widest p-type finger (2.6 um) between the ties, with NW.d1 and NW.c1 on either side of the well edge and pSD.j1 and pSD.i1 between the transistors and the tie implants. The starting value of the architecture, 16 tracks, is confirmed.

Values
------

.. list-table::
   :header-rows: 1
   :widths: 16 9 18 22 35

   * - name
     - value (um)
     - bound by
     - also read
     - meaning
   * - site_width
     - 0.48
     - Metal2 PITCH of the technology LEF
     - none
     - width of hvsite
   * - track
     - 0.42
     - Metal1 PITCH of the technology LEF
     - none
     - Metal1 track pitch
   * - gate_length
     - 0.45
     - Gat.a3
     - Gat.a4
     - drawn L of sg13_hv_nmos and sg13_hv_pmos
   * - contact
     - 0.16
     - Cnt.a
     - none
     - contact size
   * - contact_pitch
     - 0.34
     - Cnt.b
     - Cnt.a
     - contact pitch in a column or a tie
   * - contact_enclosure
     - 0.07
     - Cnt.c
     - none
     - Activ enclosure of a contact
   * - metal_endcap
     - 0.05
     - M1.c1
     - none
     - Metal1 end enclosure of a contact
   * - gate_endcap
     - 0.18
     - Gat.c
     - none
     - GatPoly past Activ
   * - column_pitch
     - 0.48
     - Metal2 PITCH of the technology LEF
     - none
     - distance between a diffusion column and a gate column
   * - end_nudge
     - 0.015
     - Act.b
     - Cnt.a, Cnt.c, Metal2 PITCH of the technology LEF
     - inward shift of the contact column at each end of an Activ island
   * - activ_inset
     - 0.105
     - Act.b
     - Cnt.a, Cnt.c
     - Activ to the side edge of the cell
   * - strap_width
     - 0.19
     - Cnt.a
     - M1.a, Act.b, M1.c
     - Metal1 strap on the grid over a contact column, which may lie off the grid by the end shift
   * - tie_low
     - 0.105
     - Act.b
     - none
     - tie Activ above the bottom edge, so flipped rows keep Act.b
   * - tie_height
     - 0.3
     - Cnt.a
     - Cnt.c
     - height of a tie Activ
   * - implant_tie
     - 0.435
     - pSD.c1
     - Cnt.g2
     - top of pSD over the substrate tie
   * - n_bottom
     - 0.835
     - pSD.j1
     - Act.b, pSD.d
     - bottom of the n-type Activ
   * - p_top_margin
     - 0.835
     - pSD.i1
     - pSD.d1, Cnt.g1
     - least distance from the p-type Activ to the top edge
   * - n_top
     - 1.935
     - the widest n-type finger
     - pSD.j1
     - top of the n-type Activ, to which every n-type finger is aligned
   * - well_edge
     - 2.555
     - NW.d1
     - none
     - bottom edge of NWell
   * - p_bottom
     - 3.175
     - NW.c1
     - none
     - bottom of the p-type Activ, to which every p-type finger is aligned
   * - height
     - 6.72
     - Metal1 PITCH of the technology LEF
     - NW.c1, NW.d1, pSD.i1, pSD.j1, the widest n-type finger, the widest p-type finger
     - row height, 16 Metal1 tracks
   * - tracks
     - 16
     - Metal1 PITCH of the technology LEF
     - NW.c1, NW.d1, pSD.i1, pSD.j1, the widest n-type finger, the widest p-type finger
     - least whole number of Metal1 tracks in the row height
   * - p_top
     - 5.885
     - pSD.i1
     - Metal1 PITCH of the technology LEF
     - highest top of a p-type finger
   * - rail_width
     - 0.735
     - M1.b
     - M1.e, M1.e_w, M1.e_cr, M1.c1, Cnt.c, the widest n-type finger, the widest p-type finger
     - Metal1 rail width inside the outline
   * - implant_bottom
     - 2.555
     - NW.d1
     - pSD.j1, pSD.d
     - bottom of pSD in the NWell
   * - nwell_top
     - 7.235
     - NW.e1
     - Act.b
     - top of NWell, past the top edge
   * - nwell_side
     - 0.515
     - NW.e1 and NW.c1 (equal)
     - none
     - NWell past each side edge
   * - implant_side
     - 0.075
     - pSD.c
     - pSD.c1
     - pSD past each side edge
   * - implant_top
     - 6.285
     - pSD.d1
     - Cnt.g1
     - top of pSD in the NWell
   * - oxide_margin
     - 0.19
     - TGO.f
     - TGO.a, TGO.c, Act.b, Metal2 PITCH of the technology LEF
     - ThickGateOx past every edge
   * - run_width
     - 0.16
     - M1.a and Cnt.a (equal)
     - M1.c
     - height of a Metal1 run in the gap
   * - band_offset
     - 0.24
     - M1.b
     - Cnt.e
     - from each Activ edge into the gap to the centre of a Metal1 run
   * - poly_pad
     - 0.3
     - Cnt.d
     - Cnt.a
     - GatPoly around a gate contact
   * - via
     - 0.19
     - V1.a
     - none
     - Via1 size
   * - via_metal1_side
     - 0.01
     - V1.c
     - none
     - Metal1 enclosure of Via1 across a strap
   * - via_metal1_end
     - 0.05
     - V1.c1
     - none
     - Metal1 enclosure of Via1 along a strap
   * - via_metal2_side
     - 0.005
     - Mn.c
     - none
     - Metal2 enclosure of Via1 across a wire
   * - via_metal2_end
     - 0.05
     - Via1 ENCLOSURE ABOVE of the technology LEF
     - none
     - Metal2 enclosure of Via1 along a wire
   * - metal2_width
     - 0.2
     - Mn.a and Mn.c (equal)
     - V1.a
     - width of a Metal2 wire
   * - metal2_pitch
     - 0.41
     - Mn.b
     - Mn.a
     - distance between parallel Metal2 wires

Edges
-----

The edges follow c4m-flexcell's canvas. The Metal1 rails lie inside the outline, VSS from the bottom edge up and VDD from the top edge down, so flipped rows form a rail of twice the width on the shared edge. The substrate tie and the NWell tie lie under the rails, inset from every edge by half of Act.b, so that ties of abutted and flipped cells keep their spacing. NWell reaches past the top edge and past the sides far enough to enclose the NWell tie by NW.e1, and ThickGateOx covers the outline grown by half of TGO.f less one site, so that a one-site fill alone is TGO.f wide. This also reaches TGO.a past the tie and finger Activ nearest each edge, and abutted and flipped cells form one well and one oxide band. pSD runs from the well edge up to the NWell tie and over the substrate tie. The substrate-tie band is drawn in fill cells too. A lone cell is clean as it stands.

Transistor columns and gates lie on the Metal2 grid, every 0.24 um plus a multiple of the site width. The contact column at each end of an Activ island moves inward by the end shift, and the Metal1 strap above it stays on the grid. Each signal pin is a Metal1 strap centred on a Metal2 track and crosses several Metal1 tracks.

Taps
----

Every logic cell carries a substrate tie under VSS and an NWell tie under VDD, so each cell is correct in LVS on its own. The ``hvtap`` cell holds only ties. It is placed at both ends of every row and at most 40 um apart, which keeps every active area within the 20 um of LU.a and LU.b even where a cell has no ties. Fill cells have no active area.

Corner placement
----------------

Two rows that share a rail meet along it, and a placer can end a cell in one row exactly where a cell in the other row starts. A shape that reaches past a side edge then meets the other row's shape at that corner only. The tie-band pSD reaches 0.075 um past each side edge. If fill on the other diagonal carried no band, the two cells' bands would meet through a neck of 0.15 um, below pSD.a (0.31 um). No overhang of a band that stops at fill serves both that corner and a row of an active cell, one fill site and an active cell, where the 0.48 um site less both overhangs must keep pSD.b (0.31 um). The fill cells therefore carry the tie-band pSD as well, and the band runs unbroken along every row. The pSD in the well still stops at fill, and across one fill site it keeps 0.33 um, which the template checks against pSD.b. NWell and ThickGateOx are drawn in every cell, fill included.

Two row cells are of one edge class when their shapes on every layer within a halo of each side edge are equal. The halo is the largest distance among the rules that the template reads. It is 0.86 um, from TGO.f. M1.d, an area, and M1.e_cr, the length of a parallel run, are not taken as distances. The contacts of each tie are laid from each end inward at the contact pitch, the first at Cnt.c from the end of the tie's Activ, and where the two runs meet closer than the pitch one contact at their midpoint takes the place of both. The contacts near a side edge therefore lie as far from it in every cell, whatever its width. ``python -m andrive.layout.corners`` finds the classes on the built cells, comparing the shapes within the halo of the left edge and those within the halo of the right edge, each taken from its edge, exactly. A cell whose edges equal those of no earlier cell starts a class of its own. The 8 classes are these, each named by its first cell in catalogue order.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - class
     - cells
   * - hvinv_1
     - hvinv_1
   * - hvinv_2
     - hvinv_2, hvinv_4, hvinv_8, hvbuf_2, hvbuf_4, hvbuf_8
   * - hvclkbuf_4
     - hvclkbuf_4
   * - hvdfrtp_1
     - hvdfrtp_1
   * - hvtap
     - hvtap
   * - hvtie
     - hvtie
   * - hvfill_1
     - hvfill_1
   * - hvfill_2
     - hvfill_2

The corner arrays are built from the first cell of each class. They hold every ordered pair of these cells corner to corner across a shared VSS rail and across a shared VDD rail, in each flip of either cell, once with fill on the other diagonal and once with the same two cells there, so that four cells meet. They also hold an active cell, one fill site and an active cell, for every ordered pair of active cells among them in each flip, in one row and across a corner at each rail. Rows alternate from a VSS edge at the bottom, so a block with an odd number of rows has a VDD edge at its top that meets no row. The bottom row of each array, whose VSS edge meets no row, and its top row, an upright row whose VDD edge meets no row, each hold every ordered pair side by side in each flip and the runs of an active cell, one fill site and an active cell. The rows between them are packed to the same length. The pairs are split by their lower or left cell, and the pairs of one lower cell are split further by their upper cell so that no array holds more than 6000 transistors of the schematics, because netgen's time grows faster than the square of the devices in one array. The arrays are named ``hvcorners_hvinv_1`` to ``hvcorners_hvfill_2``, with a letter after the cell where its pairs take more than one array. The 11 arrays have 25085 instances in 129 rows in all, and the largest measures 539.04 × 73.92 um. ``make`` lays them out from the built cells with ``python -m andrive.layout.corners``, and the sign-off runs the kit's DRC and LVS on each as on any cell. ``tests/test_corners.py`` requires every built cell to equal the first cell of its class within the halo, reading the built GDS. A neighbour's NWell, pSD and ThickGateOx reach past the shared edge into a cell, and the test also requires every such overhang, within the row, to fall on the same layer of each cell that the arrays leave out, so that such a cell meets its neighbours only through the halo. It requires every built cell's shapes above its top edge and below its bottom edge to equal those of the row frame of its width and kind, so that the cells of a class also meet a free row edge alike. It draws the fill cells without the band in a copy of the generators and requires an array to fail pSD.a, and it draws ``hvfill_2`` by c4m-flexcell with c4m's own NWell and pSD and requires the free VDD edge of its array to fail NW.b.

Rails
-----

Each rail is as wide as the Metal1 space allows to the nearest strap end that faces it. The lowest end of an n-side strap lies 0.915 um above the bottom edge, below the lowest contact of the widest n-type finger, which the contacts are centred in. The highest end of a p-side strap or an input pin lies 0.965 um below the top edge. An end faces the rail over the strap's width of 0.19 um only. M1.e (0.22 um) applies where the parallel run is longer than M1.e_cr (1 um) and one line is wider than M1.e_w (0.3 um), so the rail keeps M1.b (0.18 um) from the nearer end and is 0.735 um wide. One grid step more breaks the kit's DRC, which ``tests/test_rail.py`` runs.

Rail rating
-----------

Metal1 is rated for 1 mA per um of width above 0.36 um, the DCCURRENTDENSITY of the kit's technology LEF (SG13G2 Process Specification, section 2.15, 11 years at 105 °C). One rail of a lone row is 0.735 um wide and carries 0.735 mA. The shared rail of two flipped rows carries 1.47 mA. The platform spaces its straps so that a rail segment fed from one end alone stays within this rating while every cell on it drives its max_capacitance once every 10 ns, which the fan-out block document derives under Power grid. The block driver checks the rail current of the placed block at that design point, with each cell where it is placed, and OpenROAD's grid analysis checks every rail, strap and via of the block there.

Cells
-----

The table sets each cell's size, as its LEF gives it, beside c4m-flexcell's own 3.3 V cell of the same function and drive where there is one.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 40

   * - cell
     - size (um)
     - area (um²)
     - c4m-flexcell 3.3 V cell, size and area
   * - hvinv_1
     - 1.44 × 6.72
     - 9.68
     - inv_x1, 2 × 5.53, 11.06
   * - hvinv_2
     - 2.4 × 6.72
     - 16.13
     - inv_x2, 3 × 5.53, 16.59
   * - hvinv_4
     - 4.32 × 6.72
     - 29.03
     - inv_x4, 4 × 5.53, 22.12
   * - hvinv_8
     - 8.16 × 6.72
     - 54.84
     - none
   * - hvbuf_2
     - 3.84 × 6.72
     - 25.8
     - buf_x2, 4 × 5.53, 22.12
   * - hvbuf_4
     - 5.76 × 6.72
     - 38.71
     - buf_x4, 5 × 5.53, 27.65
   * - hvbuf_8
     - 10.08 × 6.72
     - 67.74
     - none
   * - hvclkbuf_4
     - 5.76 × 6.72
     - 38.71
     - none
   * - hvdfrtp_1
     - 14.88 × 6.72
     - 99.99
     - dffnr_x1, 14 × 5.53, 77.42
   * - hvtap
     - 0.96 × 6.72
     - 6.45
     - none
   * - hvtie
     - 1.44 × 6.72
     - 9.68
     - none
   * - hvfill_1
     - 0.48 × 6.72
     - 3.23
     - none
   * - hvfill_2
     - 0.96 × 6.72
     - 6.45
     - none

