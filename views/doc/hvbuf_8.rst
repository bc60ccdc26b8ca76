.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvbuf_8
=======

hvbuf_8 is a buffer of two stages, 2 fingers in the first and 8 in the second, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is X = A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 14.6
     -
   * - X
     - output
     -
     - 842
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

The cell is 10.08 um wide, 21 sites of 0.48 um, and 6.72 um high, 67.74 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it. The current exceeds the rating of one rail, so the rail must be fed from both sides of the cell, as the block's straps do.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 842 fF
   * - Rout
     - 0.989 kΩ
   * - Ron at 0.1 V
     - 0.269 kΩ
   * - VOL against 10 kΩ
     - 0.078 V
   * - toggle rate at max_capacitance
     - 367.8 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.929 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 1.25 mA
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
     - 0.136
     - 0.148
     - 0.183
     - 0.213
     - 0.11
     - 0.113
   * - 10
     - 0.144
     - 0.156
     - 0.195
     - 0.225
     - 0.116
     - 0.119
   * - 40
     - 0.163
     - 0.176
     - 0.225
     - 0.255
     - 0.13
     - 0.134
   * - 100
     - 0.193
     - 0.207
     - 0.271
     - 0.301
     - 0.151
     - 0.157
   * - 200
     - 0.236
     - 0.249
     - 0.338
     - 0.363
     - 0.18
     - 0.188
   * - 400
     - 0.317
     - 0.325
     - 0.464
     - 0.472
     - 0.236
     - 0.246
   * - 700
     - 0.436
     - 0.434
     - 0.649
     - 0.628
     - 0.317
     - 0.331
   * - 1100
     - 0.594
     - 0.578
     - 0.895
     - 0.834
     - 0.426
     - 0.444
   * - 1700
     - 0.832
     - 0.795
     - 1.26
     - 1.14
     - 0.589
     - 0.613

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 6.623
   * - slow_3p0V_125C
     - 815.8
   * - fast_3p6V_m40C
     - 25.67
