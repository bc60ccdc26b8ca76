.. Document written by `python -m andrive.char`; do not edit.

Drive figures
=============

The drive figures follow the method of the sg13g2_io documentation (Choosing the Right Drive Strength, section 1.4.3). Every figure is simulated by our own ngspice decks on the netlist that ``signoff extract`` writes, at the corner named in each table, and each names the run folder of the build that made it.

Rout is VDD / Isink with the output driven low and held at VDD. VOL is simulated against 10 kΩ to VDD, with the documentation's VDD · Rout / (Rout + Rload) beside it as its pessimistic estimate and VDD · Ron / (Ron + Rload) as the hand calculation, where Ron is measured at a drain voltage of 0.1 V. The rise-time estimate is C · ΔV / I with the source current and the swing between the 10 % and 90 % thresholds, set against the simulated rise_transition at the largest load of the index, driven by the sharpest input of the index (0.02 ns). The simulated rise is checked against C times the integral of dV / I over the same swing, from a DC sweep of the output with the output stage fully on. max_capacitance is the largest load at which the worse output transition at the slow corner, driven by a 1.2 ns input, stays within 0.95 × 1.2 ns, rounded down to 1 fF.

The toggle rate is the highest frequency of a square input of half duty, with straight edges of 0.1 ns from 10 % to 90 %, at which the output, loaded with its max_capacitance at the slow corner, swings by at least 90 % of VDD in every cycle after the first 2. It is found by bisection over 12 steps of equal ratio between 10 MHz and 2000 MHz, and both ends of that bracket are simulated first. The input itself swings fully up to 4 GHz, above the bracket, so every rate here is bounded by the cell and not by its input. The hand calculation takes the output as straight ramps, each over its 10 % to 90 % transition divided by 0.8, with the phases between the output's 50 % points shorter and longer than half the period by the difference of the two delays, and asks the shorter phase to hold 90 % of the mean ramp. Its delays and transitions are the slow Liberty's at 0.1 ns and max_capacitance. The mean VDD current over the judged cycles at the toggle rate is set against the rate times the supply energy of one rise and one fall in the slow Liberty, which is the internal energy of both edges and the load's C · VDD².

The Liberty's input capacitance, supply energy and leakage are each compared once with a second simulation in its own deck, whose runs lie in ``build/char/runs/crosscheck``. The input charge is taken over an edge of 1.2 ns at the largest load of the index, where the Liberty's is taken at 0.1 ns and the lightest load. The supply energy of each output edge is integrated over a window of 2 times the grid's settling, at 1.8 ns and the fourth load from the heaviest of the index, and set against the Liberty's internal energy there with the leakage over the window and, on a rising output, the load's C · VDD². The supply energies of a rise and a fall differ by that C · VDD², so a swap of the two edges fails. The leakage is the supply current at the end of a transient that holds each input state for 0.1 s, where the Liberty's comes from an operating point, at the slow corner where it is largest.

Drive strength selection
------------------------

The table sets out each drive as the documentation sets out its output pads.

.. list-table::
   :header-rows: 1

   * - cell
     - max_capacitance (fF)
     - load index (fF)
     - Rout at the slow corner
   * - hvinv_1
     - 92
     - 1 to 190
     - 7.91 kΩ (3 V / 0.379 mA)
   * - hvinv_2
     - 187
     - 1 to 380
     - 3.95 kΩ (3 V / 0.759 mA)
   * - hvinv_4
     - 375
     - 1 to 750
     - 1.98 kΩ (3 V / 1.52 mA)
   * - hvinv_8
     - 750
     - 1 to 1500
     - 0.989 kΩ (3 V / 3.03 mA)
   * - hvbuf_2
     - 212
     - 1 to 420
     - 3.95 kΩ (3 V / 0.759 mA)
   * - hvbuf_4
     - 421
     - 1 to 850
     - 1.98 kΩ (3 V / 1.52 mA)
   * - hvbuf_8
     - 842
     - 1 to 1700
     - 0.989 kΩ (3 V / 3.03 mA)
   * - hvclkbuf_4
     - 420
     - 1 to 850
     - 2.18 kΩ (3 V / 1.38 mA)

The kit's output pads, as its typical sg13g2_io Liberty gives them, are read back for comparison only and set no limit of ours.

.. list-table::
   :header-rows: 1

   * - pad
     - max_capacitance (fF)
     - load index (fF)
   * - sg13g2_IOPadOut4mA
     - 1111
     - 1000 to 10000
   * - sg13g2_IOPadOut16mA
     - 4213
     - 1000 to 15000
   * - sg13g2_IOPadOut30mA
     - 4532
     - 2000 to 30000

Driving the kit's pads
----------------------

A 3.3 V row cell may drive a pad pin that takes its signal from outside the pad and that the kit's Liberty relates to iovdd. The pins are read from the kit's slow sg13g2_io Liberty, 3.0 V iovdd at 125 °C, and each capacitance is the largest of the pin's capacitance, rise_capacitance and fall_capacitance and the upper ends of its capacitance ranges, which OpenSTA checks a load against. A three-state pad pin may be driven only while c2p_en is low, which holds the pad's own driver off, and its capacitance is the Liberty's for that state. The kit figures are read back for information and set no limit of ours.

The pad pin of each IOPadOut variant is not listed, since the pad drives it. Nor are the c2p and c2p_en pins, which are 1.2 V core inputs related to vdd, or the p2c outputs to the core. The Liberty relates the pad pin of sg13g2_IOPadAnalog to vdd as well, so it is not listed either.

The max_capacitance of each drive is read from our Liberty. The smallest drive for a load is the drive of least max_capacitance that is at least the load, and drives of equal max_capacitance are named together. The last column adds the typical wire bond of 0.2 pF and package pin of 1 pF that the sg13g2_io documentation gives (Choosing the Right Drive Strength, section 1.4.3, Typical Load Capacitances). A load above 842 fF, the max_capacitance of hvbuf_8, is covered by no drive. No pin is covered once its bond wire and package pin are added.

.. list-table::
   :header-rows: 1

   * - pad cell
     - pin
     - direction
     - capacitance (pF)
     - related power pin
     - smallest drive for the pin alone
     - smallest drive with bond wire and package pin
   * - sg13g2_IOPadIn
     - pad
     - input
     - 0.244
     - iovdd
     - hvinv_4
     - none
   * - sg13g2_IOPadInOut16mA
     - pad
     - inout, three-state
     - 0.2922
     - iovdd
     - hvinv_4
     - none
   * - sg13g2_IOPadInOut30mA
     - pad
     - inout, three-state
     - 0.3881
     - iovdd
     - hvclkbuf_4
     - none
   * - sg13g2_IOPadInOut4mA
     - pad
     - inout, three-state
     - 0.2127
     - iovdd
     - hvinv_4
     - none
   * - sg13g2_IOPadTriOut16mA
     - pad
     - output, three-state
     - 0.2505
     - iovdd
     - hvinv_4
     - none
   * - sg13g2_IOPadTriOut30mA
     - pad
     - output, three-state
     - 0.3466
     - iovdd
     - hvinv_4
     - none
   * - sg13g2_IOPadTriOut4mA
     - pad
     - output, three-state
     - 0.1709
     - iovdd
     - hvinv_2
     - none
   * - sg13g2_IOPadAnalog
     - padres
     - inout
     - 15
     - iovdd
     - none
     - none

Against the kit's cells
-----------------------

Each of our drives is set beside the sg13g2_stdcell cell of the same function and drive number. hvclkbuf_4 stands beside sg13g2_buf_4, as the kit's sg13g2_stdcell Liberty holds no clock buffer. hvbuf_8, our drive of the largest max_capacitance, is also set beside sg13g2_IOPadOut4mA, from its c2p input to its pad output. Our figures come from our typical Liberty and LEF, and the kit's from its typical sg13g2_stdcell and sg13g2_io Liberty and LEF, each cell's max_capacitance from its own Liberty. The supplies differ. Our cells are thick-oxide cells at 3.3 V against the kit's core cells at 1.2 V, and the pad takes its input at 1.2 V while its driver runs at 3.3 V. The table therefore compares what a user gets, not like circuits, and the kit's figures set no limit of ours. Our max_capacitance is bound by the output transition at the slow corner, as above, while that of sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_2, sg13g2_buf_4 and sg13g2_buf_8 is in each case the last load of its delay tables.

Area is the width times the height of the cell's SIZE in its LEF. The delay is the larger of cell_rise and cell_fall at an input transition of 0.1 ns, by bilinear interpolation inside the table's index, at 20 fF and at the cell's max_capacitance. The energy per transition is the mean of rise_power and fall_power of the output's internal_power at the same transition and 20 fF, plus half of C·VDD² at 20 fF. VDD is the voltage of the output's related_power_pin in the voltage_map, or nom_voltage where the pin names none. The internal_power tables are read in the capacitive_load_unit times the square of the voltage_unit of each Liberty, which is pJ in each. The internal_power of sg13g2_IOPadOut4mA is given for iovdd and vdd apart, and the energy adds them. A point outside a table's index is not extrapolated, and the table gives the end of the index that it lies beyond instead, as for sg13g2_IOPadOut4mA. The input transition is measured from 10 % to 90 % in hvinv_1, hvinv_2, hvinv_4, hvinv_8, hvbuf_2, hvbuf_4, hvbuf_8, sg13g2_IOPadOut4mA and hvclkbuf_4 and 20 % to 80 % in sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_2, sg13g2_buf_4 and sg13g2_buf_8, so the same 0.1 ns is a somewhat different ramp in each.

.. list-table::
   :header-rows: 1

   * - cell
     - VDD (V)
     - area (um²)
     - max_capacitance (fF)
     - delay at 20 fF (ns)
     - delay at max_capacitance (ns)
     - energy per transition (pJ)
   * - hvinv_1
     - 3.3
     - 9.6768
     - 92
     - 0.107
     - 0.336
     - 0.133
   * - sg13g2_inv_1
     - 1.2
     - 5.4432
     - 300
     - 0.115
     - 0.896
     - 0.0161
   * - hvinv_2
     - 3.3
     - 16.128
     - 187
     - 0.072
     - 0.337
     - 0.147
   * - sg13g2_inv_2
     - 1.2
     - 7.2576
     - 600
     - 0.073
     - 0.896
     - 0.0172
   * - hvinv_4
     - 3.3
     - 29.0304
     - 375
     - 0.054
     - 0.337
     - 0.184
   * - sg13g2_inv_4
     - 1.2
     - 10.8864
     - 1200
     - 0.051
     - 0.899
     - 0.0197
   * - hvinv_8
     - 3.3
     - 54.8352
     - 750
     - 0.043
     - 0.337
     - 0.260
   * - sg13g2_inv_8
     - 1.2
     - 18.144
     - 2400
     - 0.040
     - 0.900
     - 0.0248
   * - hvbuf_2
     - 3.3
     - 25.8048
     - 212
     - 0.149
     - 0.447
     - 0.243
   * - sg13g2_buf_2
     - 1.2
     - 9.072
     - 600
     - 0.124
     - 0.936
     - 0.0241
   * - hvbuf_4
     - 3.3
     - 38.7072
     - 421
     - 0.180
     - 0.498
     - 0.378
   * - sg13g2_buf_4
     - 1.2
     - 14.5152
     - 1200
     - 0.130
     - 0.960
     - 0.0324
   * - hvbuf_8
     - 3.3
     - 67.7376
     - 842
     - 0.163
     - 0.492
     - 0.649
   * - sg13g2_buf_8
     - 1.2
     - 23.5872
     - 2400
     - 0.108
     - 0.939
     - 0.0503
   * - sg13g2_IOPadOut4mA
     - 3.3
     - 14400
     - 1111.46
     - below its index (1 pF)
     - 1.562
     - below its index (1 pF)
   * - hvclkbuf_4
     - 3.3
     - 38.7072
     - 420
     - 0.181
     - 0.518
     - 0.370
   * - sg13g2_buf_4
     - 1.2
     - 14.5152
     - 1200
     - 0.130
     - 0.960
     - 0.0324

Leakage
-------

cell_leakage_power is the mean over the input states of the power that each state draws from VDD in an operating point. ngspice ends an operating point once each branch current moves by less than its abstol, which the leakage deck sets to 1 fA, so a smaller current is not resolved. A state whose current lies within that resolution is written as zero, and one that returns more than it to the supply fails the run.

hvtie draws less than the resolution in every state at every corner, and its leakage is written as zero.

The table gives cell_leakage_power from the runs in ``build/char/runs/leakage``.

.. list-table::
   :header-rows: 1

   * - cell
     - typ_3p3V_25C (pW)
     - slow_3p0V_125C (pW)
     - fast_3p6V_m40C (pW)
   * - hvinv_1
     - 0.6667
     - 82.21
     - 2.567
   * - hvinv_2
     - 1.325
     - 163.2
     - 5.134
   * - hvinv_4
     - 2.649
     - 326.3
     - 10.27
   * - hvinv_8
     - 5.299
     - 652.6
     - 20.54
   * - hvbuf_2
     - 1.991
     - 245.4
     - 7.702
   * - hvbuf_4
     - 3.316
     - 408.5
     - 12.84
   * - hvbuf_8
     - 6.623
     - 815.8
     - 25.67
   * - hvclkbuf_4
     - 3.208
     - 402.2
     - 12.83
   * - hvtie
     - 0
     - 0
     - 0

Clock buffer hvclkbuf_4
-----------------------

hvclkbuf_4 is sized for equal rise and fall delay at typ_3p3V_25C. Its cell_rise and cell_fall with an input transition of 0.1 ns lie within 5 % of their mean at every load of its index, which the sign-off holds with a bench of our own. In the build's grid at typ_3p3V_25C the worst distance is 0.87 % at 100 fF.

The duty cycle is measured through a chain of 4 cells at 100 MHz. Each output carries 50 fF besides the next input, and the chain is driven with 0.1 ns edges. The change is the width of the high phase at the last output less that at the input, in cycle 3 of the clock, as a share of the period in points of duty cycle. The same deck then sends one rising and one falling edge through the chain, far apart, and the falling delay less the rising delay over the period is the second simulation of the change. The Liberty estimate adds cell_fall less cell_rise of each stage from the corner's Liberty, at the stage's load and at the transition that the stage before it gives. Each term is the difference of two delays of a few tenths of a nanosecond taken with straight input ramps, and one picosecond on either moves the sum by 0.01 points, so the estimate can lie several times the change away from the chain.

.. list-table::
   :header-rows: 1

   * - corner
     - high phase in (ns)
     - high phase out (ns)
     - change (points)
     - lone edges (points)
     - Liberty estimate (points)
     - run
   * - typ_3p3V_25C
     - 5.0000
     - 5.0020
     - +0.020
     - +0.020
     - +0.127
     - ``build/char/runs/duty/typ_3p3V_25C/hvclkbuf_4``
   * - slow_3p0V_125C
     - 5.0000
     - 5.0380
     - +0.380
     - +0.380
     - +0.537
     - ``build/char/runs/duty/slow_3p0V_125C/hvclkbuf_4``
   * - fast_3p6V_m40C
     - 5.0000
     - 4.9795
     - -0.205
     - -0.205
     - -0.121
     - ``build/char/runs/duty/fast_3p6V_m40C/hvclkbuf_4``

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - duty-cycle change at slow_3p0V_125C against the delays of two lone edges
     - +0.3801 points
     - +0.3801 points
     - 5 %
     - yes

Flip-flop hvdfrtp_1
-------------------

hvdfrtp_1 is a master-slave flip-flop of transmission gates that takes D on the rising edge of CLK, and RESET_B low clears both latches. Each constraint is the least time between the constrained edge and the clock's edge, at their 50 % points, at which the flip-flop still works. It works where Q settles within 10 % of its rail by the end of the run and clock-to-Q is no more than 10 % above its value with a long setup, or with the reset released long before for recovery. Removal works where Q stays within 10 % of VSS, and hold where Q also keeps the captured level within 10 % of the swing once it has settled. Q carries 20 fF. Each table is found by bisection over 9 halvings of a bracket from -0.6 to 1 ns, inside one ngspice control loop, on an index of CLK transitions of 0.05, 0.5, 1.2 ns by D or RESET_B transitions of 0.05, 0.5, 1.2 ns. Both ends of every bracket are simulated first, and a bracket whose ends do not fail and pass is an error. The pulse widths are found in the same way with 0.1 ns edges, each the worse of its two states. ``tests/test_constraints.py`` sets one setup figure at the typical corner against a second simulation that moves the D edge in fixed steps of 5 ps.

Constraints at typ_3p3V_25C, from ``build/char/runs/constraint/typ_3p3V_25C/hvdfrtp_1``.

.. list-table::
   :header-rows: 1

   * - constraint
     - at 0.05 ns on both pins (ns)
     - least over the index (ns)
     - greatest over the index (ns)
   * - setup, D rising
     - -0.0750
     - -0.2219
     - 0.0906
   * - setup, D falling
     - 0.0031
     - -0.0781
     - 0.2562
   * - hold, D rising
     - 0.1500
     - 0.1375
     - 0.2906
   * - hold, D falling
     - 0.0250
     - -0.0906
     - 0.1031
   * - recovery of RESET_B
     - -0.1281
     - -0.2906
     - 0.0813
   * - removal of RESET_B
     - 0.1594
     - -0.0312
     - 0.3125
   * - least CLK high pulse
     - 0.3061
     -
     -
   * - least CLK low pulse
     - 0.2708
     -
     -
   * - least RESET_B low pulse
     - 0.2263
     -
     -

Constraints at slow_3p0V_125C, from ``build/char/runs/constraint/slow_3p0V_125C/hvdfrtp_1``.

.. list-table::
   :header-rows: 1

   * - constraint
     - at 0.05 ns on both pins (ns)
     - least over the index (ns)
     - greatest over the index (ns)
   * - setup, D rising
     - -0.0844
     - -0.3094
     - 0.1187
   * - setup, D falling
     - 0.0344
     - -0.1125
     - 0.2938
   * - hold, D rising
     - 0.2250
     - 0.1719
     - 0.4188
   * - hold, D falling
     - 0.0250
     - -0.0906
     - 0.1531
   * - recovery of RESET_B
     - -0.1812
     - -0.4062
     - 0.0563
   * - removal of RESET_B
     - 0.2344
     - 0.0000
     - 0.4469
   * - least CLK high pulse
     - 0.4656
     -
     -
   * - least CLK low pulse
     - 0.4118
     -
     -
   * - least RESET_B low pulse
     - 0.3265
     -
     -

Constraints at fast_3p6V_m40C, from ``build/char/runs/constraint/fast_3p6V_m40C/hvdfrtp_1``.

.. list-table::
   :header-rows: 1

   * - constraint
     - at 0.05 ns on both pins (ns)
     - least over the index (ns)
     - greatest over the index (ns)
   * - setup, D rising
     - -0.0563
     - -0.1656
     - 0.0656
   * - setup, D falling
     - -0.0063
     - -0.0531
     - 0.2250
   * - hold, D rising
     - 0.1125
     - 0.1125
     - 0.2344
   * - hold, D falling
     - 0.0250
     - -0.1000
     - 0.0750
   * - recovery of RESET_B
     - -0.0906
     - -0.2125
     - 0.1031
   * - removal of RESET_B
     - 0.1125
     - -0.0437
     - 0.2281
   * - least CLK high pulse
     - 0.2226
     -
     -
   * - least CLK low pulse
     - 0.2003
     -
     -
   * - least RESET_B low pulse
     - 0.1743
     -
     -

Delays at typ_3p3V_25C with a CLK or RESET_B transition of 0.1 ns, from ``build/char/runs/clock/typ_3p3V_25C/hvdfrtp_1`` and ``build/char/runs/reset/typ_3p3V_25C/hvdfrtp_1``. max_capacitance comes from the search at slow_3p0V_125C by the library's rule.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - clock-to-Q at 20 fF, Q rising and falling
     - 0.565 and 0.474 ns
   * - clock-to-Q at max_capacitance, Q rising and falling (typical Liberty)
     - 0.844 and 0.732 ns
   * - reset-to-Q at 20 fF
     - 0.361 ns
   * - max_capacitance of Q
     - 98 fF

hvinv_1
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 92 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvinv_1``
   * - load index
     - 1 to 190 fF
     - the recipe
   * - Isink
     - 0.379 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - Isource
     - 0.324 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - Rout
     - 7.91 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - Ron at 0.1 V
     - 2.15 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - VOL, simulated
     - 0.643 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - VOL, documentation's estimate
     - 1.32 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - VOL, hand calculation with Ron
     - 0.53 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - rise, estimate C · ΔV / I at 190 fF
     - 1.41 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_1``
   * - rise, simulated at 190 fF
     - 2.02 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvinv_1``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 92 fF
     - 439.2 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_1``
   * - toggle rate, straight ramps of the Liberty
     - 468.8 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.113 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_1``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_1``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.0402
     - 0.0331
   * - 5
     - 0.058
     - 0.0504
   * - 10
     - 0.0746
     - 0.0668
   * - 20
     - 0.107
     - 0.0963
   * - 40
     - 0.171
     - 0.155
   * - 70
     - 0.266
     - 0.242
   * - 100
     - 0.361
     - 0.329
   * - 140
     - 0.488
     - 0.445
   * - 190
     - 0.646
     - 0.589

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 0.3793 mA
     - 0.3793 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 0.324 mA
     - 0.324 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.6434 V
     - 0.5305 V
     - 15 %
     - no
   * - max_capacitance against the slow grid
     - 0.092 pF
     - 0.09286 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 2.017 ns
     - 1.984 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 439.2 MHz
     - 468.8 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.1135 mA
     - 0.1278 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 190 fF against the Liberty's at typ_3p3V_25C
     - 0.007817 pF
     - 0.007814 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 190 fF against the Liberty's at typ_3p3V_25C
     - 0.007817 pF
     - 0.007803 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 70 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.9652 pJ
     - 0.9652 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 70 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.111 pJ
     - 0.111 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 82.21 pW
     - 82.21 pW
     - 0.1 %
     - yes

hvinv_2
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 187 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvinv_2``
   * - load index
     - 1 to 380 fF
     - the recipe
   * - Isink
     - 0.759 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - Isource
     - 0.648 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - Rout
     - 3.95 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - Ron at 0.1 V
     - 1.07 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - VOL, simulated
     - 0.311 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - VOL, documentation's estimate
     - 0.85 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - VOL, hand calculation with Ron
     - 0.291 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - rise, estimate C · ΔV / I at 380 fF
     - 1.41 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_2``
   * - rise, simulated at 380 fF
     - 2.01 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvinv_2``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 187 fF
     - 434.6 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_2``
   * - toggle rate, straight ramps of the Liberty
     - 465.5 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.226 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_2``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_2``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.0325
     - 0.0253
   * - 5
     - 0.0433
     - 0.036
   * - 10
     - 0.0543
     - 0.0466
   * - 20
     - 0.0715
     - 0.0638
   * - 50
     - 0.119
     - 0.108
   * - 100
     - 0.199
     - 0.181
   * - 150
     - 0.279
     - 0.253
   * - 250
     - 0.437
     - 0.398
   * - 380
     - 0.643
     - 0.586

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 0.7585 mA
     - 0.7585 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 0.6481 mA
     - 0.6481 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.3108 V
     - 0.291 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.187 pF
     - 0.187 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 2.008 ns
     - 1.984 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 434.6 MHz
     - 465.5 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.2262 mA
     - 0.2542 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 380 fF against the Liberty's at typ_3p3V_25C
     - 0.01446 pF
     - 0.01442 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 380 fF against the Liberty's at typ_3p3V_25C
     - 0.01446 pF
     - 0.01446 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 100 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 1.506 pJ
     - 1.506 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 100 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.2487 pJ
     - 0.2487 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 163.2 pW
     - 163.2 pW
     - 0.1 %
     - yes

hvinv_4
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 375 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvinv_4``
   * - load index
     - 1 to 750 fF
     - the recipe
   * - Isink
     - 1.52 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - Isource
     - 1.3 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - Rout
     - 1.98 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - Ron at 0.1 V
     - 0.537 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - VOL, simulated
     - 0.155 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - VOL, documentation's estimate
     - 0.495 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - VOL, hand calculation with Ron
     - 0.153 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - rise, estimate C · ΔV / I at 750 fF
     - 1.39 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_4``
   * - rise, simulated at 750 fF
     - 1.98 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvinv_4``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 375 fF
     - 433 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_4``
   * - toggle rate, straight ramps of the Liberty
     - 464.5 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.452 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_4``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_4``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.0304
     - 0.0232
   * - 5
     - 0.0365
     - 0.0292
   * - 10
     - 0.0429
     - 0.0356
   * - 20
     - 0.0539
     - 0.0462
   * - 50
     - 0.0791
     - 0.0707
   * - 100
     - 0.119
     - 0.107
   * - 200
     - 0.199
     - 0.18
   * - 300
     - 0.278
     - 0.253
   * - 500
     - 0.436
     - 0.397
   * - 750
     - 0.634
     - 0.578

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 1.517 mA
     - 1.517 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 1.296 mA
     - 1.296 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.1552 V
     - 0.1529 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.375 pF
     - 0.374 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 1.981 ns
     - 1.958 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 433 MHz
     - 464.5 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.4518 mA
     - 0.5073 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 750 fF against the Liberty's at typ_3p3V_25C
     - 0.02793 pF
     - 0.02788 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 750 fF against the Liberty's at typ_3p3V_25C
     - 0.02792 pF
     - 0.02793 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 200 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 3.004 pJ
     - 3.004 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 200 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.5042 pJ
     - 0.5042 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 326.3 pW
     - 326.3 pW
     - 0.1 %
     - yes

hvinv_8
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 750 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvinv_8``
   * - load index
     - 1 to 1500 fF
     - the recipe
   * - Isink
     - 3.03 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - Isource
     - 2.59 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - Rout
     - 0.989 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - Ron at 0.1 V
     - 0.269 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - VOL, simulated
     - 0.078 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - VOL, documentation's estimate
     - 0.27 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - VOL, hand calculation with Ron
     - 0.0784 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - rise, estimate C · ΔV / I at 1500 fF
     - 1.39 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvinv_8``
   * - rise, simulated at 1500 fF
     - 1.98 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvinv_8``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 750 fF
     - 433 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_8``
   * - toggle rate, straight ramps of the Liberty
     - 464.6 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.903 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvinv_8``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_8``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.0293
     - 0.0222
   * - 10
     - 0.0363
     - 0.029
   * - 20
     - 0.0427
     - 0.0354
   * - 40
     - 0.0537
     - 0.046
   * - 100
     - 0.0789
     - 0.0705
   * - 200
     - 0.119
     - 0.107
   * - 400
     - 0.198
     - 0.18
   * - 600
     - 0.278
     - 0.252
   * - 1000
     - 0.436
     - 0.397
   * - 1500
     - 0.634
     - 0.578

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 3.034 mA
     - 3.034 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 2.592 mA
     - 2.592 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.07802 V
     - 0.07845 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.75 pF
     - 0.7481 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 1.981 ns
     - 1.958 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 433 MHz
     - 464.6 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.9033 mA
     - 1.014 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 1500 fF against the Liberty's at typ_3p3V_25C
     - 0.05487 pF
     - 0.05481 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 1500 fF against the Liberty's at typ_3p3V_25C
     - 0.05486 pF
     - 0.05485 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 400 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 5.999 pJ
     - 5.999 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 400 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 1.015 pJ
     - 1.015 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 652.6 pW
     - 652.6 pW
     - 0.1 %
     - yes

hvbuf_2
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 212 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvbuf_2``
   * - load index
     - 1 to 420 fF
     - the recipe
   * - Isink
     - 0.759 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - Isource
     - 0.648 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - Rout
     - 3.95 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - Ron at 0.1 V
     - 1.07 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - VOL, simulated
     - 0.311 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - VOL, documentation's estimate
     - 0.85 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - VOL, hand calculation with Ron
     - 0.291 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - rise, estimate C · ΔV / I at 420 fF
     - 1.56 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_2``
   * - rise, simulated at 420 fF
     - 2.22 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvbuf_2``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 212 fF
     - 380.4 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvbuf_2``
   * - toggle rate, straight ramps of the Liberty
     - 420.9 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.243 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvbuf_2``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvbuf_2``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.1
     - 0.109
   * - 5
     - 0.111
     - 0.12
   * - 10
     - 0.121
     - 0.131
   * - 25
     - 0.148
     - 0.158
   * - 50
     - 0.189
     - 0.197
   * - 100
     - 0.269
     - 0.27
   * - 180
     - 0.396
     - 0.386
   * - 280
     - 0.555
     - 0.531
   * - 420
     - 0.776
     - 0.734

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 0.7585 mA
     - 0.7585 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 0.6481 mA
     - 0.6481 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.3108 V
     - 0.291 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.212 pF
     - 0.2122 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 2.219 ns
     - 2.193 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 380.4 MHz
     - 420.9 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.2431 mA
     - 0.2704 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 420 fF against the Liberty's at typ_3p3V_25C
     - 0.00784 pF
     - 0.007826 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 420 fF against the Liberty's at typ_3p3V_25C
     - 0.00784 pF
     - 0.007834 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 100 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 1.392 pJ
     - 1.392 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 100 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.383 pJ
     - 0.383 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 245.4 pW
     - 245.4 pW
     - 0.1 %
     - yes

hvbuf_4
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 421 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvbuf_4``
   * - load index
     - 1 to 850 fF
     - the recipe
   * - Isink
     - 1.52 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - Isource
     - 1.3 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - Rout
     - 1.98 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - Ron at 0.1 V
     - 0.537 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - VOL, simulated
     - 0.155 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - VOL, documentation's estimate
     - 0.495 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - VOL, hand calculation with Ron
     - 0.153 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - rise, estimate C · ΔV / I at 850 fF
     - 1.57 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_4``
   * - rise, simulated at 850 fF
     - 2.25 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvbuf_4``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 421 fF
     - 366.4 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvbuf_4``
   * - toggle rate, straight ramps of the Liberty
     - 427.2 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.464 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvbuf_4``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvbuf_4``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.141
     - 0.153
   * - 5
     - 0.148
     - 0.16
   * - 20
     - 0.168
     - 0.18
   * - 50
     - 0.198
     - 0.212
   * - 100
     - 0.241
     - 0.255
   * - 200
     - 0.322
     - 0.33
   * - 350
     - 0.441
     - 0.44
   * - 550
     - 0.6
     - 0.584
   * - 850
     - 0.837
     - 0.801

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 1.517 mA
     - 1.517 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 1.296 mA
     - 1.296 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.1552 V
     - 0.1529 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.421 pF
     - 0.4207 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 2.25 ns
     - 2.219 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 366.4 MHz
     - 427.2 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.4642 mA
     - 0.5133 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 850 fF against the Liberty's at typ_3p3V_25C
     - 0.00784 pF
     - 0.007826 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 850 fF against the Liberty's at typ_3p3V_25C
     - 0.00784 pF
     - 0.007837 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 200 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 2.628 pJ
     - 2.628 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 200 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.5232 pJ
     - 0.5232 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 408.5 pW
     - 408.5 pW
     - 0.1 %
     - yes

hvbuf_8
-------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 842 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvbuf_8``
   * - load index
     - 1 to 1700 fF
     - the recipe
   * - Isink
     - 3.03 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - Isource
     - 2.59 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - Rout
     - 0.989 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - Ron at 0.1 V
     - 0.269 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - VOL, simulated
     - 0.078 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - VOL, documentation's estimate
     - 0.27 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - VOL, hand calculation with Ron
     - 0.0784 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - rise, estimate C · ΔV / I at 1700 fF
     - 1.57 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvbuf_8``
   * - rise, simulated at 1700 fF
     - 2.25 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvbuf_8``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 842 fF
     - 367.8 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvbuf_8``
   * - toggle rate, straight ramps of the Liberty
     - 427 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.929 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvbuf_8``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvbuf_8``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.136
     - 0.148
   * - 10
     - 0.144
     - 0.156
   * - 40
     - 0.163
     - 0.176
   * - 100
     - 0.193
     - 0.207
   * - 200
     - 0.236
     - 0.249
   * - 400
     - 0.317
     - 0.325
   * - 700
     - 0.436
     - 0.434
   * - 1100
     - 0.594
     - 0.578
   * - 1700
     - 0.832
     - 0.795

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 3.034 mA
     - 3.034 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 2.592 mA
     - 2.592 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.07802 V
     - 0.07845 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.842 pF
     - 0.842 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 2.25 ns
     - 2.219 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 367.8 MHz
     - 427 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.9289 mA
     - 1.028 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 1700 fF against the Liberty's at typ_3p3V_25C
     - 0.01458 pF
     - 0.01455 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 1700 fF against the Liberty's at typ_3p3V_25C
     - 0.01458 pF
     - 0.01457 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 400 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 5.248 pJ
     - 5.248 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 400 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 1.03 pJ
     - 1.03 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 815.8 pW
     - 815.8 pW
     - 0.1 %
     - yes

hvclkbuf_4
----------

Figures at slow_3p0V_125C (3 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - run
   * - max_capacitance
     - 420 fF
     - ``build/char/runs/search/slow_3p0V_125C/hvclkbuf_4``
   * - load index
     - 1 to 850 fF
     - the recipe
   * - Isink
     - 1.38 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - Isource
     - 1.3 mA
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - Rout
     - 2.18 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - Ron at 0.1 V
     - 0.593 kΩ
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - VOL, simulated
     - 0.171 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - VOL, documentation's estimate
     - 0.537 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - VOL, hand calculation with Ron
     - 0.168 V
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - rise, estimate C · ΔV / I at 850 fF
     - 1.57 ns
     - ``build/char/runs/drive/slow_3p0V_125C/hvclkbuf_4``
   * - rise, simulated at 850 fF
     - 2.25 ns
     - ``build/char/runs/grid/slow_3p0V_125C/hvclkbuf_4``
   * - rise, simulated over estimate
     - 1.43
     - 
   * - toggle rate at 420 fF
     - 353.8 MHz
     - ``build/char/runs/rate/slow_3p0V_125C/hvclkbuf_4``
   * - toggle rate, straight ramps of the Liberty
     - 417.5 MHz
     - 
   * - mean VDD current at the toggle rate
     - 0.446 mA
     - ``build/char/runs/rate/slow_3p0V_125C/hvclkbuf_4``

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvclkbuf_4``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1
     - 0.151
     - 0.152
   * - 5
     - 0.159
     - 0.16
   * - 20
     - 0.179
     - 0.181
   * - 50
     - 0.211
     - 0.214
   * - 100
     - 0.255
     - 0.26
   * - 200
     - 0.337
     - 0.342
   * - 350
     - 0.456
     - 0.462
   * - 550
     - 0.614
     - 0.622
   * - 850
     - 0.851
     - 0.861

Comparisons with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - comparison
     - figure
     - reference
     - tolerance
     - holds
   * - sink current against the plain n-type devices
     - 1.375 mA
     - 1.375 mA
     - 5 %
     - yes
   * - source current against the plain p-type devices
     - 1.296 mA
     - 1.296 mA
     - 5 %
     - yes
   * - VOL against VDD Ron / (Ron + Rload)
     - 0.1713 V
     - 0.1679 V
     - 15 %
     - yes
   * - max_capacitance against the slow grid
     - 0.42 pF
     - 0.4197 pF
     - 5 %
     - yes
   * - simulated rise against C times the integral of dV / I
     - 2.251 ns
     - 2.219 ns
     - 10 %
     - yes
   * - toggle rate against straight ramps of the slow Liberty's delays and transitions
     - 353.8 MHz
     - 417.5 MHz
     - 20 %
     - yes
   * - VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise and a fall
     - 0.446 mA
     - 0.4929 mA
     - 15 %
     - yes
   * - rise capacitance at a 1.2 ns edge and 850 fF against the Liberty's at typ_3p3V_25C
     - 0.007504 pF
     - 0.007491 pF
     - 1 %
     - yes
   * - fall capacitance at a 1.2 ns edge and 850 fF against the Liberty's at typ_3p3V_25C
     - 0.007504 pF
     - 0.007502 pF
     - 1 %
     - yes
   * - rise supply energy at 1.8 ns and 200 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 2.609 pJ
     - 2.609 pJ
     - 0.1 %
     - yes
   * - fall supply energy at 1.8 ns and 200 fF with 2 times the settling against the Liberty's at typ_3p3V_25C
     - 0.4926 pJ
     - 0.4926 pJ
     - 0.1 %
     - yes
   * - leakage at the end of a held transient against cell_leakage_power at slow_3p0V_125C
     - 402.2 pW
     - 402.2 pW
     - 0.1 %
     - yes
