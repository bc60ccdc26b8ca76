Provenance
==========

Rule values
-----------

The rule table comes from the kit's KLayout rule-value file,
``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`` of ``ihp-sg13g2``
(``andrive.rules.RuleTable.from_kit()``). Every rule value the generators read comes from there,
and ``andrive.provenance.READ`` lists each rule they read. The site width and the track pitch
come from the kit's technology LEF.

``andrive.provenance.check()`` compares those rules with PDKMaster's technology for the kit
(package ``c4m-pdk-ihpsg13g2`` 0.1.3, ``c4m.pdk.ihpsg13g2.pdkmaster.tech``), to within 1e-6 um.
Where the two differ, the kit's value is the one used. The known differences are these
(``andrive.provenance.KNOWN``):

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
     - PDKMaster has one minimum length for the thick-oxide gate, the NFET's, for
       ``sg13g2_hv_pmos`` too. The template draws max(Gat.a3, Gat.a4) = 0.45 anyway.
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
     - PDKMaster's one pSD space to Activ (pSD.d) holds in NWell too. Its 0.03 commented
       pSD.d1 is an NWell enclosure of Activ of the well's type, which binds no Activ here.
   * - TV1.c
     - 0.10
     - 0.01
     - Metal5 enclosure of TopVia1; outside the front end to Metal2 that the generators
       read, listed because the architecture names it.

Every build prints the known differences it sees. Any other difference stops the build with
both values: so does a listed one whose values are no longer the listed ones, or one that is gone.

Drawing paths
-------------

The build writes the path of each cell below.
