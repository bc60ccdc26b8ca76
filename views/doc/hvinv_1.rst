.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvinv_1
=======

hvinv_1 is an inverter of 1 finger of each device type, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is Y = !A. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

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
     - 7.81
     -
   * - Y
     - output
     -
     - 92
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

The cell is 1.44 um wide, 3 sites of 0.48 um, and 6.72 um high, 9.68 um².

Drive
-----

Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level against 10 kΩ to VDD, both at slow_3p0V_125C (3 V). The toggle rate is the highest frequency of a square input with 0.1 ns edges at which the output, loaded with its max_capacitance at the slow corner, still swings by 90 % of VDD in every cycle after the first two. The VDD current at that rate and load is simulated at slow_3p0V_125C, and taken from the fast_3p6V_m40C Liberty's energy of a rise and a fall, where the supply is highest. The same current returns through VSS. The rating is that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - max_capacitance
     - 92 fF
   * - Rout
     - 7.91 kΩ
   * - Ron at 0.1 V
     - 2.15 kΩ
   * - VOL against 10 kΩ
     - 0.643 V
   * - toggle rate at max_capacitance
     - 439.2 MHz
   * - VDD current at the toggle rate, slow_3p0V_125C
     - 0.113 mA
   * - VDD current at the toggle rate, fast_3p6V_m40C
     - 0.154 mA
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
     - 0.0402
     - 0.0331
     - 0.0531
     - 0.0479
     - 0.0328
     - 0.0245
   * - 5
     - 0.058
     - 0.0504
     - 0.0758
     - 0.0682
     - 0.0464
     - 0.0391
   * - 10
     - 0.0746
     - 0.0668
     - 0.101
     - 0.0898
     - 0.0597
     - 0.0534
   * - 20
     - 0.107
     - 0.0963
     - 0.152
     - 0.132
     - 0.0815
     - 0.0768
   * - 40
     - 0.171
     - 0.155
     - 0.251
     - 0.216
     - 0.125
     - 0.122
   * - 70
     - 0.266
     - 0.242
     - 0.4
     - 0.34
     - 0.19
     - 0.19
   * - 100
     - 0.361
     - 0.329
     - 0.547
     - 0.463
     - 0.255
     - 0.258
   * - 140
     - 0.488
     - 0.445
     - 0.744
     - 0.628
     - 0.342
     - 0.348
   * - 190
     - 0.646
     - 0.589
     - 0.99
     - 0.834
     - 0.451
     - 0.461

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 0.6667
   * - slow_3p0V_125C
     - 82.21
   * - fast_3p6V_m40C
     - 2.567
