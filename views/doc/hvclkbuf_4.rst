.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvclkbuf_4
==========

hvclkbuf_4 is a clock buffer of two stages, sized for equal rise and fall delay at the typical corner, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is X = A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 7.5
     -
   * - X
     - output
     -
     - 420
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

The cell is 5.76 um wide, 12 sites of 0.48 um, and 6.72 um high, 38.71 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 420 fF
   * - Rout
     - 2.18 kΩ
   * - Ron at 0.1 V
     - 0.593 kΩ
   * - VOL against 10 kΩ
     - 0.171 V
   * - toggle rate at max_capacitance
     - 353.8 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.446 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 0.597 mA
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
     - 0.151
     - 0.152
     - 0.205
     - 0.221
     - 0.122
     - 0.116
   * - 5
     - 0.159
     - 0.16
     - 0.216
     - 0.232
     - 0.128
     - 0.121
   * - 20
     - 0.179
     - 0.181
     - 0.248
     - 0.264
     - 0.142
     - 0.137
   * - 50
     - 0.211
     - 0.214
     - 0.297
     - 0.313
     - 0.164
     - 0.161
   * - 100
     - 0.255
     - 0.26
     - 0.366
     - 0.379
     - 0.195
     - 0.196
   * - 200
     - 0.337
     - 0.342
     - 0.492
     - 0.498
     - 0.251
     - 0.259
   * - 350
     - 0.456
     - 0.462
     - 0.677
     - 0.67
     - 0.332
     - 0.352
   * - 550
     - 0.614
     - 0.622
     - 0.924
     - 0.897
     - 0.441
     - 0.476
   * - 850
     - 0.851
     - 0.861
     - 1.29
     - 1.24
     - 0.604
     - 0.663

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 3.208
   * - slow_3p0V_125C
     - 402.2
   * - fast_3p6V_m40C
     - 12.83
