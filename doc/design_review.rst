=============
Design review
=============

One design review of the plan was held before design work began, and the
plan was changed for every finding. The table gives each finding with its failing case, its
severity, the fix taken and the test or run that covers it. Where the part that
a finding concerns is built in a later step, its row names that part instead.
The figures in the failing cases come from short ngspice runs on plain devices
with the kit's thick-oxide corner models and from the kit's DRC deck, so they
shift once we characterise extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NWell and ThickGateOx end too close to the rail ties.
     - With NWell ending at the top edge (6.72 um), ThickGateOx at 6.99 um and
       an N+ tie from 6.57 to 6.87 um, the kit's deck reports three NW.e1
       errors and one TGO.a error. Every tied cell would fail when checked
       alone.
     - serious
     - The template follows c4m-flexcell, with the ties inside the outline
       under the rails and their Activ 0.105 um inside each edge. NWell
       reaches past the top edge by NW.e1 less that inset (0.515 um), and
       ThickGateOx past every edge by TGO.a.
     - The sign-off drc on every lone cell and the abutment check, which pass
       in CI. The template document names the rule that bounds each value.
   * - 2
     - The cross-check against PDKMaster would stop every build.
     - c4m-pdk-ihpsg13g2 0.1.3 gives TV1.c as 0.01 um where the kit has
       0.10 um, one thick-oxide minimum length of 0.45 um where Gat.a4 is
       0.40 um, and rule names that the kit lacks.
     - blocker
     - Only the rules that the generators read, from the front end to Metal2,
       are compared. Known differences are listed and printed, and any other
       difference stops the build.
     - ``tests/test_provenance.py``, in which a listed difference passes and
       an unlisted one fails with both values.
   * - 3
     - The kit's rule file holds zeros and "No value" entries.
     - M1.c is 0.00 and 20 other rules are zero, and LBE.h reads "No value". A
       rule that had to be positive would reject M1.c, and no contact could be
       drawn.
     - blocker
     - Zero is a valid value. A missing, negative or non-numeric rule,
       "No value" included, is an error only when a generator asks for it.
     - ``tests/test_rules.py``.
   * - 4
     - The two drawing paths did not share the planned cell edges.
     - c4m-flexcell draws the rails inside the outline and derives pSD from
       the well edge, while the plan centred the rails on the edge and fixed
       the pSD heights. A flexcell cell beside a klayout.db cell would not
       match.
     - serious
     - The template takes c4m-flexcell's convention of rails inside the
       outline and pSD from the well edge up, and the klayout.db path draws
       these edges.
     - ``tests/test_paths.py`` abuts a flexcell cell with a klayout.db cell in
       every flip. No flexcell cell is clean alone on this template, so the
       case stands as a listed miss, and the provenance document gives the
       reason.
   * - 5
     - Every ngspice deck fails with the kit's ``.spiceinit``.
     - The ``.spiceinit`` finds its models through ``$PDK_ROOT/$PDK``, and
       ``PDK`` names another kit on the build machines, so the deck stops at
       "Could not find library file cornerMOShv.lib".
     - blocker
     - Every ngspice run is started with ``PDK=ihp-sg13g2``, and any load
       error in its log fails the run.
     - ``tests/test_spice.py`` runs a deck with ``PDK=nokit`` and requires a
       failure that names the missing model library.
   * - 6
     - The stock flow would remove the buffers that the block exists to prove.
     - Global placement calls ``remove_buffers`` while GPL_TIMING_DRIVEN is 1,
       its default, and ``buffer_ports`` and ``repair_design`` insert and
       resize cells.
     - serious
     - A floorplan hook sets dont_touch on every instance, DONT_BUFFER_PORTS
       is 1, and the block driver fails if ``6_final.odb`` lacks any cell of
       the netlist.
     - The block driver compares the cell usage of ``6_final.odb`` with the
       netlist. The fault stock_flow_settings runs the block with the flow's
       own settings, which remove the three lane buffers, split the tie cell
       and buffer the ports, and the driver fails.
   * - 7
     - One cell that cannot be drawn would take the whole block down.
     - Without views for hvbuf_8, synthesis stops at ``hierarchy -check``. No
       routed block exists and every routed item fails.
     - serious
     - The fan-out netlist is generated from the cells that have a LEF and a
       Liberty entry. A missing cell stays in the sign-off list with its own
       pending rows.
     - ``tests/test_fanout.py`` removes the LEF of hvbuf_4 and checks that the
       netlist leaves the cell out, names it and still drives every output.
   * - 8
     - The planned low-voltage spacing fault could change nothing.
     - pSD.j1 never sets the pSD edge between the devices, because NW.c1 plus
       NW.d1 (1.24 um) exceeds pSD.i1 plus pSD.j1 (0.80 um). Taking pSD_j for
       pSD_j1 leaves every shape where it was.
     - serious
     - The fault takes NW_d (0.31 um) for NW_d1 (0.62 um) in the template,
       where the NWell edge sits at exactly its rule distance. A fault build
       whose layout equals the clean one fails.
     - The fault ``low_voltage_spacing`` in ``signoff/andrive.toml``, which
       must fail drc.
   * - 9
     - The swapped-edges fault could pass on a balanced cell.
     - A balanced inverter's rise and fall delays agree within 1.3 to 2.7 % at
       the grid point that arcs re-simulates, inside its 5 % tolerance.
       hvclkbuf_4 is balanced by design.
     - serious
     - A unit test of the Liberty writer feeds it unequal tables in both
       orders, and arcs catches the swap wherever the tables differ by more
       than 5 %.
     - ``tests/test_liberty.py`` feeds the writer unequal rise and fall tables
       in both orders. The fault ``swapped_edges`` must fail it, and does.
   * - 10
     - max_capacitance had no stated input transition and no margin.
     - For hvinv_1 at the slow corner with 130 fF, the output transition was
       1.1975 ns with a 0.1 ns input, 1.2004 ns with another time step and
       1.315 ns with a 1.2 ns input. A typical-corner value could pass a slow
       bench driven by a sharp input.
     - serious
     - max_capacitance is the largest load at which the worse output
       transition at the slow corner, driven by a 1.2 ns input, stays within
       0.95 × 1.2 ns, rounded down to 1 fF. The own bench uses the same input
       and a bound of 1.2 ns, which a clean cell meets at about 1.14 ns and the
       fault breaks at about 1.67 ns.
     - The own bench ``max_transition`` in ``signoff/andrive.toml`` gives
       1.13 to 1.14 ns on the clean build and 1.67 ns on hvinv_4 under the
       fault ``typical_max_capacitance``, which it must fail.
   * - 11
     - The IO documentation's VOL formula and the simulation differ by more
       than two times.
     - At the slow corner against 10 kΩ, one finger gives 1.22 V by formula
       and 0.55 V in simulation, and eight fingers give 0.229 V against
       0.064 V. Rout is a saturation figure, while the NMOS is linear at VOL.
     - serious
     - VOL is reported as simulated, with the formula printed beside it as a
       pessimistic estimate. The hand check uses Ron at a drain voltage of
       0.1 V and must agree within 15 %.
     - ``doc/drive.rst`` and ``tests/test_char_build.py``. hvinv_4 and
       hvbuf_4 agree within 2 %. hvinv_1 gives 0.643 V against 0.530 V, 21 %
       apart, and stands as a listed miss.
   * - 12
     - The CI budget did not add up.
     - Only 8 cells have arcs (2,688 transients), and the five fault builds
       had no line, although re-characterising for each would take about 26
       minutes on two cores.
     - minor
     - Measurements are kept in the build folder and the Liberty is written
       from them. Each drive's load index is fixed in its recipe, each fault
       build remakes only what its patch touches, and the budget was recounted
       with a line for the faults.
     - ``.ci/run`` prints the time of each step. Each layout fault rebuilds
       only the cells that its patch touches. The fault
       ``typical_max_capacitance`` runs the max_capacitance search again and
       ``swapped_edges`` simulates nothing, both writing the Liberty from the
       kept measurements.
   * - 13
     - The rail current at the datasheet's own operating point exceeds the
       Metal1 rating.
     - hvbuf_8 at 1.02 pF and 344 MHz draws 1.08 to 1.45 mA, while one
       0.76 um rail fed from one side carries 0.76 mA.
     - minor
     - The rail rating and the strap pitch are stated, and each datasheet
       prints the rail current beside the rating.
     - The template document states the rail rating, and the fan-out block
       document derives the platform's strap pitch from it. The block driver
       checks the rail current of every segment of the placed block. The
       datasheet figure comes with the datasheets.

Second review
=============

A second reading of the plan raised four further cases. Those not built yet
keep their rule in the plan and a ``plan:`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 10 22 22

   * - No.
     - Case
     - Failing case
     - Status
     - Fix or rule
     - Covered by
   * - S1
     - Feeding a rail from both sides does not keep hvbuf_8 within the Metal1
       rating.
     - Current divides in inverse proportion to resistance. With straps 20 um
       apart and the cell 4 um from one of them, the near side carries 80 %,
       or 0.88 to 1.2 mA. Two hvbuf_8 side by side draw 2.2 to 3.0 mA, against
       1.52 mA for both sides together. The resistor bench
       ``benches/rail_split.sp`` gives the same 80 % split.
     - Holds for the plan, not built yet.
     - Every rail segment must carry its worst current with unequal sharing
       and neighbouring drivers, checked on the placed block. The rail rating
       stands in the template document.
     - The plan row ``plan:rail-current`` in ``signoff/pending``, carried by
       the fan-out block.
   * - S2
     - Energy is not defined, and energy, leakage and input capacitance have
       no independent check.
     - A cell driving 1 pF at 3.3 V draws the load's C·VDD² of 10.9 pJ per
       cycle from the supply, which power tools add a second time. The bench
       ``benches/energy_split.sp`` on hvinv_4 as extracted in this release
       drew 11.07 pJ per cycle at the typical corner, so the load's share is
       98 % of the supply integral.
     - Holds for the plan, not built yet.
     - internal_power is the supply energy less the load's C·VDD² per cycle.
       Energy, leakage and input capacitance are each compared once with a
       hand calculation or a second simulation.
     - The plan rows ``plan:internal-power`` and
       ``plan:energy-leakage-capacitance-check``, carried by the
       characteriser.
   * - S3
     - The LEF carries no antenna data.
     - A long net to input A gets no antenna check.
     - Fixed in part.
     - The LEF writer takes ANTENNAGATEAREA of each input and ANTENNADIFFAREA
       of each output from the layout, as the GatPoly over Activ on the pin's
       net and the Activ that its contacts reach.
     - ``tests/test_lef.py`` compares the gate area of hvinv_1 with
       the hand calculation L × (Wn + Wp). The router test on a deliberately long
       net is not built yet and stands as ``plan:antenna-long-net``, carried
       by the fan-out block.
   * - S4
     - Area, delay and power are not compared with the kit's own cells.
     - Nothing tells a user whether a drive is smaller, faster or more
       frugal than the kit cell that would otherwise be used.
     - Holds for the plan, not built yet.
     - A generated table sets each drive's area, delay and energy against a
       named kit cell, stating supply, load and input transition for both.
     - The plan row ``plan:kit-comparison``. In this release the template
       document sets each cell's area beside c4m-flexcell's own 3.3 V cell of
       the same function and drive.

Review of the changed parts
===========================

A trial block of the first six cells in five rows failed the kit's DRC where
cells of two rows met corner to corner. The plan's paragraphs on corner
placement, the power grid and the pads were rewritten, and one reviewer read
them with the requirements and the plan. The finding that concerns the cells
and the power grid findings are below. The pad finding is carried by the part
that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A tie-band pSD that stops at fill fails pSD.a where two cells meet
       corner to corner across a shared VSS rail.
     - In the trial block a cell in one row ended where a cell in the next
       row started, with hvfill_1 on the other diagonal. Each cell's band
       reaches 0.075 um past its side edge, so the two bands met through a
       0.15 um neck, under pSD.a (0.31 um). An overhang of 0.155 um would pass
       the corner but leave 0.17 um between the bands of two cells one fill
       site apart in a row, under pSD.b (0.31 um).
     - serious
     - Fill cells carry the tie-band pSD, so the band runs unbroken along
       every row. The template checks that the band alone keeps pSD.a and
       that the pSD in the well keeps pSD.b across one fill site.
     - The corner array ``hvcorners``, which the sign-off judges in DRC and
       LVS as a cell of its own. ``tests/test_corners.py`` requires the array
       to fail pSD.a with the fill drawn without the band, and
       ``tests/test_template.py`` puts each template check one grid step past
       its rule.
   * - 15
     - Horizontal straps cannot be drawn on TopMetal1.
     - TopMetal1 is DIRECTION VERTICAL in the kit's technology LEF. With
       TopMetal1 named for the horizontal straps, pdngen drew vertical
       TopMetal1 straps and, with Metal4 at a 17.28 um pitch, stopped with
       PDN-0179. With Metal5 the same grid was built.
     - blocker
     - The horizontal straps are on Metal5, joined to every Metal4 strap they
       cross. A block too wide for Metal5 would add TopMetal2 over TopMetal1.
     - The ten-row block in every CI run: its grid step and ``routed`` pass,
       and ``tests/test_ratings.py`` reads the directions from the LEF.
   * - 16
     - A Metal4 strap at the width of its metal rating has too few via cuts
       at a shared rail.
     - A strap draws 2 × 17.28 um × 41.48 uA/um = 1.434 mA from a shared
       rail. At 0.72 um, the width that its metal rating needs, pdngen places
       three cuts a level, which carry 1.2 mA at 0.4 mA per cut.
     - serious
     - Each strap is as wide as the larger of its metal rating and the cuts
       that the shared-rail current needs, 0.77 um for four cuts, from the
       cut rules of the technology LEF.
     - The grid analysis of the block, which judges every via's current
       against its cuts, and ``tests/test_block.py``, which compares the cut
       arrays of the routed block with the plan. ``tests/test_powergrid.py``
       fails a via one cut short of its current.
   * - 17
     - The grid analysis would not see the design point.
     - OpenSTA's power with the block's own loads gives an hvbuf_4 lane
       buffer 33 uA, against about 171 uA when it drives its max_capacitance
       once every 10 ns, so the analysed currents would be about five times
       low.
     - serious
     - The analysis runs in a session where every driver's net carries its
       max_capacitance and every net rises and falls once every 10 ns. The
       current of one rail is compared with ``andrive/block/rails.py``.
     - The block driver in every CI run, which fails beyond 10 % between the
       two, and ``tests/test_block.py``, which compares the design-point
       current of an hvinv_4 with the fast Liberty by hand.
   * - 21
     - Straps fed from their two ends only grow with the row count. This is
       the finding that led to the review of the power grid.
     - The first platform made each Metal4 strap wide enough to feed every
       row from one end, 4.31 um for three rows. For ten rows the arithmetic
       asked for 14.34 um in the 17.28 um pitch, and OpenROAD stopped with
       PDN-0108 (spacing −5.7 um on Metal4).
     - blocker
     - Metal5 straps every two rows feed each Metal4 segment, so no width
       depends on the row count.
     - The ten-row block in every CI run, and ``tests/test_block.py``, which
       requires the block to span more than one Metal5 pitch.
   * - 22
     - One corner array of all twelve cells is too large for netgen.
     - netgen reads 21,218 devices, with parallel fingers merged, in the
       array of every ordered pair of the twelve row cells. ``signoff
       extract`` ran netgen on it for more than eight minutes before it was
       stopped. An array of the pairs of three lower
       cells took 2 min 43 s, and one of the pairs of ``hvbuf_8`` alone 21 s.
     - serious
     - The pairs are split by their lower or left cell into twelve arrays,
       ``hvcorners_hvinv_1`` to ``hvcorners_hvfill_2``, each a cell of the
       sign-off.
     - The sign-off's DRC and LVS of every array in every CI run, within the
       CI budget.
   * - 23
     - A flexcell cell that is clean alone can still break beside our cells.
     - The flexcell ``hvfill_1`` beside the klayout.db ``hvinv_1`` gives
       NBL.b 2 in rows stacked on a shared rail, because c4m's NWell reaches
       0.62 um past the sides. The flexcell ``hvfill_2`` is the first cell
       that is clean alone, and the path choice judged only the cell alone.
     - serious
     - The flexcell cell is kept only where the kit's DRC also finds it clean
       beside the klayout.db ``hvinv_1`` in every flip and stacked on either
       rail. ``hvfill_2`` passes and is kept.
     - ``tests/test_paths.py``, which keeps ``hvfill_2`` on the flexcell path
       and makes a cell that breaks beside fall back, and the corner arrays
       in the sign-off's DRC.
   * - 24
     - The flip-flop's constraints on the library's transition index would
       take CI past its budget.
     - Setup, hold, recovery and removal on the seven-point transition index
       by the seven-point clock index, and three pulse widths, are 945
       bisections of about ten transients each. At 0.33 s a transient of the
       flip-flop, that is about 26 minutes on two cores, beside the nine
       minutes that the twelve cells with arcs already take.
     - serious
     - The constraint tables have an index of their own, three data or reset
       transitions by three clock transitions, and each table's bisection
       runs inside one ngspice control loop, so the models load once a table.
     - The characterisation of ``hvdfrtp_1`` at three corners on two cores,
       whose time the README's CI section gives.
   * - 25
     - The oxide margin was named as bound by TGO.a, which does not bind it.
     - ThickGateOx reached 0.27 um, the value of TGO.a, past every edge.
       TGO.a is measured from Activ, and the Activ of the ties and fingers
       lies 0.105 um, half of Act.b, inside the edge, so 0.165 um meets it.
       At 0.165 um the one-site ``hvfill_1`` alone breaks TGO.f, since its
       oxide is then 0.81 um wide.
     - minor
     - The margin is the larger of the two bounds, 0.19 um by TGO.f, so that
       a lone ``hvfill_1`` is 0.86 um wide in ThickGateOx and every cell
       meets TGO.a. Abutted and flipped cells still form one oxide band.
     - ``tests/test_template.py``, in which ``hvfill_1`` drawn one grid step
       inside the TGO.f bound fails TGO.f and ``hvtap`` one step inside the
       TGO.a bound fails TGO.a in the kit's DRC.
   * - 26
     - The power grid did not serve a wide block.
     - The Metal5 straps were fed only from the block's two side edges, so
       their width grew by 0.022 um for each um of core width. On a strip of
       six rows of 640 sites (307.2 um), the shape of a driver bank beside a
       pad ring, pdngen stopped with PDN-0108, a Metal5 spacing of -0.03 um.
       Any core wider than about 280 um failed the same way.
     - serious
     - Vertical TopMetal1 straps of least width at a pitch that the grid plan
       computes from the ratings feed every Metal5 strap of their net through
       TopVia1, and they are the block's supply pins. No width depends on the
       core's size. The CI block is eleven rows of 640 sites.
     - ``tests/test_grid_step.py``, which runs the platform's grid step on the
       strip and fails on any error of pdngen, gives the same widths to cores
       86.4 um and 600 um wide, and fails when the Metal5 width leaves no
       spacing. The block of eleven rows of 640 sites in every CI run.
   * - 27
     - IOPadAnalog was classed by the wrong pin.
     - Its pad pin is related to vdd, the 1.2 V core supply, and carries no
       capacitance, so a pin list built from the pad pins named it as a pad
       that a row cell drives. Its padres pin is related to iovdd and carries
       15 pF, more than every drive's max_capacitance covers.
     - serious
     - The pad table lists the pins related to iovdd that take a signal from
       outside the pad: the pad terminals of IOPadIn, of the IOPadInOut and
       of the IOPadTriOut variants, with their drivers off, and padres. No
       drive covers padres.
     - The pad table in ``doc/drive.rst`` and ``tests/test_pads.py``, which
       reads the pins from the kit's slow sg13g2_io Liberty and fails on a pin
       with no capacitance or no related power pin.
   * - 28
     - A free VDD edge was never checked.
     - A block of three rows of 1200 sites, placed and routed at 40 %
       utilisation, failed the routed check with four NW.b errors (NWell
       notch of 0.2 um) just above the core's top edge, where two
       ``hvfill_2`` flanked a short run of other cells. The NWell of the
       flexcell ``hvfill_2`` reached 0.620 um past its top and side edges,
       that of every other cell 0.515 um. The same block in six rows passed,
       because the row above filled the notch.
     - serious
     - The flexcell path takes NWell, pSD and ThickGateOx past the outline
       and within the halo of each side edge from the template's row frame.
       The bottom and top rows of every corner array have free VSS and VDD
       edges and hold every ordered pair and every run of an active cell, a
       fill and an active cell. The CI block has eleven rows.
     - ``tests/test_corners.py``, which compares every built cell past its
       top and bottom edges with its row frame and requires the old
       ``hvfill_2`` to fail NW.b at the free VDD edge of its array, the
       sign-off of the corner arrays, and the routed check of the CI block,
       all in the run of ``.ci/run`` on a clean clone of commit 33d6907.
   * - 29
     - Hold through D was optimistic.
     - With ``hvinv_1`` driving D, OpenSTA's hold requirement lay 13 to 18 ps
       before the transistors' at every corner.
     - serious
     - D gains capacitance ranges whose lower end is its CLK-high value.
     - The sign-off's bench ``driven_hold``.
   * - 30
     - Inverter delay was optimistic between loads.
     - Between the first two loads of ``hvinv_4`` and ``hvinv_8``, typical
       cell_fall lay 2.2 ps (5.5 %) below the transistors.
     - serious
     - Both indices gain a load there.
     - The midpoint check at grid centres.
   * - 31
     - The loads of hvtie were not stated.
     - With 50 fF from HI to VSS and 20 fF from LO to VDD, HI stayed low
       after power-up.
     - serious
     - The README and datasheet state them.
     - No bench simulates power-up.
   * - 32
     - The load indices started above D's least capacitance.
     - OpenSTA read typical cell_fall of hvinv_1 at 1.2 ns and 1.457 fF beyond
       the index, 8.6 ps slow.
     - serious
     - Every index starts at 1 fF.
     - The bench ``hold_load``.
