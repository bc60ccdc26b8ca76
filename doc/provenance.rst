.. Document written by `python -m andrive.build`; do not edit.

Provenance
==========

Rule values
-----------

The rule table comes from the kit's KLayout rule-value file, ``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`` of ``ihp-sg13g2``. Every rule value that the generators read comes from there, and ``andrive.layout.provenance.READ`` lists each of them. The site width and the track pitch come from the kit's technology LEF.

The build compares those rules with PDKMaster's technology for the kit (``c4m-pdk-ihpsg13g2`` 0.1.3) to within 1e-6 um. Where the two differ, the kit's value is the one used. The known differences are these.

.. list-table::
   :header-rows: 1
   :widths: 10 10 15 65

   * - Rule
     - Kit (used)
     - PDKMaster
     - Note
   * - Gat.a4
     - 0.40
     - 0.45
     - PDKMaster has one minimum length for the thick-oxide gate and gives the NFET's 0.45 um to sg13g2_hv_pmos too. The template draws the larger of Gat.a3 and Gat.a4 in either case.
   * - Cnt.g1
     - 0.09
     - not modelled
     - PDKMaster has no pSD space to Cont on nSD-Activ.
   * - Cnt.g2
     - 0.09
     - not modelled
     - PDKMaster has no pSD overlap of Cont on pSD-Activ.
   * - pSD.d1
     - 0.03
     - 0.18
     - PDKMaster has one pSD space to Activ, 0.18 um (pSD.d), which it applies in NWell too. Its 0.03 um labelled pSD.d1 is an NWell enclosure of Activ that binds no Activ here.
   * - TV1.c
     - 0.10
     - 0.01
     - Metal5 enclosure of TopVia1. It lies outside the front end to Metal2 and is listed because the architecture names it.

Every build prints the known differences that it sees. Any other difference stops the build with both values, and so does a listed one whose values are no longer the listed ones, or one that is gone.

Drawing paths
-------------

Each cell is drawn first by the c4m-flexcell path on a canvas computed from the template. The flexcell cell is kept only where the kit's DRC finds it clean on its own and beside the klayout.db ``hvinv_1`` in every flip and in rows stacked on either rail, and its signal pins lie on the Metal2 grid. Otherwise the klayout.db path draws the cell from the same rule table. The build records the path of every cell and the reason for every fallback. c4m-flexcell has no cell whose stages differ in finger width, no buffer with more than one finger in its first stage, and no two-finger buffer with one finger in its first stage, so those recipes fall back without a drawing.

c4m-flexcell sizes NWell, pSD and ThickGateOx by its own rules. Its NWell reached 0.62 um (NW.c1) past the top and side edges of a fill cell, where the template's reaches 0.515 um, and at a row edge that meets no row two such fills around a short run of other cells left an NWell notch that broke NW.b. The flexcell path therefore replaces these three layers past the outline and within the corner arrays' halo of each side edge by the template's row frame, and keeps c4m's own between the halos.

c4m-flexcell puts the rail-side source contacts and the ties under the rails and takes the transistors' Activ edges from the rails' inner edges. Its own 3.3 V canvas has rails of 1.22 um for this. With the template's narrower rails its gates and contacts run over the substrate tie and its p-type pSD covers the NWell tie, which the DRC counts below show.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - cell
     - path
     - reason for the fallback
   * - hvinv_1
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 2, Act.c 2, Cnt.f 2, Cnt.j 4, Gat.b1 2, pSD.c 1, pSD.d 1, pSD.i 2, pSD.i1 3, pSD.j 2, pSD.j1 2; its pins lie off the Metal2 grid: A at x = 0.255, Y at x = 1.085
   * - hvinv_2
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 2, Act.c 4, Cnt.d 2, Cnt.f 4, Cnt.g2 2, Cnt.j 6, Gat.b1 4, LU.c1 2, pSD.c 3, pSD.d 2, pSD.e 1, pSD.i 6, pSD.i1 8, pSD.j 4, pSD.j1 4; its pins lie off the Metal2 grid: A at x = 0.255, Y at x = 1.085
   * - hvinv_4
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 2, Act.c 8, Cnt.d 4, Cnt.f 4, Cnt.g1 3, Cnt.g2 7, Cnt.j 16, Gat.b1 8, LU.c1 2, pSD.c 3, pSD.d 2, pSD.e 1, pSD.i 10, pSD.i1 14, pSD.j 4, pSD.j1 4; its pins lie off the Metal2 grid: A at x = 0.255, Y at x = 1.915
   * - hvinv_8
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 2, Act.c 16, Cnt.d 6, Cnt.f 12, Cnt.g1 5, Cnt.g2 19, Cnt.j 28, Gat.b1 16, LU.c1 2, pSD.c 3, pSD.d 2, pSD.e 1, pSD.i 18, pSD.i1 26, pSD.j 4, pSD.j1 4; its pins lie off the Metal2 grid: A at x = 0.255, Y at x = 3.575
   * - hvbuf_2
     - klayout.db
     - flexcell failed: c4m buf_x2 has a zero-drive first stage, not one finger
   * - hvbuf_4
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 2, Act.c 10, Cnt.d 6, Cnt.f 6, Cnt.g1 4, Cnt.g2 11, Cnt.j 18, Gat.b1 10, LU.c1 1, pSD.c 3, pSD.d 2, pSD.e 1, pSD.i 12, pSD.i1 17, pSD.j 4, pSD.j1 4; its pins lie off the Metal2 grid: A at x = 0.645, X at x = 2.745
   * - hvbuf_8
     - klayout.db
     - flexcell failed: c4m's buf_x8 has one finger in its first stage, the recipe 2
   * - hvclkbuf_4
     - klayout.db
     - flexcell failed: c4m's cells give every stage the same finger widths, the recipe does not
   * - hvdfrtp_1
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 5, Act.c 28, Cnt.d 9, Cnt.f 23, Cnt.g1 4, Cnt.g2 42, Cnt.j 46, Gat.b1 28, LU.c1 6, pSD.c 3, pSD.d 2, pSD.e 2, pSD.i 30, pSD.i1 44, pSD.j 4, pSD.j1 4; its pins lie off the Metal2 grid: D at x = 2.445, CLK at x = 0.645, RESET_B at x = 9.665, Q at x = 12.992
   * - hvtap
     - flexcell
     - kept
   * - hvtie
     - klayout.db
     - the flexcell cell breaks the kit's DRC alone: Act.b 2, Act.c 2, Cnt.f 2, Cnt.j 4, Gat.b1 2, pSD.c 1, pSD.d 1, pSD.i 2, pSD.i1 3, pSD.j 2, pSD.j1 2; its pins lie off the Metal2 grid: HI at x = 0.255, LO at x = 1.085
   * - hvfill_1
     - flexcell
     - kept
   * - hvfill_2
     - flexcell
     - kept

