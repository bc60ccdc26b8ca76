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
   * - hvinv_4
     - 375
     - 5 to 750
     - 1.98 kΩ (3 V / 1.52 mA)
   * - hvbuf_4
     - 421
     - 5 to 850
     - 1.98 kΩ (3 V / 1.52 mA)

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
   * - hvinv_4
     - 2.649
     - 326.3
     - 10.27
   * - hvbuf_4
     - 3.316
     - 408.5
     - 12.84
   * - hvtie
     - 0
     - 0
     - 0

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
