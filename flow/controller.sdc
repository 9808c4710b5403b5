# Controller timing constraints
set period 30517.578

# create the clocks
# TICK is the rising edge of PH1, which the phase generator makes from CLK and the latch's DONE.
# Its phase against CLK follows the decision time, so it is a clock of its own, asynchronous to CLK.
create_clock -name CLK -period $period [get_ports CLK]
create_clock -name TICK -period $period [get_ports TICK]
set_clock_groups -asynchronous -group CLK -group TICK
set_clock_uncertainty 0.1 [all_clocks]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set drivers and loads
# TICK and DEC come from single small inverters in the phase generator and the latch. RUN drives
# the phase generator's gates, HYS an inverter in the sample switches, and PG leaves the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CLK EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {TICK DEC}]
set_load 0.008 [get_ports RUN]
set_load 0.012 [get_ports HYS]
set_load 0.020 [get_ports PG]

# time DEC against TICK
# The SR latch holds DEC from before DONE rises until the next strobe, and TICK follows DONE after
# the phase generator's non-overlap of 2.7 ns or more, so DEC is a TICK input and not a false path.
# The next strobe comes at the next fall of CLK, at least half a period after TICK.
set dec_setup 2.7
set_input_delay -clock TICK -max [expr {$period - $dec_setup}] [get_ports DEC]
set_input_delay -clock TICK -min [expr {$period / 2}] [get_ports DEC]

# bound the outputs
# HYS and PG must move within 100 ns of a rising TICK, the window of the PG timing rows. RUN must
# rise within 100 ns of a rising CLK, because the first transfer phase starts as RUN rises and must
# end well before CLK falls. PG also falls with EN through one gate, and gets the same bound.
set output_window 100
set_max_delay $output_window -from [get_clocks TICK] -to [get_ports {HYS PG}]
set_max_delay $output_window -from [get_clocks CLK] -to [get_ports RUN]
set_max_delay $output_window -from [get_ports EN] -to [get_ports PG]

# cut EN from the flops
# EN clears every flop asynchronously. The two-flop synchroniser takes its release on CLK, and TICK
# stays still until RUN has risen two CLK edges later, so no recovery or removal check applies.
set_false_path -from [get_ports EN] -to [all_registers]
