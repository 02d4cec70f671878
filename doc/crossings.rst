Crossings of the corners
========================

The sign-off corners move process, supply, temperature and the passives together. These runs cross
them: slow transistors hot, fast transistors cold at the low supply, and each transistor corner
against the opposite resistor and capacitor corners. CI does not run them. You run them with::

   make crossings

which runs ``signoff sim signoff/crossings.toml core openloop trim`` at the four crossings below. The
pump core is the drawn one, extracted, as in the sign-off of the whole pump. The figures below come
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

The whole-circuit start-up bench is not run at the crossings, because it is the longest bench. In
the review of the landed circuit it stopped with "timestep too small" at one crossing, 4.4 us after
enable. With this circuit and the 0.1 ns step cap, no start-up run has stopped: tt, ss_cold and
ff_hot in the 2.6 V range and ss_cold in the 2.0 V range while designing.
That crossing itself has not been rerun, so the case stays open in signoff/pending.
