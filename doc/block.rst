Fan-out block
=============

The fan-out block shows that the row cells place, route and pass the kit's DRC and LVS in a real block. It is a structural netlist generated from the catalogue, placed and routed by OpenROAD-flow-scripts on a platform of our own, and judged by the ``routed`` check of ``signoff``. ``python -m andrive.block`` runs every step, and ``make`` runs it after the characterisation.

Design
------

The planned tree has ``hvclkbuf_4`` at its root and three lanes of each of ``hvbuf_8``, ``hvbuf_4`` and ``hvbuf_2`` below it. Each lane drives an inverter pair of every drive, ``hvinv_1``, ``hvinv_2``, ``hvinv_4`` and ``hvinv_8``, and each pair drives an output. ``hvtie`` drives two constant outputs. ``python -m andrive.fanout`` writes the tree over the planned cells that have a LEF and a Liberty entry. A planned cell without them is left out and named in the netlist's header, and the tree closes over the gap, so that with no root the input drives the lanes. Five planned cells have no recipe yet, so the netlist holds the instances below.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - role
   * - hvbuf_4
     - 3
     - lane buffers, driven by ``in``
   * - hvinv_1
     - 6
     - one pair in each lane
   * - hvinv_4
     - 6
     - one pair in each lane
   * - hvtie
     - 1
     - drives ``high`` and ``low``

The flow adds ``hvtap`` and ``hvfill_1``. The ports and their constraints are given in the table. The constraints hold a virtual clock of 10 ns with no input or output delay, which is the design point of the power grid.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - constraint
   * - in
     - input
     - 0.1 ns transition
   * - out_hvbuf_4_0_hvinv_1 to out_hvbuf_4_2_hvinv_4 (six)
     - output
     - 50 fF load
   * - high, low
     - output
     - 50 fF load

Platform
--------

``python -m andrive.platform`` assembles the platform in ``build/platform``, outside the committed tree. It holds our ``config.mk``, ``pdn.tcl``, ``tapcell.tcl`` and ``make_tracks.tcl`` from ``platform/``, the kit's technology LEF, layer map, KLayout technology and layer properties, our LEF, GDS and three Liberty files, and the flow's RC tables for the kit. The KLayout technology names the layer map by its full path, because the flow copies the technology file away from the map.

The rows use the site ``hvsite`` of 0.48 × 6.72 um. The vertical tracks lie at x = 0.24 + 0.48 n, so that every pin centre is on a Metal2 track, and the horizontal tracks at y = 0.21 + 0.42 n. Signals are routed on Metal2 to Metal5. ``tapcell`` places ``hvtap`` at both ends of every row and at a distance of 20 um. It spaces the taps of every other row twice as far apart, so the taps of the block lie 19.2 um apart in the first and third rows and 39.36 um apart in the second. Filler placement uses ``hvfill_1``.

Power grid
----------

The rails are Metal1 follow-pins 1.47 um wide on every row boundary, over the two 0.735 um rails of the cells on either side. Vertical Metal4 straps of VDD and VSS cross them, with a pin at each end of each strap. The architecture planned Metal2 straps, but a Metal2 strap across a cell would cover the Metal1 pins, which lie on the Metal2 tracks. Metal2 straps were not tried.

The strap pitch follows from the rail rating of the row template. ``python -m andrive.platform`` finds the densest supply current of any drive cell at the fast corner (3.6 V), when the cell drives its max_capacitance through one cycle every 10 ns. The charge per cycle is the load's C · VDD and the rise and fall internal energies over VDD, read from the fast Liberty at a 1.2 ns input and the max_capacitance. The densest cell is ``hvinv_4``, which draws 0.179 mA over its 4.32 um, or 41.5 uA per um of row. A rail of 0.735 um fed from one end alone reaches its 0.735 mA after 17.72 um of row. A shared rail collects two rows and is rated for twice the current, so the same length holds. The straps of each net are therefore placed every 17.28 um, the whole number of sites within that length, with VSS a half pitch from VDD.

A strap may feed the rail segments on both its sides in every row, all from one end. ``platform/pdn.tcl`` therefore makes each strap as wide as that current needs at 1 mA per um, rounded up to 0.01 um, which is 4.31 um for the block's three rows. Metal4 is 0.45 um thick in the kit's technology LEF and Metal1 0.40 um, so Metal1's rating per um is taken for Metal4. The width grows with the number of rows. By this arithmetic, a VDD and a VSS strap no longer fit side by side within one pitch past five rows, which has not been tried, so a taller block needs straps that are fed from more points than their two ends.

Flow settings
-------------

The stock flow removes and resizes buffers, which would take out the cells that the block exists to prove. The block's ``config.mk`` sets the following.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - PRE_FLOORPLAN_TCL
     - ``block/fanout/keep.tcl``
     - joins the supply pins, then sets dont_touch on every instance, before the floorplan's repair steps
   * - DONT_BUFFER_PORTS
     - 1
     - no buffers on the ports
   * - SKIP_REPAIR_TIE_FANOUT
     - 1
     - the tie cell is not split
   * - GPL_TIMING_DRIVEN
     - 0
     - global placement does not call ``remove_buffers``
   * - DIE_AREA, CORE_AREA
     - 96 × 33.6 um, core of three rows of 180 sites
     - the core's corner lies on the site and row grid, which the tracks share

``global_connect`` skips an instance that is marked dont_touch, so the hook joins the supply pins before it marks the instances. The fault ``stock_flow_settings`` of the sign-off removes these settings. The flow then removes the three lane buffers, splits the tie cell and buffers every port, and the block driver fails.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - what passes
     - made by
   * - cell usage
     - every instance of the netlist is in ``6_final.odb`` with its cell, and nothing is added but taps and fill cells
     - ``python -m andrive.block``
   * - tap distance
     - every active area lies within 20 um of a tap's active area along its row (SG13G2 Layout Rules, section 7.2, LU.a and LU.b)
     - ``python -m andrive.taps``
   * - rail current
     - every Metal1 rail segment between straps, fed from one end alone, carries no more than its drawn width at 1 mA per um
     - ``python -m andrive.block`` with ``andrive/rails.py``
   * - timing
     - OpenSTA, with the typical and the slow Liberty and the flow's parasitics, finds no negative setup slack and no max_transition, max_capacitance or max_fanout violation
     - ``python -m andrive.block``
   * - routed
     - the block uses every row cell as now drawn, and its GDS passes the kit's DRC and LVS
     - ``signoff``

The tap distance is measured between the active areas read from each cell's GDS, along the row, and compared in database units.

The rail current takes each instance's mean supply current from OpenSTA's instance power at the fast corner, with the SPEF of the flow and the input making one full cycle each clock period, divided by 3.6 V. Tie cells are given no activity, since OpenSTA would otherwise toggle their constant outputs. A cell joins the rail of each supply net at its row's edges, so a shared rail collects the cells of both rows. The straps of the rail's net cut it into segments, and a cell whose centre lies under a strap is split evenly between the two segments beside it. All of a segment's current is taken to come from one strap.

``tests/test_block.py`` compares three figures with a second calculation. The worst slack is compared with the sum of the Liberty table delays along a two-stage path, edge by edge. The supply current of an ``hvinv_4`` driving 50 fF is compared with the load's C · VDD and the two internal energies of the fast Liberty, over the period. The strap width and pitch in the routed database are compared with the plan that Python computes.

Not checked
-----------

Hold slack and the fast corner are not timed. Metal density is not checked, so the block is not a finished tile. The via stacks between straps and rails, and the current in the straps, are not checked. The router's antenna check runs in the flow, but no net of the block is made long on purpose.

Results
-------

The figures below come from the CI run of ``.ci/run`` on a clean clone with two cores, on 2026-12-20, as ``python -m andrive.block`` printed them in ``build/block/report.txt``. A run on eight cores printed the same figures. The flow's own time, about a minute from synthesis to GDS on two cores, varies from run to run and is left out.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells of the netlist
     - 16
   * - taps and fill cells
     - 16 and 397
   * - core area
     - 1741.82 um²
   * - utilisation of the core by cells and taps
     - 0.265
   * - wire length, as the detailed router gives it
     - 174 um
   * - worst tap distance
     - 17.28 um
   * - worst rail segment
     - 0.153 mA of 1.47 mA, on the VDD rail between the second and third rows
   * - worst setup slack at the typical corner
     - 9.54 ns
   * - worst setup slack at the slow corner
     - 9.34 ns, from ``in`` through a lane buffer and an ``hvinv_1`` pair

The ``routed`` check of ``signoff`` passed in the same run. The block uses every row cell as now drawn, the kit's KLayout DRC found no violation in it, and LVS matched its 92 devices.
