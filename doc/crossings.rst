Crossings of the corners
========================

The sign-off corners move process, supply, temperature and the passives together. These runs cross
them: slow transistors hot, fast transistors cold at the low supply, and each transistor corner
against the opposite resistor and capacitor corners. CI does not run them. You run them with::

   make crossings

which runs every bench of ``signoff/crossings.toml`` (core, openloop, trim, startup and steady) at
the four crossings below with the CI settings, about 12,000 CPU s. The pump core is the drawn one,
extracted, as in the sign-off of the whole pump. The figures below come from that command on a
clean clone of commit 4fee1f6. The circuit of the README's results differs from it only in the
controller's precharge cycle (design failure note on the re-enable with VOUT charged), and its
start-up bench adds two disables with VOUT charged in the 2.6 V range. The crossings were not run
again on it.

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

Every one of the 36 runs finished. Two of them were stopped by ngspice with "timestep too small" at
the 0.1 ns step cap and ran through when run again from the start with half the cap, as every bench
now does (design failure note on the step cap): the start-up run at ff_cold_low in the 2.6 V range,
stopped 3.315 us into its run, and the steady run at the same crossing and range, stopped 1.415 us
into its run. Their figures below are those of the reruns. These two stops stay listed in
``signoff/pending`` (crossing_step_stops). Every row of the configuration was met except one: at
ff_res_wcs_cap_bcs the whole circuit's open-loop output was still rising by 57 mV between its last
two windows (open item crossing_open_loop_settled in ``signoff/pending``). Its figure, 3.241 V, lies
below the settled value.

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
     - 0.23 mV
     - 0.39 mV
     - 57.3 mV
     - at most 2 mV
   * - Threshold after trim, 2.0 / 2.6 V range (nominal die)
     - 0.96 / 0.60 %
     - 0.95 / 0.61 %
     - 1.09 / 0.59 %
     - 0.87 / 0.58 %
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
     - 0.48 / 0.47 %
     - 0.65 / 0.43 %
     - 0.68 / 0.45 %
     - 0.05 / 0.17 %
     - at most 3 %
   * - Settling from enable into 3 %
     - 1.76 / 2.31 us
     - 1.63 / 2.16 us
     - 1.82 / 2.19 us
     - 1.38 / 1.73 us
     - 10 us (model row)
   * - Steady error after trim
     - 0.55 / 0.40 %
     - 0.46 / 0.43 %
     - 0.63 / 0.31 %
     - 0.15 / 0.14 %
     - at most 3 %
   * - Ripple, worst limit cycle
     - 44.1 / 59.2 mV
     - 43.8 / 34.3 mV
     - 47.2 / 69.2 mV
     - 55.7 / 64.9 mV
     - at most 160 mV
   * - Largest hv terminal pair, start-up / steady
     - 2.719 / 2.381 V
     - 2.762 / 2.203 V
     - 2.881 / 2.882 V
     - 3.126 / 2.535 V
     - at most 3.3 V
   * - Largest lv pair of the project's own blocks, start-up / steady
     - 1.186 / 1.184 V
     - 1.186 / 1.178 V
     - 1.198 / 1.202 V
     - 1.375 / 1.367 V
     - at most 1.32 V (open)
   * - Largest lv pair of the kit's interface cells, start-up / steady
     - 1.186 / 1.180 V
     - 1.186 / 1.176 V
     - 1.190 / 1.184 V
     - 1.378 / 1.363 V
     - at most 1.32 V (open)
   * - PMOS well forward bias, start-up after the ramp / steady (own rows)
     - 0.760 / 0.400 V
     - 0.947 / 0.365 V
     - 0.871 / 0.404 V
     - 0.907 / 0.411 V
     - at most 0.4 V (open)
   * - Analog power, 2.0 / 2.6 V range
     - 69.4 / 111.0 uW
     - 71.7 / 109.1 uW
     - 68.6 / 105.9 uW
     - 87.6 / 109.4 uW
     - reported (130 uW at tt)

The lv and well figures miss at the 1.32 V crossing for the reasons that they miss at ff_hot and
ff_cold (design failure notes on the comparator rail, the divider select decode and the well forward
bias). The start-up runs that were not run again cost 435 to 526 CPU s and the steady runs 378 to
448 CPU s; the two that were run again cost 1,028 and 731 CPU s, the stopped part included.
