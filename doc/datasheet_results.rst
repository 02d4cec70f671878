.. Written by tools/datasheet_table.py from spec/values.csv of the CI run of commit baff186.

Figures of the CI run of commit baff186. Two figures in a cell are the 2.0 V and 2.6 V ranges; a span covers the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
     - Status
   * - function_typical: Start-up from 0 V: settled output error, whole circuit at the typical corner
     - at most 3 %
     - 0.171 / 0.08423
     -  
     -  
     - transistors, extracted core
     - met
   * - function_corners: Start-up from 0 V: settled output error, whole circuit, every corner
     - at most 3 %
     - 0.171 / 0.08423
     - 0.9931 / 0.8675
     - 0.06444 / 0.406
     - transistors, extracted core
     - met
   * - open_loop_output: Open-loop output at 10 uA and VDD 1.14 V, extracted core
     - at least 2.8 V
     - 2.908
     - 2.837
     - 2.93
     - transistors, extracted core
     - met
   * - regulated_error: Mean regulated output error after trim, 10 uA into 50 pF
     - at most 3 %
     - 0.1862 / 0.1278
     - 0.9157 / 0.7938
     - 0.3298 / 0.4371
     - transistors, extracted core
     - met
   * - trimmed_threshold: Trimmed threshold error of divider and comparator, each mismatch sample at every corner, trimmed at 1.2 V and 27 C
     - at most 3 %
     - 0.5654 to 1.543 / 0.3072 to 1.218
     - 0.8803 to 1.788 / 0.5441 to 1.524
     - 0.6276 to 1.725 / 0.3544 to 1.262
     - transistors, schematic divider and comparator
     - met
   * - untrimmed_threshold: Threshold error before trim, each mismatch sample at every corner (reported)
     - reported (stretch)
     - 0.0487 to 3.373 / 0.0302 to 2.701
     - 0.1281 to 3.564 / 0.0174 to 2.853
     - 0.0503 to 3.76 / 0.0172 to 2.924
     - transistors, schematic divider and comparator
     - reported
   * - ripple: Output ripple peak-to-peak, 10 uA into 50 pF
     - at most 160 mV
     - 79.49 / 48.79
     - 45.33 / 48.17
     - 107.7 / 85.56
     - transistors, extracted core
     - met
   * - ripple_stretch: Output ripple peak-to-peak, stretch goal
     - at most 100 mV (stretch)
     - 79.49 / 48.79
     - 45.33 / 48.17
     - 107.7 / 85.56
     - transistors, extracted core
     - not met
   * - lv_stress_startup: Largest sg13_lv terminal-pair voltage during start-up
     - at most 1.32 V
     - 1.294 / 1.294
     - 1.252 / 1.252
     - 1.412 / 1.415
     - transistors, extracted core
     - not met
   * - lv_stress_steady: Largest sg13_lv terminal-pair voltage in steady state
     - at most 1.32 V
     - 1.284 / 1.284
     - 1.224 / 1.234
     - 1.414 / 1.415
     - transistors, extracted core
     - not met
   * - hv_stress_startup: Largest sg13_hv terminal-pair voltage during start-up
     - at most 3.3 V
     - 2.874 / 2.874
     - 2.698 / 2.675
     - 3.067 / 3.067
     - transistors, extracted core
     - met
   * - hv_stress_steady: Largest sg13_hv terminal-pair voltage in steady state
     - at most 3.3 V
     - 2.33 / 2.335
     - 2.216 / 2.218
     - 2.561 / 2.566
     - transistors, extracted core
     - met
   * - analog_power: Analog supply power, 2.6 V range, 10 uA load, phase drivers included
     - at most 130 uW
     - 70.72
     -  
     -  
     - transistors, extracted core
     - met
   * - settling: Settling from enable, 0 V into 50 pF, to within 3% (model)
     - at most 10 us
     - 1.431 / 1.831
     - 1.806 / 2.431
     - 1.131 / 1.406
     - model
     - met
   * - model_agreement: Model mean regulated output against the transistors' mean in the same steady-state run (model)
     - at most 20 mV
     - 5.376 / 6.726
     - 7.324 / 5.028
     - 2.276 / 7.17
     - transistors, extracted core
     - met
   * - logic_bench: Self-checking controller bench around the model: failed checks
     - at most 0
     - 0
     -  
     -  
     - RTL in Icarus
     - met
   * - logic_reset: Reset test in Icarus: outputs unknown after reset
     - at most 0
     - 0
     -  
     -  
     - RTL in Icarus
     - met
   * - flow_violations: Controller through the stock OpenROAD flow: routing violations
     - at most 0
     - 0
     -  
     -  
     - routed controller
     - met
   * - flow_setup_slack: Worst setup slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.865
     -  
     -  
     - routed controller
     - met
   * - flow_hold_slack: Worst hold slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.147
     -  
     -  
     - routed controller
     - met
   * - controller_power: Controller power from the flow (reported)
     - reported (stretch)
     - 143.9
     -  
     -  
     - routed controller
     - reported
   * - startup_well_forward: Worst PMOS well forward bias during start-up, after the supply ramp
     - at most 0.4 V
     - 0.8492 / 0.8492
     - 0.8334 / 0.8334
     - 0.8364 / 0.8364
     - transistors, extracted core
     - not met
   * - steady_well_forward: Worst PMOS well forward bias in steady state
     - at most 0.4 V
     - 0.3483 / 0.3385
     - 0.3927 / 0.3829
     - 0.5651 / 0.553
     - transistors, extracted core
     - not met
   * - output_switch_edge_reverse: Reverse charge through an output switch on its own plate edges, share of the average packet
     - at most 2 %
     - 0.3338 / 0.6158
     - 0.5032 / 0.969
     - 0.3505 / 0.4227
     - transistors, extracted core
     - met
   * - lv_stress_own_startup: Largest sg13_lv terminal-pair voltage of the project's own blocks during start-up
     - at most 1.32 V (stretch)
     - 1.294 / 1.294
     - 1.252 / 1.252
     - 1.412 / 1.415
     - transistors, extracted core
     - not met
   * - lv_stress_own_steady: Largest sg13_lv terminal-pair voltage of the project's own blocks in steady state
     - at most 1.32 V (stretch)
     - 1.284 / 1.284
     - 1.224 / 1.234
     - 1.414 / 1.415
     - transistors, extracted core
     - not met
   * - lv_stress_kit_cells: Largest sg13_lv terminal-pair voltage of a lone sg13g2_buf_2 and sg13g2_inv_1 on a 0.1 ns edge
     - at most 1.32 V (stretch)
     - 1.238
     - 1.201
     - 1.346
     - kit cells alone, schematic
     - not met
   * - controller_bench: Self-checking controller bench with its own stand-in pump: failed checks
     - at most 0
     - 0
     -  
     -  
     - RTL in Icarus
     - met
