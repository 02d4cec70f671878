Crossings of the corners
========================

The sign-off corners move process, supply, temperature and the passives together. These runs cross
them: slow transistors hot, fast transistors cold at the low supply, and each transistor corner
against the opposite resistor and capacitor corners. CI does not run them. You run them with::

   make crossings

which runs ``signoff sim signoff/crossings.toml core openloop trim`` at the four crossings below.
The start-up bench, also listed there, is run on its own because it takes about 14 CPU minutes a
run (see the end of this page). The pump core is the drawn one, extracted, as in the sign-off of the whole pump. The figures below come
from that command on commit 41fee1f, whose open-loop decks start VOUT at 2.85 V (whole circuit) and
3.0 V (core alone).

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

Every run finished, and every figure met its limit. No run stopped with "timestep too small".

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold_low
     - ss_res_bcs_cap_wcs
     - ff_res_wcs_cap_bcs
     - Limit
   * - Core and phase drivers, open-loop output at 10 uA
     - 2.955 V
     - 2.986 V
     - 2.972 V
     - 3.361 V
     - at least 2.8 V
   * - Whole circuit, open-loop output at 10 uA
     - 2.863 V
     - 2.891 V
     - 2.884 V
     - 3.187 V
     - at least 2.8 V
   * - Threshold after trim, 2.0 V range (nominal die)
     - 0.96 %
     - 0.95 %
     - 1.09 %
     - 0.87 %
     - at most 3 %
   * - Threshold after trim, 2.6 V range (nominal die)
     - 0.60 %
     - 0.61 %
     - 0.59 %
     - 0.58 %
     - at most 3 %

In all eight trim runs the search chose code 0, so the untrimmed and trimmed thresholds are the same.
The whole-circuit open-loop output was still rising at the end of each 1.6 us run (its mean over
1.2 to 1.6 us lies 57 to 162 mV above its mean over 0.8 to 1.2 us), so the figures above lie under
the settled values. The core alone had settled to within 7 mV, except at ff_res_wcs_cap_bcs, where it
was still rising by 38 mV.

Start-up at the crossings
-------------------------

The whole-circuit start-up bench was run once at the four crossings in both ranges with
``signoff sim signoff/crossings.toml startup`` on commit f29ad08 (extracted core). Seven of the eight
runs finished and met the error and hv stress limits. The run at ff_cold_low in the 2.0 V range
stopped with "timestep too small" 2.87 us into its run, after the output had settled, and stopped at
the same point when run again. With reltol 1e-4 instead of 5e-4 the same deck ran through on commit
34e0f4c: error 0.40 %, settling 1.53 us, hv stress 2.760 V, lv stress 1.228 V and well forward bias
0.858 V (design failure note on the step cap). The table gives that run in place of the stopped one.

.. list-table::
   :header-rows: 1

   * - Figure, 2.0 / 2.6 V range
     - ss_hot
     - ff_cold_low
     - ss_res_bcs_cap_wcs
     - ff_res_wcs_cap_bcs
     - Limit
   * - Settled error
     - 0.67 / 0.37 %
     - 0.40 / 0.57 %
     - 0.55 / 0.35 %
     - 0.08 / 0.03 %
     - at most 3 %
   * - Settling from enable into 3 %
     - 1.63 / 2.20 us
     - 1.53 / 2.05 us
     - 1.58 / 2.10 us
     - 1.33 / 1.68 us
     - 10 us (model row)
   * - Largest hv terminal pair
     - 2.771 / 2.680 V
     - 2.760 / 2.760 V
     - 2.879 / 2.750 V
     - 3.104 / 3.104 V
     - at most 3.3 V
   * - Largest lv terminal pair
     - 1.240 / 1.240 V
     - 1.228 / 1.227 V
     - 1.238 / 1.238 V
     - 1.424 / 1.425 V
     - at most 1.32 V (open)
   * - Well forward bias after the supply ramp (own row)
     - 0.745 / 0.745 V
     - 0.858 / 0.858 V
     - 0.779 / 0.779 V
     - 0.931 / 0.931 V
     - at most 0.4 V (open)

The lv and well forward-bias figures repeat what the sign-off corners show and stay open for the same
reasons (design failure notes on lv nodes above their supply and on the well forward bias).
