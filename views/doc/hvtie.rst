.. Datasheet written by `python -m andrive.datasheet`; do not edit.

hvtie
=====

hvtie is a tie cell whose HI is held at VDD and LO at VSS, with no gate on a rail, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is HI = 1, LO = 0. It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Every figure below is taken from the Liberty files and measurements of the build that wrote this page.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - capacitance (fF)
     - max_capacitance (fF)
   * - HI
     - output
     -
     -
   * - LO
     - output
     -
     -
   * - VDD
     - power
     -
     -
   * - VSS
     - ground
     -
     -

Loads
-----

HI and LO may drive gate inputs and nets whose capacitance is to VSS. The n-type device, gated by HI, pulls LO down and the p-type device, gated by LO, pulls HI up, so the two hold each other on. A load that couples LO to VDD more strongly than HI can therefore leave the cell after power-up with HI low, LO high and both devices off, a state that it leaves only through leakage. A net on LO with 20 fF to VDD and 50 fF from HI to VSS holds the cell in that state.

Size
----

The cell is 1.44 um wide, 3 sites of 0.48 um, and 6.72 um high, 9.68 um².

Leakage
-------

cell_leakage_power is the mean over the input states of the power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage (pW)
   * - typ_3p3V_25C
     - 0
   * - slow_3p0V_125C
     - 0
   * - fast_3p6V_m40C
     - 0
