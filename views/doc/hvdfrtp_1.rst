.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvdfrtp_1
=========

hvdfrtp_1 is a master-slave D flip-flop of transmission gates, taken on the rising edge of CLK, with an active-low asynchronous reset that clears both latches, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is Q = D on the rising edge of CLK, and Q = 0 while RESET_B is low. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

Ports
-----

Input capacitance is the typ_3p3V_25C Liberty's, at an input transition of 0.1 ns. max_capacitance is the largest load at which the worse output transition at the slow corner, driven by a 1.2 ns input, stays within 0.95 × 1.2 ns.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - capacitance (fF)
     - max_capacitance (fF)
   * - D
     - input
     - 9.62 (1.46 to 9.63)
     -
   * - CLK
     - input
     - 4.16
     -
   * - RESET_B
     - input
     - 7.85
     -
   * - Q
     - output
     -
     - 98
   * - VDD
     - power
     -
     -
   * - VSS
     - ground
     -
     -

The bracket after the capacitance of D gives the least and the greatest value over every state of the cell, which the Liberty holds as rise_capacitance_range and fall_capacitance_range. OpenSTA takes the lower end for hold and the upper end for setup. With CLK high D sees only the closed master's diffusion, and with CLK low it drives the open master.

Size
----

The cell is 14.88 um wide, 31 sites of 0.48 um, and 6.72 um high, 99.99 um².

Delay
-----

cell_rise and cell_fall from the rising edge of CLK, with an input transition of 0.1 ns, from the Liberty of each corner.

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
     - 0.463
     - 0.373
     - 0.693
     - 0.561
     - 0.339
     - 0.273
   * - 5
     - 0.491
     - 0.401
     - 0.736
     - 0.603
     - 0.358
     - 0.292
   * - 10
     - 0.518
     - 0.428
     - 0.779
     - 0.644
     - 0.378
     - 0.312
   * - 20
     - 0.565
     - 0.474
     - 0.852
     - 0.713
     - 0.41
     - 0.346
   * - 40
     - 0.645
     - 0.549
     - 0.978
     - 0.825
     - 0.465
     - 0.402
   * - 70
     - 0.751
     - 0.647
     - 1.14
     - 0.968
     - 0.538
     - 0.476
   * - 100
     - 0.851
     - 0.738
     - 1.3
     - 1.1
     - 0.607
     - 0.545
   * - 140
     - 0.98
     - 0.856
     - 1.5
     - 1.27
     - 0.695
     - 0.636
   * - 190
     - 1.14
     - 1
     - 1.75
     - 1.48
     - 0.805
     - 0.749

Timing checks
-------------

Each check is the typical Liberty's at 0.1 ns on both pins, the larger of its rise and fall constraint.

.. list-table::
   :header-rows: 1

   * - check
     - value (ns)
   * - setup of D
     - 0.009
   * - hold of D
     - 0.157
   * - recovery of RESET_B
     - -0.127
   * - removal of RESET_B
     - 0.159
   * - least CLK high pulse
     - 0.306
   * - least CLK low pulse
     - 0.271
   * - least RESET_B low pulse
     - 0.226
   * - reset-to-Q delay at 20 fF
     - 0.361

Rout, VOL and the toggle rate are measured for the eight drives and not for the flip-flop.

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 3.534
   * - slow_3p0V_125C
     - 483.5
   * - fast_3p6V_m40C
     - 16.44
