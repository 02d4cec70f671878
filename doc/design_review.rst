Design review
=============

The plan of the pump was reviewed twice before and during the first circuit, by reading it against the
specification and working concrete cases by hand. The table keeps each finding that held, in the
order in which it was raised, with the fix that the circuit carries and the run that covers it. The
runs named are the benches of ``signoff/boostpump.toml``, run by CI at every corner. A finding on a part
that is not built yet points at its open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 38 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Plates driven one slot each left both N2 nodes low, so each output switch conducted backwards from
       VOUT (open-loop output near 2.57 V at ss_cold, ripple up to 166 mV at ff_hot).
     - high
     - The plate phases are complementary, and the phase driver orders the four plates within each
       change: the C1 plates never high together, the C2 plates never low together.
     - openloop at ss_cold; steady ripple at ff_hot; steady power at tt
   * - With pulse skipping the mean sits above the comparator threshold, and with half a trim step and
       drift the error passed 3 % at ff_hot in the 2.0 V range.
     - high
     - The code-0 thresholds lie 1.0 % (2.0 V range) and 0.7 % (2.6 V range) below the range value, and
       every trim search aims there. In this circuit the packets are smaller than planned, and the
       mean sits near the threshold rather than above it, so the offset shows as a constant error
       of about 1 %.
     - steady error at every corner and range; trim trimmed error
   * - Two packets per decision in the 2.0 V range gave about 124 mV of ripple at ff_hot, wider than the
       settling band.
     - high
     - Half-rate pumping in the 2.0 V range and C2 of 2.4 pF. A second decision per cycle is not allowed
       by the specification.
     - steady ripple at ff_hot, range 0; settling at every corner (model bench)
   * - Stage-1 nodes fell to about 0.4 V after a large transfer, 3.4 V below the switch wells.
     - high
     - C1 is twice C2, and the wells of the stage-2 input switches follow the auxiliary N2 instead of
       sitting at VWELL. The lowest N1 is printed.
     - steady hv stress at ff_hot, range 0; steady n1_min_v
   * - VWELL against VOUT at start-up and after disable passed 3.3 V after 7 to 11 us.
     - medium
     - Auxiliary lead of eight cycles and a four-diode clamp from VWELL to VOUT. The start-up bench
       disables the pump until VOUT is below 0.5 V and restarts.
     - startup hv stress at every corner
   * - The precharge switch gate could not be driven from 0 V to 2 VDD by lv logic.
     - medium
     - Bootstrapped precharge. Its bootstrap PMOS is gated by the precharge phase, because a gate at
       VDD left too little drive (design failure note on the precharge gate).
     - startup and steady stress; openloop at ss_cold
   * - A plate could rise before its N1 had been precharged, pulling N1 below ground.
     - low
     - One cycle precharges both stage-1 nodes with all main plates low before the main pump starts.
     - logic (controller bench); startup stress
   * - A phase decoded from two flops on one edge can glitch.
     - low
     - Every phase is a flop output.
     - logic (controller bench and reset test)
   * - CI time: at a fixed 20 ps step the whole circuit would cost 17,000 to 19,000 CPU seconds.
     - high
     - Edges by breakpoints and a 0.1 ns step cap. The whole circuit still costs more than 100 CPU
       seconds per simulated microsecond, so the start-up run stays past the 10-minute aim (open item
       longest_run_time).
     - the CI run time
   * - With VWELL at about 3.5 V as the well of the precharge PMOS, its gate in the precharge window was
       3.5 V below its well at ff_hot, and at ss_cold the reverse body bias left it almost no current.
     - high
     - The precharge PMOS and its bootstrap PMOS sit in a well on the auxiliary N1, which is at VDD
       while precharging and at 2 VDD while boosted. The second well held by the auxiliary first stage,
       which was proposed, still left 1.6 uA per 10 um at ss_cold (design failure note on the switch
       wells).
     - startup and steady hv stress at ff_hot; openloop at ss_cold
   * - The NMOS of each stage-2 control inverter had its drain on a node boosted to 3.6 V at ff_hot
       against a substrate body.
     - high
     - The NMOS sits in an isolated p-well tied to its source, in a deep n-well on VWELL, with both
       junctions in the schematic. The stress measurement includes every body terminal.
     - steady and startup hv stress at ff_hot
   * - With two plate phases, an output switch conducted while its own plate moved.
     - high
     - Four plate phases as above, and each output switch now has its own VOUT pin with an ammeter at
       the level above. The steady bench prints the charge that flows back through each switch
       during its own C2 plate's edges, as a share of the average packet: 0.33 to 0.97 % at
       every corner in CI of commit edd29b1 (extracted core).
     - steady edge_reverse_pct, own row output_switch_edge_reverse (at most 2 %)
   * - The lv drivers and the comparator run from a supply that may reach 1.32 V, the lv limit, so any
       overshoot on a switching node breaks it.
     - high
     - Partly. Both phase drivers and the precharge-gate buffers are sg13_hv since commit e237fab, so
       the kit buffers drive only hv gates (design failure note on the phase drivers in sg13_hv). The
       analog power at tt rose from 70.7 uW (CI of commit baff186) to 97.9 uW (steady bench at tt,
       2.6 V range). The comparator is still lv and reaches 1.364 V at ff_cold and 1.370 V at
       ff_hot in start-up, and a lone kit buffer and inverter reach 1.346 V on a 1.32 V supply at
       ff_hot.
     - startup and steady lv stress at ff_hot (open); kitcells; lv_own_max_v
   * - Start-up forward-biases the wells before VWELL and the auxiliary nodes are up, and nothing fails.
     - medium
     - Partly. A hold pulls VWELL toward VDD while disabled, the auxiliary precharges stay on in reset and
       while disabled, and each auxiliary switch has a well that a pair of small PMOS holds at its
       higher terminal. The worst forward bias after the supply ramp fell from 1.43 V to 0.85 V (CI of
       commit edd29b1, extracted core), now
       at a well selector on the first auxiliary boost, and rows of the project's own fail above
       0.4 V (design failure note on the well forward bias).
     - own rows startup_well_forward and steady_well_forward (open)
   * - CI did not fit the machine: every start-up run reached its 30-minute time-out, and a steady
       run cost about 350 CPU s per simulated microsecond with the machine full.
     - high
     - Phase drivers of 104 instead of 160 transistors, and each bench shortened to what its figure
       needs (start-up 5.45 instead of 10.45 us, open loop 1.6 instead of 3.2 us). A longer step cap
       and a looser trtol were tried and dropped, because they stopped runs (CI cost note).
     - CPU time of each bench and the total, printed by ``.ci/run``
   * - The start-up at ss_cold rose only 0.45 V/us and missed 3 % by far.
     - high
     - Both transfer switches were cut off a threshold above their gates. The stage-2 input switch's
       control inverter now pulls its gate to the partner's precharge gate, 0 V during the refill,
       and the output switch's gate falls to its own N1 through a control inverter (design failure
       note on the start-up at ss_cold).
     - function_corners at ss_cold, both ranges
   * - Drawing the core would break LVS on its ideal capacitors or lose the well junctions.
     - medium
     - The core holds kit devices only. Its junctions sit at the level above, written by the layout
       script from the drawn wells, and ``make layout`` fails if the committed copy differs.
     - pump_core drc, lvs and open_loop_output_extracted
   * - The extracted core's open-loop output at ss_cold was 2.784 V, under its 2.8 V limit.
     - high
     - Full-width C2 plate buffers, C1 of 6 pF and C2 of 2.4 pF, and a 40 um output switch whose gate
       loads N2 less (design failure note on the extracted open-loop output).
     - open_loop_output_extracted and open_loop_output at ss_cold
   * - The trimmed threshold was checked only at tt, where it is trimmed.
     - medium
     - The trim bench trims at 1.2 V and 27 C and checks at the corner, and the 25 samples of each
       range now run at every corner.
     - trimmed_threshold at tt, ss_cold and ff_hot
   * - Runs stopped with "timestep too small" at a longer step cap, and later at 0.1 ns where the
       comparator decides.
     - medium
     - The cap stays at 0.1 ns. The steady and trim decks preset the comparator's held decision, and
       a whole-circuit run that ngspice stops is run once more with half the cap, as is a trim
       search step with a 0.2 ns cap (design failure note on the step cap).
     - every whole-circuit bench, which prints its number of reruns


Review of the model and the controller flow
-------------------------------------------

The real-number model, its parameter measurement, the model and logic benches and the controller's
flow were then reviewed by reading them and working concrete cases through them, with the model run
in Icarus and OpenSTA run on a routed controller, and no new ngspice run. Each finding below was
shown with its case, and each was fixed.

.. list-table::
   :header-rows: 1
   :widths: 28 8 38 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Packets of 2.83, 2.73, 2.66, 2.21, -0.01 and +0.02 pC at 0.4 to 2.8 V put the open-loop
       output at 2.598 V and gave the 2.8 V level an output resistance of -252 kOhm, with no error.
       The model then moved 50 pC in one transfer near 2.21 V and the output reached 3.21 V.
     - medium
     - A packet whose sign disagrees with the open-loop output stops the measurement, and the model
       stops on a resistance that is not positive.
     - test_model_params (the record above); model and steady benches at every corner
   * - The constraints gave dec 4.0 ns after the clock edge, but the comparator took up to 3.9 ns
       from its clock and the routed block 0.8 ns from clk to cmp_clk at the slow corner.
     - low
     - dec gets 5.0 ns. The worst setup slack moved from 1.338 ns to 0.865 ns, now on the dec path.
     - flow setup slack at the slow and fast corners
   * - The steady bench printed the threshold predicted at 27 C and 1.2 V beside the in-circuit
       one, not the model's threshold at the corner, so the comparison looked 13 mV off where the
       model was 6 mV off.
     - low
     - The steady and model benches print model_threshold_v.
     - steady bench output at every corner
   * - A comment claimed that the model's power counts the controller's buffers, which the block run
       supplies from VDDD and the measurement leaves out.
     - low
     - The comment now says what the figure holds.
     - steady bench output
   * - The model bench runs the same block simulation in both ranges of a corner, and the steady
       bench runs its own again.
     - low
     - Kept. Benches share no results and write no cache. The divider and comparator were taken out of
       the block run, which halved its cost (163 CPU s per model run at tt, ``signoff sim signoff/boostpump.toml
       model --corner tt`` before commit e2885b2).
     - CPU time of each bench, printed by ``.ci/run``

Cases worked with no fault: the model's start-up against the transistors (1.43 and 1.83 us against
1.48 and 1.90 us at tt), the half-rate packets of the 2.0 V range against the full-rate table (within
-1 to +7 %, moving the model's mean by at most 4.5 mV), the trim code's sign and step against the
divider (within 2.1 mV over every code, exact at the die's code), the transfer windows and the split
of the supply charge into a charge per transfer and a standing current, the failure paths of the
model bench (a run that stops early, a missing trace, an output that never settles), the flow's
treatment of both clock edges and of the reset, and the 5 % derate. The planted small C2 was checked
in the model alone with every packet cut to a fifth: the 2.6 V range never settles and the 2.0 V
range settles in 8.4 us, so the fault is caught by the 2.6 V range.


Review after the specification stood
------------------------------------

The circuit that met the specification at three corners was reviewed from its netlists, the waveforms
of a clean-clone CI run and two extra start-up runs at 1.32 V and -20 C. Each case below was shown in
those waveforms. The wells, the disable and the start-up lead are the next work on the circuit, and
their findings point at open items in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 28 8 38 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The project's own lv devices passed every rail by about 90 mV (1.294, 1.252 and 1.415 V at tt,
       ss_cold and ff_hot): the auxiliary driver's last delay step and C2 plate buffer, and the core's
       enable inverter.
     - high
     - Both phase drivers, the precharge-gate buffers and the core's enable inverter are sg13_hv. The
       comparator and the divider's select inverters stay lv on VDD, because a local rail with hv
       receivers left the trim bench's operating point unsolved for some samples (design failure
       note on the comparator rail), so the own-block rows stay open.
     - lv_stress_own_startup and lv_stress_own_steady at every corner (open); lv_stress_own_comparator
       and lv_stress_own_trim_pins (open)
   * - After EN falls, the hold takes VWELL to VDD while VOUT decays with its load, so each output
       switch's drain forward-biases for microseconds. The bench's ideal discharge switch hides it.
     - high
     - Not built yet: a passive VWELL selector and a discharge of the IP's own.
     - open items disable_discharge and disable_holds
   * - The auxiliary precharge switch's self-selected well lags its source by a threshold on the first
       auxiliary boost (0.83 to 0.85 V), and the isolated p-wells of the control-inverter NMOS reach
       0.80 to 1.02 V, which no row judged.
     - high
     - Not built yet: wells that move with or ahead of their highest terminal, p-wells at or below both
       terminals.
     - startup_well_forward and steady_well_forward (open); open item nmos_pwell_forward
   * - The steady window opened on the start-up burst: 107.7 mV of ripple printed at ff_hot in the
       2.0 V range, 65 to 66 mV in every later limit cycle.
     - medium
     - The window opens after the second limit cycle that follows the first high decision, spans at
       least 2 us, and the ripple is the worst single limit cycle (design failure note on the steady
       window).
     - steady ripple_mv and error_pct at every corner, with the measurement's own tests
   * - The hv rows never ran at their worst corner: 3.207 V at 1.32 V and -20 C with large capacitors,
       3.314 V on the schematic core at ff_hot, in the auxiliary lead.
     - medium-high
     - A fourth corner, ff_cold, at which every row runs. The lead itself changes with the wells.
     - hv_stress_startup at ff_cold; open item schematic_hv_stress
   * - A precharge gate kicked the kit buffer that drives it to 1.373 V at ff_hot.
     - medium
     - hv precharge-gate buffers in each phase driver, so the kit buffers drive only hv gates.
     - lv_stress_kit_startup and lv_stress_kit_steady against the lone cells of the kitcells bench
   * - The open-loop output still moved 15 mV between its last two windows at ss_cold, and 57 to
       162 mV at the crossings.
     - low
     - Each open-loop run starts from a preset near its settled value at its corner, and fails unless
       its last two windows agree within 2 mV.
     - open_loop_settled at every corner and crossing
   * - The comparator's clock came from a kit buffer that reaches 1.346 V, straight onto lv devices.
     - medium-high
     - Not fixed. An hv clock receiver on a local rail met the row on the comparator bench and was
       taken out with the rail (design failure note on the comparator rail). The comparator bench
       clocks it through the kit buffer and shows its delay and its lv pairs at every corner.
     - lv_stress_own_comparator (open) and comparator_delay at every corner
   * - The auxiliary N1 sags 0.6 V below VDD in the lead, and the precharge switches' wells sit on it.
     - high
     - Not built yet: a load-free well node per branch.
     - startup_well_forward (open)
   * - A disable strands N2 and the output-switch gates above VWELL.
     - high
     - Not built yet: the main N1 and N2 held at VDD while stopped, and a gate selector on each output
       switch.
     - open item disable_holds
   * - A re-enable with VOUT high drains it through the held N2.
     - medium
     - Not built yet: the gate selector above, and a 100 ns EN pulse in the start-up bench.
     - open item en_pulse_dip
   * - The fourth corner and a drawn divider would break the CI budget.
     - medium
     - The whole-circuit benches run at ngspice's own trtol (about 30 % less CPU), the open-loop runs
       start near their settled value and run 1.2 us, and the divider keeps its schematic in the
       whole-circuit and trim benches.
     - the CI time and each bench's CPU time, printed by ``.ci/run``; open item longest_run_time
   * - A re-enable with VOUT charged: the precharge cycle pulled an input switch's gate to 0 V under
       its boosted well (3.357 V at ff_cold).
     - medium
     - The auxiliary pump keeps stepping through the precharge cycle.
     - reenable_hv_stress and hv_stress_startup at every corner
