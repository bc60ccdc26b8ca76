.. Document written by `python -m andrive.char`; do not edit.

Drive figures
=============

The drive figures follow the method of the sg13g2_io documentation (Choosing the Right Drive Strength, section 1.4.3). Every figure is simulated by our own ngspice decks on the netlist that ``signoff extract`` writes, at the corner named in each table, and each names the run folder of the build that made it.

Rout is VDD / Isink with the output driven low and held at VDD. VOL is simulated against 10 kΩ to VDD, with the documentation's VDD · Rout / (Rout + Rload) beside it as its pessimistic estimate and VDD · Ron / (Ron + Rload) as the hand calculation, where Ron is measured at a drain voltage of 0.1 V. The rise-time estimate is C · ΔV / I with the source current and the swing between the 10 % and 90 % thresholds, set against the simulated rise_transition at the largest load of the index, driven by the sharpest input of the index (0.02 ns). The simulated rise is checked against C times the integral of dV / I over the same swing, from a DC sweep of the output with the output stage fully on. max_capacitance is the largest load at which the worse output transition at the slow corner, driven by a 1.2 ns input, stays within 0.95 × 1.2 ns, rounded down to 1 fF.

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
     - 5 to 190
     - 7.91 kΩ (3 V / 0.379 mA)
   * - hvinv_2
     - 187
     - 5 to 380
     - 3.95 kΩ (3 V / 0.759 mA)
   * - hvinv_4
     - 375
     - 5 to 750
     - 1.98 kΩ (3 V / 1.52 mA)
   * - hvinv_8
     - 750
     - 10 to 1500
     - 0.989 kΩ (3 V / 3.03 mA)
   * - hvbuf_2
     - 212
     - 5 to 420
     - 3.95 kΩ (3 V / 0.759 mA)
   * - hvbuf_4
     - 421
     - 5 to 850
     - 1.98 kΩ (3 V / 1.52 mA)
   * - hvbuf_8
     - 842
     - 10 to 1700
     - 0.989 kΩ (3 V / 3.03 mA)
   * - hvclkbuf_4
     - 420
     - 5 to 850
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
     - 5 to 190 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_1``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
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
     - 5 to 380 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_2``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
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
     - 5 to 750 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_4``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 5
     - 0.0365
     - 0.0292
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
     - 10 to 1500 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvinv_8``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 10
     - 0.0363
     - 0.029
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
     - 5 to 420 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvbuf_2``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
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
     - 5 to 850 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvbuf_4``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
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
     - 10 to 1700 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvbuf_8``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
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
     - 5 to 850 fF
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

Delays at typ_3p3V_25C with an input transition of 0.1 ns, from ``build/char/runs/grid/typ_3p3V_25C/hvclkbuf_4``.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - cell_rise (ns)
     - cell_fall (ns)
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
