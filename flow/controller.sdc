# Controller timing constraints

# Create the 80 MHz clock
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Model the interface buffers
# The pins meet the analog blocks through kit buffers (circuit/controller_io.sp): buf_8 on the
# clock and reset, buf_1 on the other inputs, and each output drives a phase driver or the
# comparator through about 5 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en range_sel dec}]
set_load 0.02 [all_outputs]

# Constrain the inputs
# dec answers cmp_clk, which rises on the same clock edge, and is sampled on the next falling
# edge. The comparator takes up to 3.9 ns from its clock to dec in the whole-circuit runs, and
# the routed block up to 0.8 ns from clk to the cmp_clk pin at the slow corner, so dec gets
# 5.0 ns and 1.25 ns stay inside the block. en and range_sel are synchronised and get 4.0 ns.
# The minimum covers one input buffer.
set_input_delay -clock clk -max 5.0 [get_ports dec]
set_input_delay -clock clk -max 4.0 [get_ports {en range_sel}]
set_input_delay -clock clk -min 0.3 [get_ports {en range_sel dec}]

# Constrain the outputs
# Every output must settle within 2.5 ns of the edge that launches it, well inside the 6.25 ns
# slot that the phase drivers and the comparator act on. The precharges leave falling-edge
# registers, so their delay counts from the falling edge.
set_output_delay -clock clk -max 10.0 [get_ports {ph_a ph_b aph_a aph_b cmp_clk}]
set_output_delay -clock clk -min 0.0 [get_ports {ph_a ph_b aph_a aph_b cmp_clk}]
set_output_delay -clock clk -clock_fall -max 10.0 [get_ports {pr_a pr_b apr_a apr_b}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {pr_a pr_b apr_a apr_b}]

# Bound the asynchronous reset
# rst_n is released at any time, so removal is not checked. Every register keeps its reset value
# until en_sync rises two edges later, so a release close to an edge cannot upset the state. The
# release must still reach every register within half a period, which keeps the reset tree short.
set_max_delay 6.25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
