Boost pump for IHP SG13G2
=========================

The boost pump is a regulated two-stage charge pump for the transfer-gate and reset drivers of an
image sensor. From a 1.2 V rail (1.14 to 1.32 V) it delivers 2.0 V or 2.6 V, chosen by the RANGE pin
and trimmed by a 4-bit code, at 10 uA into 50 pF from -20 to 85 C. Its charge-transfer switches are
sg13_hv PMOS devices gated from the opposite branch, so no threshold is lost at the output, and a
smaller auxiliary pump of the same form holds each switch's n-well at the highest node it meets.
A rhigh divider and a clocked comparator compare the output with VREF once per 50 ns pump cycle,
and the controller skips the next cycle while the output reads high.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.14 to 1.32 V
     - pump, phase drivers, divider switches and comparator
   * - VDDD
     - supply
     - same as VDD
     - controller
   * - VSS
     - ground
     - 0 V
     -
   * - CLK
     - input
     - VDDD
     - 80 MHz clock
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low
   * - EN
     - input
     - VDDD
     - enable; low stops the main pump with every plate low, and a charged VOUT then stands above
       VWELL (see Enable and disable)
   * - RANGE
     - input
     - VDDD
     - 0 selects 2.0 V, 1 selects 2.6 V
   * - TRIM[3:0]
     - input
     - VDDD
     - two's complement code, -8 % (1000) to +7 % (0111) of the output in 1 % steps
   * - VREF
     - input
     - 0.6 V
     - comparator reference, seen through 5 kOhm
   * - VOUT
     - output
     - 2.0 or 2.6 V
     - regulated output; the load is 10 uA into 50 pF

Operation
---------

Start-up
~~~~~~~~

After EN rises the controller synchronises it with two flops and runs the auxiliary pump alone for
eight cycles (0.4 us), so the switch wells rise ahead of the pump nodes. One cycle then precharges
both stage-1 nodes to VDD with every main plate low while the auxiliary pump keeps running, and the
main pump starts at full rate. From 0 V the output reaches the 3 % band of the 2.6 V range about
1.9 us after EN at the typical corner (figure below, start-up bench with the extracted core and model
bench, both from the CI run of commit 5328311). Every node may start at 0 V.

.. image:: startup.png

Regulation
~~~~~~~~~~

The comparator samples the divided output 37.5 ns into each cycle, and the decision is registered
6.25 ns later, in time to gate the plate edges of the next cycle. A high decision freezes the plates,
so a skipped cycle moves no charge. In the 2.6 V range a run cycle has two transfers, one per branch.
In the 2.0 V range the pump runs at full rate until the output first reads high, then a run cycle has
one transfer, which halves the packet where the headroom is largest. The output therefore saw-tooths
above the threshold, and its mean sits about half a limit cycle above it. The divider's code-0
threshold is placed 1.0 % (2.0 V range) and 0.7 % (2.6 V range) below the range value to take that
offset out.

The ripple figures are the largest single limit cycle of the steady window. The trip point moves
from cycle to cycle, so the output's peak-to-peak over a longer window is larger. At ff_cold in the
2.6 V range, for example, the largest cycle was 78.2 mV and the peak-to-peak over the 2.8 us window
85.4 mV (steady bench with the extracted core on commit 4c23d3b, read from its waveform).

.. image:: ripple.png

Range and trim
~~~~~~~~~~~~~~

RANGE and TRIM select one of 32 taps at the bottom of the rhigh string through a tree of
transmission gates, so no switch carries divider current. Choose the trim code once per die at
1.2 V and 27 C and hold it. The code that puts the threshold nearest 0.99 x 2.0 V or 0.993 x 2.6 V
is the right one. Both pins are static in use. Switching them with fast edges while the pump runs
is not characterised.

.. image:: trim.png

Enable and disable
~~~~~~~~~~~~~~~~~~

EN low stops every main plate and precharge within four clock periods and holds the auxiliary
precharges on. While VOUT stays charged, VWELL sits below VOUT. The output switches' well junctions
are then forward biased, and VOUT also discharges through them into VDD, faster than with its load
alone (open items disable_holds and disable_discharge). In a 1 us disable from the 2.6 V range
VWELL fell to 1.43 to 1.57 V, VOUT stood up to 0.76 V (tt) and 0.83 V (ff_cold) above it, and VOUT
fell 0.34 V (tt) and 0.38 V (ff_cold), where the 10 uA load and the divider take 0.22 to 0.23 V
(start-up bench with the extracted core on commit 4c23d3b, read from its waveforms). A diode stack from VWELL to VOUT keeps
the well within 3.3 V above the output. A new enable repeats the start-up sequence from whatever
level VOUT has reached.

Device classes
~~~~~~~~~~~~~~

Every device that drives a plate, a precharge gate, a switch gate or a well is an sg13_hv device.
The lv devices are those that carry at most the supply and need offset, speed or area.

.. list-table::
   :header-rows: 1

   * - Class
     - Devices
   * - sg13_hv
     - pump switches and their control inverters, both phase drivers, the precharge-gate buffers and
       the core's enable inverter
   * - sg13_lv
     - the comparator, including its clock inverter, and the divider's select inverters and tap
       switches, all on VDD
   * - kit cells on VDDD
     - the controller and its interface buffers; the phase and precharge buffers drive only hv gates

The comparator and the divider's select inverters stay lv on VDD. At the 1.32 V corners their own
clock and pin edges take some of their pairs past 1.32 V (open items in ``signoff/pending``). A
version with the comparator on a local rail below VDD, with hv clock and select receivers, kept them
within 1.32 V, but the trim bench's operating point then failed for a few mismatch samples, and it
was taken out (design failure note on the comparator rail).

Real-number model
-----------------

``model/boostpump_model.sv`` is a real-number SystemVerilog model for the chip's simulations. The
real controller RTL drives it, so regulation comes from the same skip decisions as in silicon. Each
rising plate phase moves a packet q = (V_open - V_out) / (f R_out(V_out)) onto the load, with f the
full-rate transfer rate (40 MHz), and the load discharges the output between events. The comparator
decides on each rising comparator clock, with the tap ratio set by RANGE and TRIM and its own
offset. Set the parameters per corner from the block simulations below, by ``defparam`` as the model
benches do.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block simulation
   * - OPEN_LOOP_V
     - output at which the packet falls to zero
     - pump core, phase drivers and controller with VOUT held at 2.6 V and 2.8 V
   * - LEVELS_V, OUTPUT_RESISTANCE_OHM
     - R_out at each held output level, linear between levels
     - same run, VOUT held at 0.4, 1.2, 1.8, 2.2, 2.6 and 2.8 V
   * - LOSS_CHARGE
     - supply charge per transfer beyond three packets (plates, drivers, auxiliary pump)
     - same run, from the supply current
   * - TAP_RATIO_2V0, TAP_RATIO_2V6, TRIM_STEP
     - tap ratio at code 0 and the threshold step per code
     - divider operating point at 1.2 V and 27 C
   * - COMPARATOR_OFFSET
     - offset that puts the threshold on the measured one at the die's code
     - clocked threshold search of divider and comparator at the corner
   * - DECISION_DELAY_NS
     - comparator clock to decision (3.5 ns); any value under 18 ns gives the same decisions
     - comparator in the whole-circuit runs
   * - OUTPUT_CAPACITANCE, LOAD_CAPACITANCE, LOAD_CURRENT
     - the VOUT bus (0.5 pF) and the load
     - the estimated bus, and the chip's own load

The defaults are the typical corner's, from the model bench at tt.

R_out is largest at low output, where the output switches have the least gate drive (25.3 kOhm at
0.4 V against 11.9 kOhm at 2.6 V at the typical corner, model bench of the CI run of commit
baff186), so the model's start-up from 0 V follows the transistors' (figure under Start-up). In the
same runs the packet after one skipped cycle was within 0.5 % of the full-rate packet, so the model
has one packet for both. In regulation the circuit idles for several cycles between transfers, and
at ss_cold in the 2.0 V range its packets run up to 7 % above the table, which moves the model's
mean by less than 5 mV (review of the model, from the steady run at ss_cold with the extracted core
and the model in Icarus). The model's mean output lies within 7.3 mV of the transistors' at every
corner and range in the CI run of commit baff186, and within 10.0 mV (tt, 2.6 V range) in the CI runs
of commits 4fee1f6 and 5328311.

Results
-------

Every row of the specification at every corner, with the project's own rows after them, follows.
The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C, rhigh high and MIM low), ff_hot (1.32 V,
85 C, rhigh low and MIM high) and ff_cold (1.32 V, -20 C, rhigh low and MIM high), the last one the
worst case for the hv rows. The whole-circuit benches simulate the drawn pump core from its
extracted netlist and the phase drivers, divider and comparator from their schematics with estimated
wire loads, with the controller in Icarus behind the kit's interface cells. The rows marked "model"
come from the real-number model, with parameters from block simulations at the same corner. The
controller rows come from its RTL in Icarus and from the routed controller. Rows that are not met are
listed in ``signoff/pending`` with the reason and the attempts made. The plots above come from the
same CI run (``tools/datasheet_plots.py``).

The table below was generated from the CI run of commit 5328311 at all four corners (``make
datasheet``), as were the plots above; the README gives the same run's main figures.

.. include:: datasheet_results.rst

Controller
----------

The controller (``rtl/controller.sv``) makes the four main and four auxiliary phases and the
comparator clock from CLK with both clock edges. It goes through the stock OpenROAD flow with
sg13g2_stdcell (``flow/run.sh``) and is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 % derate. In the CI run of commit baff186 it routed with no violation in
150 cells, with 0.865 ns of setup slack (on the decision input) and 0.147 ns of hold slack, and the
flow reported 144 uW at the typical corner, most of it the clock pins of its 23 flip-flops. In the
CI run of commit 5328311 it routed with no violation in 142 cells, with 0.875 ns of setup slack,
0.143 ns of hold slack and 144 uW. The flow's own ``make lvs`` fails as installed and is not run, so
the routed controller has no LVS check.

.. image:: layout.png

The drawn pump core measures 134.8 um by 228.7 um (``layout/README.rst``).
