# Andrive

Andrive draws a row of 3.3 V thick-oxide cells for IHP SG13G2 from the kit's own rule values. The cells use `sg13_hv_nmos` and `sg13_hv_pmos` at L = 0.45 um and are meant for driving `sg13g2_io` pads and long 3.3 V nets. Each cell comes with a layout, a CDL schematic, a LEF abstract, Liberty timing and power at three corners, a Verilog model and a datasheet.

## Cells

| cell | function | ports | size (um) |
|---|---|---|---|
| hvinv_1 | Y = !A | A Y VDD VSS | 1.44 × 6.72 |
| hvinv_2 | Y = !A | A Y VDD VSS | 2.40 × 6.72 |
| hvinv_4 | Y = !A | A Y VDD VSS | 4.32 × 6.72 |
| hvinv_8 | Y = !A | A Y VDD VSS | 8.16 × 6.72 |
| hvbuf_2 | X = A, two stages | A X VDD VSS | 3.84 × 6.72 |
| hvbuf_4 | X = A, two stages | A X VDD VSS | 5.76 × 6.72 |
| hvbuf_8 | X = A, two stages | A X VDD VSS | 10.08 × 6.72 |
| hvclkbuf_4 | X = A, equal rise and fall delay at the typical corner | A X VDD VSS | 5.76 × 6.72 |
| hvdfrtp_1 | Q = D on the rising edge of CLK, Q = 0 while RESET_B is low | D CLK RESET_B Q VDD VSS | 14.88 × 6.72 |
| hvtap | ties only | VDD VSS | 0.96 × 6.72 |
| hvtie | HI = 1, LO = 0, no gate on a rail | HI LO VDD VSS | 1.44 × 6.72 |
| hvfill_1 | rails, wells, ThickGateOx and the tie-band pSD only | VDD VSS | 0.48 × 6.72 |
| hvfill_2 | as hvfill_1, two sites | VDD VSS | 0.96 × 6.72 |

An hvinv_N has N fingers of hvinv_1's width, and an hvbuf_N a first stage of about N/4 fingers, at least one, and a second stage of N. hvclkbuf_4 is hvbuf_4 with narrower n-type fingers (0.95 um in its first stage and 1.00 um in its second, against 1.10 um), which makes its rise and fall delays equal at the typical corner.

hvdfrtp_1 is a master-slave flip-flop of transmission gates. The clock is buffered by two inverters inside the cell, the reset clears both latches through a NAND2 in each, and an output inverter of hvinv_1's size drives Q. Its inner devices are one finger of 0.6 um (n-type) and 1.2 um (p-type), and its inner wires that cross run on Metal2, which its LEF gives as obstructions.

hvtie holds HI at VDD and LO at VSS with two devices that hold each other on. HI and LO may drive gate inputs and nets whose capacitance is to VSS. A net on LO that couples to VDD more strongly than HI can leave the cell after power-up with HI low, LO high and both devices off, a state that it leaves only through leakage. Its datasheet gives such a load.

A flow reads `views/lef/hvsite.lef`, which defines the site `hvsite`, before the cell LEFs. Without it OpenROAD warns that the macros reference an unknown site. The Liberty marks hvtap and the fill cells dont_use and dont_touch, and the fill cells is_filler_cell, as the kit's `sg13g2_stdcell` Liberty marks its own fill, so that synthesis never picks them.

The row template, with every value and the rule that binds it, is described in `doc/template.rst`. The template reads the kit's rule values, the manufacturing grid and the track pitches of its technology LEF, and the drawing takes the GDS layer numbers from the kit's KLayout layer properties by name. The drive figures of the eight drives (max_capacitance, Rout, VOL and rise time, as the sg13g2_io documentation gives them for its pads, and the toggle rate), the sg13g2_io pad pins that a row cell may drive with the smallest drive for each, the drives set beside the kit's own cells, and the balance and duty cycle of hvclkbuf_4 are in `doc/drive.rst`. Each cell has a datasheet of one page in `views/doc`. The drawing path of each cell and the known differences between the kit's rule values and PDKMaster's are listed in `doc/provenance.rst`.

## Set-up

On a fresh machine two commands are needed.

```
make        # builds the library (layouts, LEF, extracted netlists, Liberty and Verilog) and the fan-out block
make test   # builds what it needs, runs every test and the sign-off
```

Each makes its own virtual environment in `.venv` with a Python 3.12 interpreter, which `tools/find-python` looks for on PATH and under pyenv and prints. `PDK_ROOT` must name the folder that holds `ihp-sg13g2`, and `FLOW_HOME` the `flow` folder of OpenROAD-flow-scripts. The packages are PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2, klayout, liberty-parser and matplotlib, which draws the datasheets' plots.

The build and the tests use these tools. `.ci/run` looks for each before it starts. It installs make, git, patch and GNU time with apt where they are missing, and stops if any other is missing.

| tool | used for |
|---|---|
| make, git | the build, and the copies in which faults are planted |
| patch | applying the planted faults and test bugs |
| GNU time (`/usr/bin/time`) | the flow's timing of each step |
| `signoff` | the sign-off, installed on the machine |
| KLayout, Magic, Netgen | DRC, extraction and LVS |
| ngspice | characterisation and the benches |
| Yosys, OpenROAD, OpenSTA (`sta`) | the fan-out block's flow and its timing and power |

`make views` copies the rebuilt LEF, Liberty, Verilog and documents over the committed ones after a change to the generators.

## Characterisation

The cells are characterised by `python -m andrive.char` on the netlists that `signoff extract` writes, at the three corners of the specification.

| corner | process | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_3p3V_25C | tt | 3.3 V | 25 °C | `views/lib/andrive_typ_3p3V_25C.lib` |
| slow_3p0V_125C | ss | 3.0 V | 125 °C | `views/lib/andrive_slow_3p0V_125C.lib` |
| fast_3p6V_m40C | ff | 3.6 V | −40 °C | `views/lib/andrive_fast_3p6V_m40C.lib` |

The delay, transition and energy tables have an input transition index of 0.02, 0.05, 0.1, 0.2, 0.5, 0.8, 1.2, 1.8 and 2.5 ns and a load index of its own for each cell, of nine points, or of ten in hvinv_4 and hvinv_8. Every load index starts at 1 fF, below the least input capacitance of the library, the lower end of D's capacitance ranges, so that OpenSTA reads no table below its first load where a cell drives an input. Their light loads lie closer together, because there an inverter's output falls while a slow input still rises, and cell_fall grows less than linearly with the load. Delays are taken from 50 % to 50 % and transitions from 10 % to 90 %, with a straight input ramp. Internal power is the supply energy of each output edge less leakage, and less the load's C·VDD² on the rising edge. Leakage is the mean over the input states of an operating point each, and `doc/drive.rst` gives its resolution. The max_capacitance of each output is the largest load at which the worse output transition at the slow corner, driven by a 1.2 ns input, stays within 0.95 × 1.2 ns, rounded down to 1 fF. The same value stands in all three files. The Verilog specify delays are read from the typical Liberty at an input transition of 0.1 ns and a load of 0.02 pF.

The flip-flop hvdfrtp_1 is characterised in the same way from CLK to Q and from RESET_B to Q. Its reset-to-Q tables give, at each point, the slower of the two clock levels, which is CLK high at every point of every corner in the build. Its setup, hold, recovery and removal tables have an index of their own, three clock transitions by three data or reset transitions, and are found by bisection inside ngspice, with the pass criterion that `doc/drive.rst` states. The pulse widths of CLK high, CLK low and RESET_B low are min_pulse_width groups of one point at a 0.1 ns transition. An operating point of a flip-flop can settle in either state, so its leakage is the supply current at the end of a transient that sets each state and holds it for 0.1 s, with a check that Q is at the intended level. The capacitance of D is its value with CLK low, where D drives the open master. With CLK high D sees only the closed master's diffusion, and a hold race falls just after the rising clock edge, so D also has a rise_capacitance_range and a fall_capacitance_range from the least to the greatest value over its lone edges in every state. OpenSTA times hold with the lower end and setup with the upper.

Each ngspice run uses the kit's `cornerMOShv.lib` and `.spiceinit`, one thread and a folder of its own under `build/char/runs`. It is started with `PDK=ihp-sg13g2`, since the kit's `.spiceinit` finds its models through `$PDK_ROOT/$PDK`. The runs share the machine's cores. The measurements are kept in `build/char`, so `python -m andrive.char --simulate` with no names rewrites the views from them without simulating again.

The toggle rate of each drive is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, swings by 90 % of VDD in every cycle after the first two. It is found by bisection inside one ngspice run for each drive, after the max_capacitance search whose load it takes, and `doc/drive.rst` sets it against a hand calculation from the slow Liberty and gives the mean VDD current at that rate.

The tables are checked between the points of their indices by `python -m andrive.char.midpoint`, which `make` runs after the characterisation. It simulates each drive, the flip-flop's clock-to-Q arc and its reset-to-Q arc with CLK high, at the geometric midpoint of every pair of neighbouring transition points, at the two lightest loads of the cell's index and at the fourth from the heaviest. Each drive is also simulated at the centre of every cell of its grid, the geometric midpoints of its neighbouring transition points and of its neighbouring loads, where that transition and load lie within the max_transition of its input and the max_capacitance of its output in the Liberty of the corner. It fails where a delay or transition that the built Liberty interpolates there lies more than both 2 ps and 5 % from the simulation, unless `signoff/pending` lists that figure as a miss, and it fails on a simulation output or a table that it cannot read. It prints the worst figure and writes every figure to `build/char/midpoint.json`.

## Datasheets

`python -m andrive.datasheet`, which `make` runs after the characterisation, writes one page for each cell into `build/datasheet` from the built Liberty, LEF and measurements: function, ports with their capacitance, size, max_capacitance, Rout, VOL, toggle rate, the delay over the load index at the three corners, leakage, and the VDD current at the toggle rate and max_capacitance beside the rating of one Metal1 rail. It also draws delay against load at the three corners as `build/datasheet/CELL.png`, which is not committed. The committed pages in `views/doc` are held equal to the built ones by the sign-off, and `make views` copies them.

## Fan-out block

The cells are placed and routed in a 3.3 V fan-out block of eleven rows of 640 sites, 307.2 um wide, by `python -m andrive.block`, which `make` runs after the characterisation. The block, its platform and its power grid are described in `doc/block.rst`.

| step | tool | result |
|---|---|---|
| netlist | `python -m andrive.block.fanout` | `build/block/fanout.v`, equal to the committed `block/fanout/fanout.v` |
| platform | `python -m andrive.block.platform` | `build/platform`, from `platform/`, the kit's technology files and our views |
| place and route | OpenROAD-flow-scripts, with `NUM_CORES` set to the cores the process may use | `build/block/flow/results/andrive/fanout/base/6_final.odb` and `6_final.gds` |
| cell usage | `openroad` on `6_final.odb` | every netlist instance kept with its cell, and nothing added but taps and fill |
| tap distance | `python -m andrive.block.taps` | every active area within 20 um of a tap along its row |
| power grid | `openroad` with `analyze_power_grid -enable_em` at the design point, then `andrive.block.powergrid` | every branch and via of VDD and VSS within the rating that the kit's technology LEF gives, and the worst static IR drop |
| rail current | the same session's instance power, then `andrive.block.rails` | every Metal1 rail segment between straps within its rating, fed from one end, and the rail of the worst segment within 10 % of the current through its vias in the analysis |
| timing | OpenSTA with the typical and slow Liberty | worst setup, hold, recovery and removal slack, the worst setup and hold paths and limit violations in `build/block/report.txt` |

The driver fails if any of these fails.

## Sign-off

The project needs the sign-off tool `signoff`, which must be on PATH together with KLayout, Magic, Netgen and ngspice. `make test` ends with `signoff run signoff/andrive.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also holds a `plan:` row for each cell, figure and fault of the specification that is not built yet. No release is cut while that list holds a row.

After the sign-off, `python -m andrive.char.coverage` prints the coverage line, `coverage: N of 13 cells clean`, counted from the sign-off's `report.json` over its drc, lvs, lef, abutment and logic checks, and names every miss by cell and check. It fails below 10 of 13, and it fails on a report that is missing, garbled or lacks one of the five checks. A cell that the report lacks in a check counts as a miss.

Besides the cells, the configuration lists the corner arrays `hvcorners_CELL` as cells of their own, so that the sign-off runs the kit's DRC and LVS on them. Two row cells are of one edge class when their shapes on every layer within a halo of each side edge are equal, where the halo is the largest rule distance that the template reads. The arrays place every ordered pair of the first cells of the classes corner to corner across a shared rail, and side by side in their bottom and top rows, whose VSS and VDD edges meet no row as the outer edges of a block do, so a cell whose edges equal an earlier cell's is not placed again. `python -m andrive.layout.corners` finds the classes on the built GDS and prints them, and `tests/test_corners.py` requires every cell to equal the first cell of its class within the halo and its row frame above and below its outline. The arrays are split by the lower or left cell of each pair, and where that cell's pairs would hold more transistors than netgen matches in reasonable time, by the upper cell too (`hvcorners_CELL_a`, `_b` and so on), as `doc/template.rst` describes under Corner placement. `make` builds them in `build/corners` with `python -m andrive.layout.corners`.

The configuration holds four benches of our own. The characteriser writes `build/bench/max_transition.sp` from the built slow Liberty, and the bench drives each drive cell at its max_capacitance with a 1.2 ns input at the slow corner. Its rows require the worse output transition to stay within 1.2 ns. The bench `build/bench/clock_balance.sp` drives hvclkbuf_4 at every load of its index with a 0.1 ns input at the typical corner, and its row requires cell_rise and cell_fall to stay within 5 % of their mean. The bench `driven_hold` (`python -m andrive.char.drivenhold`) drives D of the extracted hvdfrtp_1 from the extracted hvinv_1, as in every lane of the fan-out block, with 0.1 ns edges on the driver's input and CLK and 20 fF on Q. At each corner it finds the least time from the clock edge to the driver's input edge at which Q keeps the captured level, by bisection to 0.4 ps with the criterion of `doc/drive.rst`, for both D edges. OpenSTA finds the same time from the committed Liberty of the corner, and the rows require OpenSTA's to lie no more than 2 ps before the transistors'. The bench `hold_load` (`python -m andrive.char.holdload`) loads each drive and the clock-to-Q arc of hvdfrtp_1 with the lower end of D's capacitance ranges, which OpenSTA takes for a driver of D on hold paths, and simulates them on the extracted cells at every point of the transition index up to max_transition, at each corner and with a quarter of the characteriser's time step. It reads each delay and transition table of the committed Liberty at that load as OpenSTA does, which goes on linearly beyond the ends of an index. Its row requires every figure to lie within 2 ps or 5 % of the simulation, and it prints the worst error as a share of the looser bound, over all cells and for each. The `routed` check reads the fan-out block's `6_final.odb` and `6_final.gds`, which `make test` builds before the sign-off. The faults of the specification are planted by the patches in `tests/faults/`, and each must fail the check or test that its `[[fault]]` entry names. A fault's build draws each cell that its patch touches again by the path that the clean build chose for it, so it does not try c4m-flexcell again.

## CI

`.ci/run` installs what the build uses, runs `make test` and prints `signoff/pending`. Its budget is 60 minutes on a machine of two cores. The table gives the time of each step, as `tools/timed` printed it, in ten runs on clean clones with two cores (`taskset -c`) and an empty HOME. Commit 06d6cce has the packages by stage, commit bb16ce3 adds the corner arrays by edge class, commit 5351ba3 adds the transition index of nine points and the midpoint check, commit a22f12e has the TopMetal1 grid and the block of ten rows of 640 sites, and commit 1721173 adds the toggle rate, the second simulations of capacitance, energy and leakage, and the datasheets. Commit 33d6907 adds the free-edge rows of the corner arrays and the block of eleven rows, and commit 042d6f8, which has neither, was run again on the same machine just after it. Commit ed98a9e adds the bench `driven_hold` and the capacitance ranges of D, commit 55a1b83 adds the centres of every drive's grid to the midpoint check and a load point each to hvinv_4 and hvinv_8, and commit 48eb4b0 adds the bench `hold_load` and a first load of 1 fF to every index. Each run passed the sign-off.

| step | 06d6cce (s) | bb16ce3 (s) | 5351ba3 (s) | a22f12e (s) | 1721173 (s) | 042d6f8 (s) | 33d6907 (s) | ed98a9e (s) | 55a1b83 (s) | 48eb4b0 (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| venv | 89 | 109 | 102 | 103 | 88 | 119 | 136 | 42 | 46 | 40 |
| library | 174 | 175 | 129 | 131 | 132 | 208 | 347 | 76 | 83 | 75 |
| extract | 215 | 69 | 58 | 84 | 68 | 85 | 160 | 45 | 49 | 46 |
| characterisation | 984 | 943 | 1117 | 1379 | 787 | 1094 | 1198 | 485 | 502 | 506 |
| midpoint | | | 154 | 159 | 83 | 123 | 139 | 52 | 111 | 158 |
| datasheets | | | | | 16 | 22 | 27 | 6 | 8 | 7 |
| block | 80 | 69 | 79 | 79 | 62 | 99 | 110 | 35 | 38 | 40 |
| pytest | 300 | 252 | 300 | 298 | 224 | 350 | 504 | 136 | 137 | 141 |
| signoff | 1970 | 982 | 974 | 1053 | 674 | 1085 | 1439 | 556 | 504 | 663 |
| total | 3813 | 2601 | 2913 | 3286 | 2134 | 3187 | 4061 | 1433 | 1478 | 1676 |

The characterisation is the same code in the runs of 5351ba3 and a22f12e, and its time varies by more than the block's change. A run of commit 2da1f17, with the same block, took 1240 s to characterise. The run of 1721173 took 787 s to characterise although it adds eight toggle-rate searches and sixteen decks of second simulations, which points to a faster machine than in the earlier runs, so its column does not measure the change. Run alone on eight cores after a whole characterisation, with the views written again, the toggle-rate searches took 15 s and the second simulations 13 s.

The sign-off's checks run side by side. With one corner array or more for each row cell, 22 arrays of 71,386 instances, drc ended after 852 s and the six faults after a further 1115 s, three of which draw the cells again and run drc or lvs over every cell and array. With the arrays by edge class, 9 arrays of 22,436 instances, drc ended after 277 s and the faults took 574 s in the run of 5351ba3. With the free-edge rows, 11 arrays of 25,085 instances, drc ended after 354 s and the faults after 888 s in the run of 33d6907, against 309 s and 684 s with the 9 arrays in the run of 042d6f8 on the same machine.

The run of 33d6907 took 4061 s, past the budget of 60 minutes. The same machine characterised 042d6f8, whose simulations are those of 1721173, in 1094 s against 787 s in the earlier run, so it was about 1.4 times slower than then, and 042d6f8 took 3187 s in all. The free-edge rows, the two flexcell cells that now also run the abutment check and the block of eleven rows add 874 s at that speed. Of these the sign-off takes 354 s, the unit tests 154 s, the library 139 s and the extraction 75 s, and the characterisation, whose work did not change, 104 s by the spread between runs. The row `miss:ci-time-two-cores` of `signoff/pending` holds this until the characterisation, the largest step, gets faster. The run of ed98a9e took 1433 s on a machine that characterised the same simulations in 485 s, 2.5 times faster than the run of 33d6907, so its total measures that machine and not the change. In its sign-off, whose checks run side by side, the spec check with the three benches ended after 187 s, and after 51 s in a run of the same commit with six cores. The run of 55a1b83 took 1478 s, of which 502 s characterised. Its midpoint check, which also simulates the centres of every drive's grid, took 111 s against 52 s in the run of ed98a9e. The run of 48eb4b0 took 1676 s, of which 506 s characterised. Its midpoint check, which also simulates the second load of every index and the grid cells below it, took 158 s, and in its sign-off the spec check with the four benches ended after 281 s.

The characterisation of `hvdfrtp_1` alone, at three corners on two cores (`taskset -c 0,1`), took 488 s at commit 7fdc2e1, on the transition index of seven points, of which the constraint tables and pulse widths are about a third.

## Repository

| folder | holds |
|---|---|
| `andrive/` | the library build, the datasheets and the documents they write, over three packages by stage |
| `andrive/layout/` | rule table, template, catalogue, the two drawing paths, kit DRC runner, provenance, corner arrays and LEF writer |
| `andrive/char/` | the characteriser: ngspice decks and runs, measurements, Liberty, Verilog, drive figures, toggle rate, the pad table, the comparison with the kit's cells, the own benches, drive arithmetic, the coverage line and the midpoint check |
| `andrive/block/` | the fan-out block: netlist, platform, flow driver, tap distance, current ratings, power grid plan and analysis, rail currents |
| `platform/` | our part of the flow platform: config.mk, pdn.tcl, tapcell.tcl and make_tracks.tcl |
| `block/fanout/` | the fan-out block's netlist, constraints, flow configuration and floorplan hook |
| `cells/` | the CDL schematic of every cell, written apart from the layout |
| `views/` | committed LEF, Liberty, Verilog and datasheets, each naming the command that made it |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | template, provenance, drive figures, fan-out block and design review |
| `tests/` | pytest tests, `cases/` for inputs written here, `fixtures/` for files taken from tool runs, `faults/` for the planted faults |
| `benches/` | stand-alone ngspice benches of the review cases |
| `tools/` | the interpreter search and the step timer |

A module imports only from its own package and the ones below it, layout below char below block, and `tests/test_packages.py` holds to that. `andrive/build.py`, `andrive/document.py` and `andrive/datasheet.py` stand above all three.
