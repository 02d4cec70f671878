Crossings of the corners
========================

The sign-off corners move process, supply, temperature and the passives together. These runs cross
them: slow transistors hot, fast transistors cold at the low supply, and each transistor corner
against the opposite resistor and capacitor corners. CI does not run them. You run them with::

   make crossings

which runs every bench of ``signoff/crossings.toml`` (core, openloop, trim, startup and steady) at
the four crossings below with the CI settings, about 12,000 CPU s. The pump core is the drawn one,
extracted, as in the sign-off of the whole pump. The figures below come from that command on
commit af4b455. That circuit had the comparator on a local rail and hv select inverters in the
divider, which commit 316b0a2 returned to their landed form (design failure note on the comparator
rail). The crossings were not run again after that change.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - typical
     - typical
   * - ff_cold_low
     - ff
     - 1.14 V
     - -20 C
     - typical
     - typical
   * - ss_res_bcs_cap_wcs
     - ss
     - 1.14 V
     - 27 C
     - bcs
     - wcs
   * - ff_res_wcs_cap_bcs
     - ff
     - 1.32 V
     - 27 C
     - wcs
     - bcs

Results
-------

Every one of the 36 runs finished, and no run stopped with "timestep too small". Every row of the
configuration was met except one: at ff_res_wcs_cap_bcs the whole circuit's open-loop output was
still rising by 57 mV between its last two windows (open item crossing_open_loop_settled in
``signoff/pending``). Its figure, 3.241 V, lies below the settled value.

.. list-table:: Open loop and trim
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold_low
     - ss_res_bcs_cap_wcs
     - ff_res_wcs_cap_bcs
     - Limit
   * - Core and phase drivers, open-loop output at 10 uA
     - 2.937 V
     - 2.960 V
     - 2.977 V
     - 3.374 V
     - at least 2.8 V
   * - same, last two windows apart
     - 0.04 mV
     - 0.07 mV
     - 0.07 mV
     - 0.35 mV
     - at most 2 mV
   * - Whole circuit, open-loop output at 10 uA
     - 2.923 V
     - 2.944 V
     - 2.959 V
     - 3.241 V
     - at least 2.8 V
   * - same, last two windows apart
     - 0.67 mV
     - 0.22 mV
     - 0.40 mV
     - 57.4 mV
     - at most 2 mV
   * - Threshold after trim, 2.0 / 2.6 V range (nominal die)
     - 1.05 / 0.72 %
     - 1.05 / 0.77 %
     - 1.20 / 0.74 %
     - 0.91 / 0.63 %
     - at most 3 %

.. list-table:: Start-up and steady state, 2.0 / 2.6 V range
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold_low
     - ss_res_bcs_cap_wcs
     - ff_res_wcs_cap_bcs
     - Limit
   * - Start-up error
     - 0.65 / 0.54 %
     - 0.72 / 0.65 %
     - 0.93 / 0.47 %
     - 0.05 / 0.01 %
     - at most 3 %
   * - Settling from enable into 3 %
     - 1.76 / 2.31 us
     - 1.63 / 2.16 us
     - 1.82 / 2.19 us
     - 1.38 / 1.73 us
     - 10 us (model row)
   * - Steady error after trim
     - 0.69 / 0.38 %
     - 0.59 / 0.52 %
     - 0.84 / 0.42 %
     - 0.15 / 0.07 %
     - at most 3 %
   * - Ripple, worst limit cycle
     - 45.5 / 59.5 mV
     - 43.9 / 34.4 mV
     - 47.4 / 69.4 mV
     - 55.7 / 64.9 mV
     - at most 160 mV
   * - Largest hv terminal pair, start-up / steady
     - 2.789 / 2.380 V
     - 2.762 / 2.205 V
     - 2.882 / 2.883 V
     - 3.128 / 2.535 V
     - at most 3.3 V
   * - Largest lv pair of the project's own blocks, start-up / steady
     - 1.148 / 1.147 V
     - 1.149 / 1.148 V
     - 1.147 / 1.146 V
     - 1.355 / 1.333 V
     - at most 1.32 V (open)
   * - Largest lv pair of the kit's interface cells, start-up / steady
     - 1.185 / 1.181 V
     - 1.180 / 1.176 V
     - 1.190 / 1.184 V
     - 1.373 / 1.363 V
     - at most 1.32 V (open)
   * - PMOS well forward bias, start-up after the ramp / steady (own rows)
     - 0.760 / 0.400 V
     - 0.940 / 0.341 V
     - 0.871 / 0.404 V
     - 0.907 / 0.411 V
     - at most 0.4 V (open)
   * - Analog power, 2.0 / 2.6 V range
     - 67.7 / 108.9 uW
     - 73.4 / 107.0 uW
     - 69.7 / 103.4 uW
     - 86.7 / 108.6 uW
     - reported (130 uW at tt)

The lv and well figures miss at the 1.32 V crossing for the reasons that they miss at ff_hot and
ff_cold (design failure notes on the comparator rail, the divider select decode and the well forward
bias). Every start-up run cost 488 to 576 CPU s and every steady run 397 to 457 CPU s, with five
runs at a time on the machine.
