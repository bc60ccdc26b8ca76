.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvbuf_2
=======

hvbuf_2 is a buffer of two stages, 1 finger in the first and 2 in the second, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is X = A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 7.83
     -
   * - X
     - output
     -
     - 212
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

The cell is 3.84 um wide, 8 sites of 0.48 um, and 6.72 um high, 25.80 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 212 fF
   * - Rout
     - 3.95 kΩ
   * - Ron at 0.1 V
     - 1.07 kΩ
   * - VOL against 10 kΩ
     - 0.311 V
   * - toggle rate at max_capacitance
     - 380.4 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.243 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 0.328 mA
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
     - 0.1
     - 0.109
     - 0.136
     - 0.154
     - 0.081
     - 0.0856
   * - 5
     - 0.111
     - 0.12
     - 0.152
     - 0.17
     - 0.0882
     - 0.0934
   * - 10
     - 0.121
     - 0.131
     - 0.169
     - 0.186
     - 0.0955
     - 0.102
   * - 25
     - 0.148
     - 0.158
     - 0.211
     - 0.226
     - 0.114
     - 0.122
   * - 50
     - 0.189
     - 0.197
     - 0.275
     - 0.282
     - 0.142
     - 0.151
   * - 100
     - 0.269
     - 0.27
     - 0.399
     - 0.387
     - 0.197
     - 0.208
   * - 180
     - 0.396
     - 0.386
     - 0.596
     - 0.553
     - 0.284
     - 0.299
   * - 280
     - 0.555
     - 0.531
     - 0.842
     - 0.759
     - 0.393
     - 0.412
   * - 420
     - 0.776
     - 0.734
     - 1.19
     - 1.05
     - 0.545
     - 0.57

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 1.991
   * - slow_3p0V_125C
     - 245.4
   * - fast_3p6V_m40C
     - 7.702
