# Timing of the digital block (trim search and fuse programming) for the kit's stock OpenROAD flow (flow/config.mk).
current_design bacora_logic

# The reference clock is at least 1 MHz: 1000 ns, with a 5 % derate on every delay
# for the spread that the slow and fast Liberty corners do not carry.
set clk_period 1000.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# start, burn, enable and rst_n come from logic on clk_ref, and the outputs go to it or, registered,
# to the macro. fcode and flock come from the macro's store, and are sampled only when they have been
# still for tens of microseconds; they get the same budget. 10 % of the period each way is a modest
# budget.
set io_delay [expr {$clk_period * 0.1}]
set_input_delay $io_delay -clock clk_ref [get_ports {start burn enable rst_n fcode[*] flock}]
set_output_delay $io_delay -clock clk_ref [all_outputs]

# osc_clk has no phase relation to clk_ref and only the synchroniser's first flop
# samples it: no setup or hold relation holds. A 20 ns bound on the wire to that flop,
# from the clock's ideal edge, keeps the path short without timing it as a transfer.
set_input_delay 0.0 -clock clk_ref [get_ports osc_clk]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports osc_clk]
set_false_path -hold -from [get_ports osc_clk]
