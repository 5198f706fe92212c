# flex-reach logic, times in ps and loads in fF

# clocks
create_clock -name ck1g6 -period 625 -waveform {0 312.5} [get_ports ck1g6]
create_generated_clock -name word_clk -source [get_ports ck1g6] -edges {2 4 6} \
  [get_pins {divider.word_clock_buffer/Y}]

# In the spread-spectrum mode a four-code step of the interpolator shortens one cycle of every
# clock derived from it by 9.8 ps (4 x 2.44 ps), so the uncertainty is 5 ps plus that step.
set_clock_uncertainty 14.8 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {ck1g6 word_clk}]
}

# port electrical
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# Deserialiser outputs, launched by the lane on the falling edge of ck1g6. The delays are the
# latest and earliest launch that doc/wireload.rst records for the lane at wire_scale 1 and 2
# (make wireload at 7d0a9d3+changes): 73.26 ps at ss with doubled wire loads, 27.00 ps at ff
# with the estimated ones. The flow benches fail when these fall inside the recorded figures.
set q_ports [get_ports {q_de* q_do* q_ee* q_eo*}]
set_input_delay -clock ck1g6 -clock_fall -max 73.26 $q_ports
set_input_delay -clock ck1g6 -clock_fall -min 27.00 $q_ports

# register port, synchronous to the word clock
set reg_ports [get_ports {reg_addr* reg_wdata* reg_write}]
set_input_delay -clock word_clk -max 250 $reg_ports
set_input_delay -clock word_clk -min 0 $reg_ports

# Both resets are asynchronous and released through synchronisers inside the logic.
set_false_path -from [get_ports {cfg_rst_n rst_n}]

# The interpolators retime their lines on their own 6.4 GHz output clock, whose phase to the
# word clock's edges is set by the lane's divider. The steering lines must settle within three
# of its cycles (469 ps) of the word-clock edge that launches them, so that the rank holds them
# before the signs move half a word later. Both halves leave through the same clock tree, so the
# bound counts from the launching register and leaves out the tree's latency. 20 ps of it are
# left for the rank's setup.
set pi_ports [get_ports {pi_d* pi_e*}]
set_max_delay 449 -ignore_clock_latency -from [get_clocks word_clk] -to $pi_ports

# trims, boost and cal settle into the analog within half a word
set analog_ports [get_ports {trim_de* trim_do* trim_ee* trim_eo* trim_ctle* boost* cal}]
set_output_delay -clock word_clk -max 625 $analog_ports
set_output_delay -clock word_clk -min 0 $analog_ports

# status and register read-back, sampled on the word clock by the module's logic
set status_ports [get_ports {reg_rdata* data* code_d* code_e* freq* state* cal_flag checker_lock checker_errors*}]
set_output_delay -clock word_clk -max 250 $status_ports
set_output_delay -clock word_clk -min 0 $status_ports
