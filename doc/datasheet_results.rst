.. Written by tools/datasheet_table.py from spec/values.csv of the CI run of commit 5328311.

Figures of the CI run of commit 5328311. Two figures in a cell are the 2.0 V and 2.6 V ranges; a span covers the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - From
     - Status
   * - function_typical: Start-up from 0 V: settled output error, whole circuit at the typical corner
     - at most 3 %
     - 0.3982 / 0.09417
     -  
     -  
     -  
     - transistors, extracted core
     - met
   * - function_corners: Start-up from 0 V: settled output error, whole circuit, every corner
     - at most 3 %
     - 0.3982 / 0.09417
     - 0.9565 / 0.6769
     - 0.1698 / 0.4982
     - 0.147 / 0.4369
     - transistors, extracted core
     - met
   * - open_loop_output: Open-loop output at 10 uA and VDD 1.14 V, extracted core
     - at least 2.8 V
     - 2.938
     - 2.897
     - 2.953
     - 2.974
     - transistors, extracted core
     - met
   * - regulated_error: Mean regulated output error after trim, 10 uA into 50 pF
     - at most 3 %
     - 0.2952 / 0.2771
     - 0.9631 / 0.5548
     - 0.02121 / 0.4339
     - 0.07752 / 0.5619
     - transistors, extracted core
     - met
   * - trimmed_threshold: Trimmed threshold error of divider and comparator, each mismatch sample at every corner, trimmed at 1.2 V and 27 C
     - at most 3 %
     - 0.5654 to 1.543 / 0.3072 to 1.218
     - 0.8803 to 1.788 / 0.4603 to 1.491
     - 0.6588 to 1.725 / 0.3834 to 1.262
     - 0.3719 to 1.506 / 0.1625 to 1.245
     - transistors, schematic divider and comparator
     - met
   * - untrimmed_threshold: Threshold error before trim, each mismatch sample at every corner (reported)
     - reported (stretch)
     - 0.069 to 3.373 / 0.024 to 2.701
     - 0.1281 to 3.533 / 0.0174 to 2.864
     - 0.0191 to 3.76 / 0.0141 to 2.924
     - 0.0503 to 3.541 / 0.0868 to 2.737
     - transistors, schematic divider and comparator
     - reported
   * - ripple: Output ripple peak-to-peak, 10 uA into 50 pF
     - at most 160 mV
     - 47.17 / 45.96
     - 36.79 / 54.75
     - 65.26 / 80.8
     - 68.88 / 78.17
     - transistors, extracted core
     - met
   * - ripple_stretch: Output ripple peak-to-peak, stretch goal
     - at most 100 mV (stretch)
     - 47.17 / 45.96
     - 36.79 / 54.75
     - 65.26 / 80.8
     - 68.88 / 78.17
     - transistors, extracted core
     - met
   * - lv_stress_startup: Largest sg13_lv terminal-pair voltage during start-up
     - at most 1.32 V
     - 1.241 / 1.249
     - 1.219 / 1.219
     - 1.367 / 1.375
     - 1.369 / 1.379
     - transistors, extracted core
     - not met
   * - lv_stress_steady: Largest sg13_lv terminal-pair voltage in steady state
     - at most 1.32 V
     - 1.236 / 1.236
     - 1.228 / 1.225
     - 1.362 / 1.362
     - 1.362 / 1.365
     - transistors, extracted core
     - not met
   * - hv_stress_startup: Largest sg13_hv terminal-pair voltage during start-up
     - at most 3.3 V
     - 2.883 / 2.883
     - 2.762 / 2.737
     - 3.187 / 3.187
     - 3.228 / 3.228
     - transistors, extracted core
     - met
   * - hv_stress_steady: Largest sg13_hv terminal-pair voltage in steady state
     - at most 3.3 V
     - 2.301 / 2.257
     - 2.219 / 2.431
     - 2.561 / 2.541
     - 2.628 / 2.548
     - transistors, extracted core
     - met
   * - analog_power: Analog supply power, 2.6 V range, 10 uA load, phase drivers included
     - at most 130 uW
     - 98.8
     -  
     -  
     -  
     - transistors, extracted core
     - met
   * - settling: Settling from enable, 0 V into 50 pF, to within 3% (model)
     - at most 10 us
     - 1.531 / 1.931
     - 1.931 / 2.506
     - 1.206 / 1.456
     - 1.266 / 1.481
     - model
     - met
   * - model_agreement: Model mean regulated output against the transistors' mean in the same steady-state run (model)
     - at most 20 mV
     - 4.584 / 10.01
     - 7.624 / 0.424
     - 2.732 / 5.968
     - 2.646 / 7.158
     - transistors, extracted core
     - met
   * - logic_bench: Self-checking controller bench around the model: failed checks
     - at most 0
     - 0
     -  
     -  
     -  
     - RTL in Icarus
     - met
   * - logic_reset: Reset test in Icarus: outputs unknown after reset
     - at most 0
     - 0
     -  
     -  
     -  
     - RTL in Icarus
     - met
   * - flow_violations: Controller through the stock OpenROAD flow: routing violations
     - at most 0
     - 0
     -  
     -  
     -  
     - routed controller
     - met
   * - flow_setup_slack: Worst setup slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.875
     -  
     -  
     -  
     - routed controller
     - met
   * - flow_hold_slack: Worst hold slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.143
     -  
     -  
     -  
     - routed controller
     - met
   * - controller_power: Controller power from the flow (reported)
     - reported (stretch)
     - 144.4
     -  
     -  
     -  
     - routed controller
     - reported
   * - startup_well_forward: Worst PMOS well forward bias during start-up, after the supply ramp
     - at most 0.4 V
     - 0.8823 / 0.8823
     - 0.9296 / 0.9296
     - 0.7817 / 0.8596
     - 0.9757 / 0.9757
     - transistors, extracted core
     - not met
   * - steady_well_forward: Worst PMOS well forward bias in steady state
     - at most 0.4 V
     - 0.3771 / 0.3772
     - 0.3572 / 0.3552
     - 0.4946 / 0.481
     - 0.441 / 0.4099
     - transistors, extracted core
     - not met
   * - open_loop_settled: Open-loop output, mean of the last window less that of the window before
     - at most 2 mV
     - 0.124
     - 1.075
     - 0.243
     - 0.078
     - transistors, extracted core
     - met
   * - output_switch_edge_reverse: Reverse charge through an output switch on its own plate edges, share of the average packet
     - at most 2 %
     - 0.3613 / 0.5884
     - 0.4693 / 0.9201
     - 0.2799 / 0.4303
     - 0.2983 / 0.4256
     - transistors, extracted core
     - met
   * - reenable_hv_stress: Largest sg13_hv terminal-pair voltage from a disable of 200 ns or 1 us while regulating to 1 us after the re-enable
     - at most 3.3 V
     - 2.632
     - 2.672
     - 2.623
     - 2.616
     - transistors, extracted core
     - met
   * - lv_stress_own_startup: Largest sg13_lv terminal-pair voltage of the project's own blocks during start-up
     - at most 1.32 V (stretch)
     - 1.24 / 1.249
     - 1.217 / 1.211
     - 1.367 / 1.375
     - 1.369 / 1.375
     - transistors, extracted core
     - not met
   * - lv_stress_own_steady: Largest sg13_lv terminal-pair voltage of the project's own blocks in steady state
     - at most 1.32 V (stretch)
     - 1.232 / 1.232
     - 1.228 / 1.225
     - 1.36 / 1.36
     - 1.36 / 1.365
     - transistors, extracted core
     - not met
   * - lv_stress_own_comparator: Largest sg13_lv terminal-pair voltage of the comparator, clocked by the controller's kit buffer
     - at most 1.32 V
     - 1.284
     - 1.249
     - 1.385
     - 1.403
     - comparator
     - not met
   * - comparator_decisions: Comparator decisions on 1 mV steps about the reference, against the known answer
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - comparator
     - met
   * - comparator_delay: CMP_CLK to DEC at half of VDDD on 1 mV steps, inside the controller's 5.0 ns input delay of dec less 0.8 ns of clock route
     - at most 4.2 ns
     - 3.714
     - 3.987
     - 3.887
     - 2.913
     - comparator
     - met
   * - lv_stress_own_trim_pins: Largest sg13_lv terminal-pair voltage of divider and comparator while every select pin moves through a 0.1 ns edge
     - at most 1.32 V
     - 1.286
     - 1.254
     - 1.386
     - 1.404
     - trimpin
     - not met
   * - trim_pin_decisions: Comparator decisions before and after the select pins move, against the known answer
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - trimpin
     - met
   * - lv_stress_kit_startup: Largest sg13_lv terminal-pair voltage of the controller's kit interface cells during start-up
     - at most 1.32 V (stretch)
     - 1.241 / 1.249
     - 1.219 / 1.219
     - 1.362 / 1.375
     - 1.369 / 1.379
     - transistors, extracted core
     - not met
   * - lv_stress_kit_steady: Largest sg13_lv terminal-pair voltage of the controller's kit interface cells in steady state
     - at most 1.32 V (stretch)
     - 1.236 / 1.236
     - 1.219 / 1.219
     - 1.362 / 1.362
     - 1.362 / 1.358
     - transistors, extracted core
     - not met
   * - lv_stress_kit_cells: Largest sg13_lv terminal-pair voltage of a lone sg13g2_buf_2 and sg13g2_inv_1 on a 0.1 ns edge
     - at most 1.32 V (stretch)
     - 1.238
     - 1.201
     - 1.346
     - 1.351
     - kit cells alone, schematic
     - not met
   * - controller_bench: Self-checking controller bench with its own stand-in pump: failed checks
     - at most 0
     - 0
     -  
     -  
     -  
     - RTL in Icarus
     - met
