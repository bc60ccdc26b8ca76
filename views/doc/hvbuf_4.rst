.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvbuf_4
=======

hvbuf_4 is a buffer of two stages, 1 finger in the first and 4 in the second, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is X = A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 421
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
     - 421 fF
   * - Rout
     - 1.98 kΩ
   * - Ron at 0.1 V
     - 0.537 kΩ
   * - VOL against 10 kΩ
     - 0.155 V
   * - toggle rate at max_capacitance
     - 366.4 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.464 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 0.622 mA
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
     - 0.141
     - 0.153
     - 0.191
     - 0.222
     - 0.114
     - 0.116
   * - 5
     - 0.148
     - 0.16
     - 0.201
     - 0.232
     - 0.119
     - 0.121
   * - 20
     - 0.168
     - 0.18
     - 0.232
     - 0.263
     - 0.133
     - 0.136
   * - 50
     - 0.198
     - 0.212
     - 0.279
     - 0.309
     - 0.154
     - 0.16
   * - 100
     - 0.241
     - 0.255
     - 0.346
     - 0.372
     - 0.184
     - 0.192
   * - 200
     - 0.322
     - 0.33
     - 0.472
     - 0.482
     - 0.24
     - 0.25
   * - 350
     - 0.441
     - 0.44
     - 0.657
     - 0.638
     - 0.321
     - 0.335
   * - 550
     - 0.6
     - 0.584
     - 0.903
     - 0.844
     - 0.43
     - 0.447
   * - 850
     - 0.837
     - 0.801
     - 1.27
     - 1.15
     - 0.593
     - 0.616

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 3.316
   * - slow_3p0V_125C
     - 408.5
   * - fast_3p6V_m40C
     - 12.84
