.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvinv_8
=======

hvinv_8 is an inverter of 8 fingers of each device type, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is Y = !A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 54.8
     -
   * - Y
     - output
     -
     - 750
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

The cell is 8.16 um wide, 17 sites of 0.48 um, and 6.72 um high, 54.84 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it. The current exceeds the rating of one rail, so the rail must be fed from both sides of the cell, as the block's straps do.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 750 fF
   * - Rout
     - 0.989 kΩ
   * - Ron at 0.1 V
     - 0.269 kΩ
   * - VOL against 10 kΩ
     - 0.078 V
   * - toggle rate at max_capacitance
     - 433 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.903 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 1.22 mA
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
     - 0.0293
     - 0.0222
     - 0.0375
     - 0.0339
     - 0.0246
     - 0.0158
   * - 10
     - 0.0363
     - 0.029
     - 0.047
     - 0.0422
     - 0.0301
     - 0.0214
   * - 20
     - 0.0427
     - 0.0354
     - 0.0559
     - 0.0499
     - 0.0351
     - 0.0267
   * - 40
     - 0.0537
     - 0.046
     - 0.0698
     - 0.0628
     - 0.0434
     - 0.0358
   * - 100
     - 0.0789
     - 0.0705
     - 0.108
     - 0.0948
     - 0.063
     - 0.0569
   * - 200
     - 0.119
     - 0.107
     - 0.17
     - 0.147
     - 0.0898
     - 0.0853
   * - 400
     - 0.198
     - 0.18
     - 0.294
     - 0.251
     - 0.144
     - 0.142
   * - 600
     - 0.278
     - 0.252
     - 0.417
     - 0.354
     - 0.198
     - 0.198
   * - 1000
     - 0.436
     - 0.397
     - 0.663
     - 0.56
     - 0.307
     - 0.311
   * - 1500
     - 0.634
     - 0.578
     - 0.971
     - 0.817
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
     - 5.299
   * - slow_3p0V_125C
     - 652.6
   * - fast_3p6V_m40C
     - 20.54
