.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvinv_2
=======

hvinv_2 is an inverter of 2 fingers of each device type, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is Y = !A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 14.4
     -
   * - Y
     - output
     -
     - 187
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

The cell is 2.4 um wide, 5 sites of 0.48 um, and 6.72 um high, 16.13 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 187 fF
   * - Rout
     - 3.95 kΩ
   * - Ron at 0.1 V
     - 1.07 kΩ
   * - VOL against 10 kΩ
     - 0.311 V
   * - toggle rate at max_capacitance
     - 434.6 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.226 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 0.306 mA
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
     - 0.0325
     - 0.0253
     - 0.0419
     - 0.0378
     - 0.0271
     - 0.0182
   * - 5
     - 0.0433
     - 0.036
     - 0.0569
     - 0.0508
     - 0.0355
     - 0.0272
   * - 10
     - 0.0543
     - 0.0466
     - 0.0707
     - 0.0636
     - 0.0438
     - 0.0362
   * - 20
     - 0.0715
     - 0.0638
     - 0.0961
     - 0.085
     - 0.0574
     - 0.0509
   * - 50
     - 0.119
     - 0.108
     - 0.171
     - 0.148
     - 0.0902
     - 0.0858
   * - 100
     - 0.199
     - 0.181
     - 0.295
     - 0.252
     - 0.145
     - 0.142
   * - 150
     - 0.279
     - 0.253
     - 0.419
     - 0.355
     - 0.199
     - 0.199
   * - 250
     - 0.437
     - 0.398
     - 0.665
     - 0.561
     - 0.308
     - 0.311
   * - 380
     - 0.643
     - 0.586
     - 0.984
     - 0.829
     - 0.449
     - 0.458

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 1.325
   * - slow_3p0V_125C
     - 163.2
   * - fast_3p6V_m40C
     - 5.134
