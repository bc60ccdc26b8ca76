.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvinv_4
=======

hvinv_4 is an inverter of 4 fingers of each device type, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is Y = !A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

Ports
-----

Input capacitance is the typ_3p3V_25C Liberty's, at an input transition of 0.1 ns. max_capacitance is the largest load at which the worse output transition at the slow corner, driven by a 1.2 ns input, stays within 0.95 × 1.2 ns.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - capacitance (fF)
     - max_capacitance (fF)
   * - A
     - input
     - 27.9
     -
   * - Y
     - output
     -
     - 375
   * - VDD
     - power
     -
     -
   * - VSS
     - ground
     -
     -

Size
----

The cell is 4.32 um wide, 9 sites of 0.48 um, and 6.72 um high, 29.03 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 375 fF
   * - Rout
     - 1.98 kΩ
   * - Ron at 0.1 V
     - 0.537 kΩ
   * - VOL against 10 kΩ
     - 0.155 V
   * - toggle rate at max_capacitance
     - 433 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.452 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 0.611 mA
   * - rating of one Metal1 rail
     - 0.735 mA

Delay
-----

cell_rise and cell_fall from the input, with an input transition of 0.1 ns, from the Liberty of each corner.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - typ_3p3V_25C rise (ns)
     - typ_3p3V_25C fall (ns)
     - slow_3p0V_125C rise (ns)
     - slow_3p0V_125C fall (ns)
     - fast_3p6V_m40C rise (ns)
     - fast_3p6V_m40C fall (ns)
   * - 1
     - 0.0304
     - 0.0232
     - 0.039
     - 0.0353
     - 0.0255
     - 0.0166
   * - 5
     - 0.0365
     - 0.0292
     - 0.0473
     - 0.0425
     - 0.0303
     - 0.0216
   * - 10
     - 0.0429
     - 0.0356
     - 0.0562
     - 0.0502
     - 0.0352
     - 0.0269
   * - 20
     - 0.0539
     - 0.0462
     - 0.0701
     - 0.0631
     - 0.0435
     - 0.0359
   * - 50
     - 0.0791
     - 0.0707
     - 0.108
     - 0.0951
     - 0.0631
     - 0.057
   * - 100
     - 0.119
     - 0.107
     - 0.171
     - 0.148
     - 0.09
     - 0.0855
   * - 200
     - 0.199
     - 0.18
     - 0.294
     - 0.251
     - 0.144
     - 0.142
   * - 300
     - 0.278
     - 0.253
     - 0.418
     - 0.355
     - 0.199
     - 0.198
   * - 500
     - 0.436
     - 0.397
     - 0.664
     - 0.561
     - 0.307
     - 0.311
   * - 750
     - 0.634
     - 0.578
     - 0.971
     - 0.818
     - 0.443
     - 0.452

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 2.649
   * - slow_3p0V_125C
     - 326.3
   * - fast_3p6V_m40C
     - 10.27
