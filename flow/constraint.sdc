# gt_logic on ASAP7, times in ps and loads in fF

set clk2g_period 500
set lane_input_max 200
set lane_input_min 50
set word_io_max 600

# clocks
create_clock -name clk2g -period $clk2g_period [get_ports clk2g]

# The divider register drives the word clock through an inverter, which the flow clones next to each
# register. The generated clock therefore goes on the register's own output, inverted.
set word_clock_net [get_nets word_clk]
set word_clock_gate [get_cells -of_objects [get_pins -of_objects $word_clock_net -filter "direction == output"]]
set divider_output [get_pins -of_objects [get_nets -of_objects \
  [get_pins -of_objects $word_clock_gate -filter "direction == input"]] -filter "direction == output"]
create_generated_clock -name word_clk -source [get_ports clk2g] -divide_by 4 -invert $divider_output

# The clock tree builder takes every net behind a gate on the word clock for a clock, so the word
# clock must reach register clock pins and its port alone.
if {[llength [get_pins -of_objects $word_clock_net -filter "direction == input && is_register_clock == 0"]]} {
  error "the word clock drives logic"
}

# The word register loads at the beat that completes a word, two clk2g cycles before the word clock
# rises, and holds for four, so a crossing into the word domain has two clk2g cycles for setup and
# the word register changes again two cycles after the word clock's edge.
set word_registers [get_cells {deser.d_word* deser.e_word*}]
set_multicycle_path -setup -start 2 -from $word_registers -to [get_clocks word_clk]
set_multicycle_path -hold -start 3 -from $word_registers -to [get_clocks word_clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs]
set_load 2 [all_outputs]

set lane_inputs [get_ports {d[*] e[*]}]
set_input_delay -clock clk2g -max $lane_input_max $lane_inputs
set_input_delay -clock clk2g -min $lane_input_min $lane_inputs

# The registers take the word clock through the divider's inverter, so the word ports count from the
# falling edge of the clock as defined on the divider.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock word_clk -clock_fall -max $word_io_max $apb_inputs
set_input_delay -clock word_clk -clock_fall -min 0 $apb_inputs

set word_outputs [get_ports {prdata[*] pready pslverr seq_state[*] seq_fail[*] locked prbs_sync
  pi_code_i[*] pi_code_q[*] tap[*] level[*] trim_d*[*] trim_e*[*] kp[*] assist_en rdac[*] cp_up[*]
  cp_dn[*] cal}]
set_output_delay -clock word_clk -clock_fall -max $word_io_max $word_outputs
set_output_delay -clock word_clk -clock_fall -min 0 $word_outputs

# The reset is asserted at once and released through two-register synchronisers on each clock, so
# its release only needs a bound and not a hold check.
set_input_delay -clock clk2g 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk2g_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
