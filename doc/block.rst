Fan-out block
=============

The fan-out block shows that the row cells place, route and pass the kit's DRC and LVS in a real block. It is a structural netlist generated from the catalogue, placed and routed by OpenROAD-flow-scripts on a platform of our own, and judged by the ``routed`` check of ``signoff``. ``python -m andrive.block`` runs every step, and ``make`` runs it after the characterisation.

Design
------

The tree has ``hvclkbuf_4`` at its root, which drives one trunk ``hvclkbuf_4`` for each of ``hvbuf_8``, ``hvbuf_4`` and ``hvbuf_2``. Each trunk drives the lanes of its buffer. Each lane drives an inverter pair of every drive, ``hvinv_1``, ``hvinv_2``, ``hvinv_4`` and ``hvinv_8``, and each pair drives an output. The ``hvinv_1`` pair of each lane drives a register of ``hvdfrtp_1`` instead, whose Q drives the output. An ``hvtie`` beside each trunk drives two constant outputs, so that every row cell is used several times. ``python -m andrive.block.fanout`` writes the tree over the planned cells that have a LEF and a Liberty entry. A planned cell without them is left out and named in the netlist's header, and the tree closes over the gap, so that with no root the input drives the lanes and with no flop the outputs are not registered. The number of lanes of each branch cell is the largest at which the tree, its registers and their clock and reset buffers fill no more than 45 % of the core's rows, which leaves room for the taps and brings the utilisation to about half. The core is eleven rows of 640 sites, 307.2 um wide and 3379.2 um of row, so that one block shows the power grid both tall and wide. The rows alternate N and FS from a VSS edge at the bottom, so an odd number of rows leaves a free VDD edge at the top, with no row above it, and the ``routed`` check judges the cells along that edge too. An eleven-row block beside a strip of six rows would cost CI a second flow, grid analysis and ``routed`` check for the same two limits. The netlist holds eight lanes of each buffer in 1423.2 um of row, and a ninth lane would need 1596.96 um, more than 45 % of the rows.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - role
   * - hvclkbuf_4
     - 13
     - the root, driven by ``in``, one trunk for each kind of lane buffer, and the root and eight buffers of the clock tree
   * - hvbuf_8, hvbuf_2
     - 8 each
     - lane buffers, driven by their trunk
   * - hvbuf_4
     - 16
     - eight lane buffers and eight reset buffers
   * - hvinv_1, hvinv_2, hvinv_4, hvinv_8
     - 48 each
     - one pair in each lane
   * - hvdfrtp_1
     - 24
     - one register in each lane, on the ``hvinv_1`` pair
   * - hvtie
     - 3
     - drives ``high`` and ``low`` beside each trunk

Each lane registers one output, that of its ``hvinv_1`` pair. It is the weakest pair, whose path from ``in`` was the slowest of the block before the register stage, and a register in every lane times setup and hold through each kind of lane buffer. With one flop a lane the block keeps eight lanes of each buffer, so every row cell is used several times.

The registers are clocked from the port ``clock`` through a tree of ``hvclkbuf_4``. The port drives the tree's root alone, and no net of the tree drives more than four flops or buffers, so the tree has as many levels below the root as that bound needs. The 24 flops take six buffers of four flops each, which two buffers under the root drive. The bound is set low on purpose, so that the block's few flops need a tree of more than one buffer. Electrically a buffer could drive many more, as four CLK pins of about 4 fF are far below the 420 fF max_capacitance of ``hvclkbuf_4``.

The registers are reset from the port ``reset_n``. The same bound of four holds for the reset. Up to four flops the port drives their RESET_B pins, and beyond four it drives a tree of ``hvbuf_4`` without a root, so the 24 flops take six reset buffers of four flops each, under two that the port drives.

The flow adds ``hvtap``, ``hvfill_1`` and ``hvfill_2``. The ports and their constraints are given in the table. The clock has a period of 10 ns, which is the design point of the power grid. Every check is timed with the delay of the clock tree, since ``python -m andrive.block`` propagates the clock before it times the block. The parent is taken to release ``reset_n`` on the falling edge of the clock, so that recovery and removal each have about half a period. ``in`` and the outputs are given no delay against the rising edge, as the parent's budget is not known.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - constraint
   * - clock
     - input
     - clock of 10 ns, 0.1 ns transition
   * - in
     - input
     - 0.1 ns transition, no delay after the rising clock edge
   * - reset_n
     - input
     - 0.1 ns transition, no delay after the falling clock edge
   * - out_hvbuf_8_0_hvinv_1 to out_hvbuf_2_7_hvinv_8 (96)
     - output
     - 50 fF load, no delay before the rising clock edge, 24 of them driven by registers
   * - high_hvbuf_8 to low_hvbuf_2 (6)
     - output
     - 50 fF load

Platform
--------

``python -m andrive.block.platform`` assembles the platform in ``build/platform``, outside the committed tree. It holds our ``config.mk``, ``pdn.tcl``, ``tapcell.tcl`` and ``make_tracks.tcl`` from ``platform/``, the kit's technology LEF, layer map, KLayout technology and layer properties, our LEF, GDS and three Liberty files, and the flow's RC tables for the kit. The KLayout technology names the layer map by its full path, because the flow copies the technology file away from the map.

The rows use the site ``hvsite`` of 0.48 × 6.72 um. The vertical tracks lie at x = 0.24 + 0.48 n, so that every pin centre is on a Metal2 track, and the horizontal tracks at y = 0.21 + 0.42 n. Signals are routed on Metal2 to Metal5. ``tapcell`` places ``hvtap`` at both ends of every row and at a distance of 20 um. It spaces the taps of every other row twice as far apart, so the taps of the block lie about 19.2 um apart in half of the rows and about 39.4 um apart in the others. Filler placement uses ``hvfill_2`` and ``hvfill_1``.

Power grid
----------

The grid serves a block of any height and any width with widths that grow with neither. Metal1 follow-pins run on every row boundary, vertical Metal4 straps of VDD and VSS cross them, horizontal Metal5 straps every two rows join every Metal4 strap of their net that they cross, and vertical TopMetal1 straps join every Metal5 strap of their net. The block's supply pins are the TopMetal1 straps, which the parent feeds from its own TopMetal2 straps or ring. TopMetal1 runs vertically and TopMetal2 horizontally in the kit's technology LEF.

Every rating is read by ``andrive/block/ratings.py`` from the DCCURRENTDENSITY of the kit's technology LEF, by layer name. The table gives the values that the grid uses. The specification takes the value of a cut layer as the current of one cut.

.. list-table::
   :header-rows: 1

   * - layer
     - rating
   * - Metal1
     - 1 mA per um of width
   * - Metal4, Metal5
     - 2 mA per um of width
   * - TopMetal1
     - 15 mA per um of width
   * - Via1 to Via4
     - 0.4 mA per cut
   * - TopVia1
     - 1.4 mA per cut

The design point is every cell driving its max_capacitance once every 10 ns at the fast corner (3.6 V). ``python -m andrive.block.platform`` finds the densest supply current of any drive cell there. The charge per cycle is the load's C · VDD and the rise and fall internal energies over VDD, read from the fast Liberty at a 1.2 ns input and the max_capacitance. The densest cell is ``hvinv_8``, which draws 0.358 mA over its 8.16 um, or 43.91 uA per um of row. The flop is left out of this search, since its energy is spread over several tables of its clock, data, reset and output pins. Taken with every one of these tables at its largest value and its max_capacitance of 98 fF switched once each way, it draws no more than 18.70 uA per um, and ``tests/test_grid.py`` holds it below the densest cell. The widths follow from the densest cell in six steps, which ``andrive/block/grid.py`` computes and ``build/platform/grid.tcl`` records.

1. A rail of 0.735 um fed from one end alone reaches its 0.735 mA after 16.74 um of row. A shared rail collects two rows and is rated for twice the current, so the same length holds. The Metal4 straps of each net are therefore placed every 16.32 um, the whole number of sites within that length, with VSS a half pitch from VDD.
2. A strap draws one pitch of two rows from a shared rail, 2 × 16.32 um × 43.91 uA/um = 1.433 mA. At 0.4 mA per cut this needs four cuts at each of Via1, Via2 and Via3. The via stack lies in the overlap of the strap and the 1.47 um rail. A corner cut of an array of two rows and two columns has three neighbours, so the cuts keep the 0.29 um spacing of ADJACENTCUTS, and a 0.19 um cut with its 0.05 um enclosure gives one column of three cuts up to 0.76 um and two columns of three from 0.77 um. The cut rules are read from the technology LEF, and the width that holds four cuts is 0.77 um.
3. A Metal4 segment between two Metal5 straps of its net is taken to be fed from one end. Two rows draw 1.433 mA from it, which 0.77 um carries at 2 mA per um, and three rows would draw 2.15 mA. The Metal5 straps of each net are therefore two rows (13.44 um) apart, VSS a half pitch from VDD.
4. The Metal4 strap is as wide as the larger of its own rating (0.72 um for 1.433 mA) and the cuts (0.77 um), so it is 0.77 um wide.
5. A Metal5 strap collects two rows, 2 × 43.91 = 87.82 uA per um of its length, and the TopMetal1 straps of its net feed it. pdngen starts the straps of a net a quarter or three quarters of a pitch inside the core and places the last one that fits, so the outermost strap of a net draws up to one and a half pitches of Metal5, half a pitch on its inner side and up to a whole pitch beyond it, which it feeds alone. A TopVia1 cut of 0.42 um, spaced 0.42 um from the next, needs 0.1 um of Metal5 around it across the Metal5 strap and 0.42 um of TopMetal1 across the TopMetal1 strap. A TopMetal1 strap of its least width, 1.64 um, holds one column of cuts, and the 0.77 um of Metal5 that the Via4 cuts need holds one row, so a crossing has one cut. The TopMetal1 pitch is the whole number of sites within the length at which the outermost strap draws that cut's 1.4 mA, 1.4 mA / (1.5 × 87.82 uA/um) = 10.63 um, which gives 10.56 um, with VSS a half pitch from VDD. The outermost strap then draws 1.391 mA, and a Metal5 piece of one pitch fed from one end draws 0.927 mA, within the 1.54 mA of 0.77 um, so the Metal5 strap stays 0.77 um wide.
6. A TopMetal1 strap carries its column of the block to the block's top and bottom edges, where the parent feeds it. The outermost strap collects 1.5 × 10.56 um of every row, 43.91 uA/um × 15.84 um / 6.72 um = 0.1035 mA per um of the block's height. At 15 mA per um, 1.64 um carries 24.6 mA from each end, so the least width serves a block up to 475 um high, which is 70 rows or 470.4 um. A taller block needs the parent's TopMetal2 straps of each net across it at most every 470.4 um, where they feed each TopMetal1 strap, and the grid analysis then places its sources at those crossings too.

No width depends on the row count or on the core's width, and ``platform/pdn.tcl`` takes every width and pitch from ``grid.tcl``. pdngen draws the via stacks at the rails as arrays of three rows and two columns, six cuts a level, the Via4 arrays as two rows and two columns and one TopVia1 cut at each crossing. ``tests/test_block.py`` compares the routed block's straps and arrays with the plan, and ``tests/test_grid_step.py`` runs the platform's grid step on empty floorplans and fails on any error of pdngen. It gives the strip of six rows of 640 sites the planned widths, and cores of ten rows 86.4 um and 600 um wide the same widths.

A first platform fed each Metal4 strap from its two ends only, so its width grew with the row count. With the first six cells it needed 4.31 um for three rows, and for ten rows it asked for 14.34 um straps, which left a spacing of −5.70 um between a VDD and a VSS strap in the 17.28 um pitch of that time. pdngen stopped there with PDN-0108. The next platform fed the Metal5 straps only from the block's two side edges, so their width grew by 0.022 um for each um of core width, and on the strip of 640 sites it stopped with PDN-0108 at a Metal5 spacing of −0.03 um. Both findings are rows of the design review.

The grid is judged at the design point by OpenROAD's ``analyze_power_grid`` with ``-enable_em`` on VDD and VSS, in one OpenROAD session on the routed database that ``python -m andrive.block`` runs. The analysis takes each instance's power from OpenSTA, and with the block's own loads an ``hvbuf_4`` lane buffer draws about a fifth of its design-point current. So the session first gives every net one rise and one fall every 10 ns, holds the tie outputs still, and loads each driver's output net to its max_capacitance in the fast Liberty, the pin loads included. The flops count as drivers, so each Q carries its max_capacitance. The block's pins span whole TopMetal1 straps, which the analysis would take as ideal sources, so the session places the sources at both ends of each TopMetal1 strap instead, as step 6 assumes, and every 470.4 um between them in a taller block.

The analysis writes the current of every branch of its resistor network. ``andrive/block/powergrid.py`` reads it by layer name and judges each branch within a layer against the widest drawn shape of its net that holds both ends, across the branch, at that layer's rating. Each branch between two layers belongs to the one via of the grid whose box meets the rectangle between the branch's two ends, and a via's current, the sum of its branches, is judged against its cuts at the rating per cut. A branch from a cell's pin to the rail is judged against one cell's rail of 0.735 um. The analysis joins a via's two layers at the nodes nearest to it, which may lie beside its box. At a TopVia1 crossing 1.44 um from a Metal4 strap, the Metal5 node of the branch is the one at the Metal4 strap, and its TopMetal1 node lies below the Metal5 strap. A line that cannot be read, a missing file, a missing net, or a branch that lies on no drawn shape or meets no via or two fails the block driver.

The database that the flow writes holds the flow's fit of wire and via resistance for signal nets, which sets Metal1 at 1.37 ohm per square and a Via1 cut at 2 ohm. The session sets every metal and via to the kit's own RESISTANCE of the technology LEF instead, 0.135 ohm per square for Metal1, 0.103 for Metal2 to Metal5, 0.021 for TopMetal1, 20 ohm per cut for Via1 to Via4 and 4 ohm for TopVia1, and the block driver fails unless the analysis prints these values.

``andrive/block/rails.py`` computes the current of each Metal1 rail segment between straps from the same instance currents, with all of a segment's current taken to come from one strap, and fails a segment beyond its rating. A rail joins the rest of the grid only through its via stacks, so the sum of its segments by ``andrive/block/rails.py`` and the current of its Via1 stacks in the analysis must agree, within 10 %, for the rail of the worst segment. This shows that both place every cell's current on the same rail.

A second calculation splits each cell's current between the two straps of its segment by the cell's position, a current divider on the rail's own uniform resistance. A segment between the rail's end and its last strap is fed from that strap alone, and a cell whose centre lies under a strap goes to that strap. The divided figure of a segment is the larger of the two currents that its straps feed into it. At the worst segment between two straps by this figure the block driver prints it beside the largest branch of that segment in the analysis, and ``tests/test_block.py`` requires them within 10 %. ``tests/test_rails.py`` compares the divider with a nodal solve of a rail held at 0 V at its straps.

Segment by segment the analysis follows neither figure. A strap's via stack, three levels of six cuts at 20 ohm, has about 10 ohm, and a rail segment of 16.32 um has 1.5 ohm, so current passes along the rail from one segment to the next and the stacks share it more evenly than the straps' positions would. Over the segments between two straps that the divider loads to a quarter of their rating the two lie far apart, and some branches of the analysis carry more than the one-end figure of their segment. These are listed in ``signoff/pending`` with two strict xfails. The analysis judges every branch of the rail against its rating, and none is beyond it.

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
   * - PRE_CTS_TCL
     - ``block/fanout/clock.tcl``
     - clock tree synthesis skips every net, and the clock is propagated through the netlist's own tree
   * - DIE_AREA, CORE_AREA
     - 316.8 × 87.36 um, core of eleven rows of 640 sites
     - the core's corner lies on the site and row grid, which the tracks share

``global_connect`` skips an instance that is marked dont_touch, so the hook joins the supply pins before it marks the instances.

The clock tree is the netlist's own, so the flow must neither build nor repair one. Without ``clock.tcl``, ``clock_tree_synthesis`` follows the clock from the port through our buffers, finds the three nets ``clock_0_0``, ``clock_1_0`` and ``clock_1_1``, and generates an H-tree for each of them. It then stops with ODB-0370, as it tries to disconnect the input of the dont_touch buffer ``clock_buffer_1_1``, and the flow ends at the CTS step. Setting dont_touch on every signal net as well did not change this. With ``set_cts_config -skip_nets`` on every net, the step skips the root net ``clock``, finds no clock net and inserts nothing, and the flow's repair after it finds no setup or hold violation.

The fault ``stock_flow_settings`` of the sign-off removes these settings. The flow then removes every buffer of the netlist, those of the clock and reset trees included, splits the tie cells, buffers the ports and builds a clock tree of three ``hvclkbuf_4`` of its own. The block driver prints the 48 missing and 114 added instances and fails at the cell usage, before the later checks, which load and time the netlist's own cells. A first run of the fault on the wide block went on past a failed cell usage, and its grid session stopped at OpenSTA's warning STA-0101 that an object was not found, so the driver never printed the cell usage.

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
     - ``python -m andrive.block.taps``
   * - rail current
     - every Metal1 rail segment between straps, fed from one end alone, carries no more than its drawn width at the rating of Metal1, at the design point
     - ``python -m andrive.block`` with ``andrive/block/rails.py``
   * - power grid
     - at the design point, every branch of the grid in ``analyze_power_grid`` carries no more than its drawn width at its layer's rating, and every via no more than its cuts at the rating per cut
     - ``python -m andrive.block`` with ``andrive/block/powergrid.py``
   * - rail comparison
     - the rail of the worst segment draws the same current, within 10 %, as the sum of its segments by ``andrive/block/rails.py`` and through its vias in the analysis
     - ``python -m andrive.block``
   * - timing
     - OpenSTA, with the typical and the slow Liberty, the flow's parasitics and the clock propagated through the netlist's own tree, finds no negative setup, hold, recovery or removal slack and no max_transition, max_capacitance or max_fanout violation
     - ``python -m andrive.block``
   * - routed
     - the block uses every row cell as now drawn, and its GDS passes the kit's DRC and LVS
     - ``signoff``

The tap distance is measured between the active areas read from each cell's GDS, along the row, and compared in database units.

The rail current takes each instance's mean supply current from the instance power of the grid session at the design point, divided by 3.6 V. A cell joins the rail of each supply net at its row's edges, so a shared rail collects the cells of both rows. The straps of the rail's net cut it into segments, and a cell whose centre lies under a strap is split evenly between the two segments beside it. All of a segment's current is taken to come from one strap.

``tests/test_block.py`` compares five figures with a second calculation. The worst slack is compared with the sum of the Liberty table delays along a two-stage path, edge by edge. The setup, hold, recovery and removal slack of one flop, clocked through one ``hvclkbuf_4``, are compared with the flop's constraint tables at the transitions of its pins and the buffer's delay. The design-point current of an ``hvinv_4`` in OpenSTA, with the loads and activity of the grid session, is compared with the load's C · VDD and the two internal energies of the fast Liberty at its max_capacitance, over the period. The strap widths and pitches and the cut arrays in the routed database are compared with the plan that Python computes. The worst static IR drop of each net is compared with a hand calculation along one path through the worst branch of each part, which is TopMetal1 from the block's edge to its middle, TopVia1, Metal5 from a TopMetal1 strap to the farthest point that it feeds, Via4, Metal4 to the rail farthest from a Metal5 strap, the via stack and half a rail segment, and the sum must lie between one and two times the analysis's figure. The rail of the worst segment and the divided worst segment between two straps are compared with the analysis in every run of the block driver. ``tests/test_powergrid.py`` runs the judgement on branches from one analysis of the block and on small cases one grid step and one cut short of their current.

Not checked
-----------

The fast corner is not timed. OpenSTA does not follow the flop's clear arc unless told to, so the path from ``reset_n`` through RESET_B and Q to an output is not timed. The minimum pulse widths of CLK and RESET_B are not checked. Metal density is not checked, so the block is not a finished tile. The analysis takes each via of the grid as one branch through all its cuts, so the current of the worst single cut is not known. The cell's own Metal1 between its pin and the follow-pin rail is judged as one cell's rail. The TopMetal1 straps are fed at the block's top and bottom edges in the analysis, which is the parent's part and is not built here. The router's antenna check runs in the flow, but no net of the block is made long on purpose.

Results
-------

The figures below come from the run of ``.ci/run`` on a clean clone of commit 33d6907 with two cores, as ``python -m andrive.block`` printed them in ``build/block/report.txt``. The hold slacks come from the run of ``.ci/run`` on a clean clone of commit ed98a9e with six cores, after D of ``hvdfrtp_1`` gained its capacitance ranges, and that run's report gives every other figure of this section unchanged. The flow's own time varies from run to run and is given in the report only.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - rows and cells of the netlist
     - 11 rows, 264 cells
   * - taps and fill cells
     - 119 and 1973 (1864 ``hvfill_2``, 109 ``hvfill_1``)
   * - core area
     - 22708.22 um²
   * - utilisation of the core by cells and taps
     - 0.455
   * - wire length, as the detailed router gives it
     - 4473 um
   * - worst tap distance
     - 19.305 um

The worst slack of each check is given in the table. No max_transition, max_capacitance or max_fanout violation was reported at either corner.

.. list-table::
   :header-rows: 1

   * - check
     - typical
     - slow
     - worst path
   * - setup
     - 8.74 ns
     - 8.14 ns
     - at the slow corner, from the register of the seventh ``hvbuf_2`` lane to its output, 0.78 ns through the clock tree and 1.07 ns from CLK to Q
   * - hold
     - 0.11 ns
     - 0.17 ns
     - at the typical corner, from ``in`` through the root, the ``hvbuf_4`` trunk and the sixth ``hvbuf_4`` lane buffer and its ``hvinv_1`` pair to the register of that lane
   * - recovery
     - 5.30 ns
     - 5.42 ns
     - from ``reset_n`` through two reset buffers
   * - removal
     - 4.66 ns
     - 4.50 ns
     - from ``reset_n`` through two reset buffers

The clock tree reaches the 24 CLK pins in 0.545 to 0.556 ns at the typical corner and in 0.769 to 0.786 ns at the slow corner, as ``report_clock_latency`` gives it for rising edges. It was run once outside CI on the block driver's timing scripts, with that command added, in a run of the block whose report equals this one. The block has no path from one register to another, so this skew of less than 20 ps enters no check.

The grid at the design point gave the figures below. Each density is the worst branch of its layer, against the layer's rating.

.. list-table::
   :header-rows: 1

   * - part
     - worst
     - rating
     - where
   * - Metal1 rail, 1.47 um
     - 0.676 mA/um (0.993 mA)
     - 1 mA/um
     - VDD rail at y = 13.44 um, x = 33.36 to 36 um
   * - Metal4 strap, 0.77 um
     - 0.797 mA/um (0.614 mA)
     - 2 mA/um
     - VDD strap at x = 147.6 um, between the rail at y = 13.44 um and the Metal5 strap above it
   * - Metal5 strap, 0.77 um
     - 0.475 mA/um (0.366 mA)
     - 2 mA/um
     - VDD strap at y = 70.56 um, beyond the outermost TopMetal1 strap at x = 308.4 um
   * - TopMetal1 strap, 1.64 um
     - 0.438 mA/um (0.718 mA)
     - 15 mA/um
     - the outermost VSS strap at x = 303.12 um, at the block's top edge
   * - Via1, Via2 and Via3, 6 cuts each
     - 0.102 mA per cut (0.614 mA)
     - 0.4 mA per cut
     - the stack of the VDD strap at x = 147.6 um on the rail at y = 13.44 um
   * - Via4, 4 cuts
     - 0.111 mA per cut (0.445 mA)
     - 0.4 mA per cut
     - the VDD strap at x = 163.92 um under the Metal5 strap at y = 16.8 um, the worst via of the grid
   * - TopVia1, 1 cut
     - 0.299 mA per cut
     - 1.4 mA per cut
     - the VDD strap at x = 97.2 um over the Metal5 strap at y = 16.8 um
   * - static IR drop
     - 10.00 mV on VDD, 9.18 mV on VSS
     - none set
     - the worst node of each net

The hand calculation along one path through the worst branch of each part gives 11.26 mV on VDD and 9.90 mV on VSS. The via stack takes 6.14 mV of the VDD sum and Via4 2.22 mV, and TopMetal1 and TopVia1 together 1.39 mV. The worst rail segment by ``andrive/block/rails.py``, fed from one end, is the VDD rail at y = 13.44 um between the straps at 180.24 and 196.56 um, with 1.050 mA of its 1.47 mA, and its largest branch in the analysis carries 0.579 mA. That rail draws 10.35 mA by ``andrive/block/rails.py`` and through its vias in the analysis alike. The worst segment between two straps by the divider is the VDD rail at y = 13.44 um between 196.56 and 212.88 um, which its strap at 212.88 um feeds with 0.745 mA, and its largest branch in the analysis carries 0.511 mA, 31.5 % apart. This is beyond the 10 % that ``tests/test_block.py`` requires, and that test is kept as a strict xfail under the pending row ``miss:rail-segment-spread``, whose cause it shares. The analysis shares the rail's current almost evenly between the via stacks at 180.24, 196.56, 212.88 and 229.2 um, with 0.598, 0.595, 0.584 and 0.535 mA, where the divider gives them 0.695, 0.800, 0.772 and 0.423 mA. In two runs outside CI with the number of lanes forced, the same core with seven lanes gave 17.2 % at its worst segment between two straps, and the core of ten rows with eight lanes 3.1 %.

The ``routed`` check of ``signoff`` passed on this block in the same CI run. With the earlier ``hvfill_2``, whose NWell reached 0.62 um past its VDD edge and its sides where that of every other cell reaches 0.515 um, the same block failed it, in a run outside CI, with five NW.b errors along the free VDD edge at the top of the core, at y = 81.21 um and x = 101.04, 120.24, 152.88, 177.84 and 273.84 um. Each was a notch of 0.2 um in the NWell between two ``hvfill_2`` that lay 1.44 um apart. At a shared VDD rail the NWell of the other row covers such a notch.

A strip of six rows of the same 640 sites, the shape of the finding, was placed, routed and analysed once outside CI by ``python -m andrive.block`` with its ``CORE_AREA`` set to six rows, and passed every check of the block driver and the ``routed`` check of ``signoff``. Its grid gave a static IR drop of 7.94 mV on VDD and 7.79 mV on VSS. Its worst segment between two straps, divided, carries 0.712 mA against 0.350 mA in the analysis, 51 % apart.
