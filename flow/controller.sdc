# Controller timing constraints
set period 30517.578

# create the clocks
# TICK is the rising edge of PH1, which the phase generator makes from CLK and the latch's DONE.
# Its phase against CLK follows the decision time, so it is a clock of its own, asynchronous to CLK.
# RUNB reaches channel B's vote from CLK flops without a synchroniser, because it rises at a CLK
# edge, half a period from any TICK, and falls only at a TICK or with EN.
create_clock -name CLK -period $period [get_ports CLK]
create_clock -name TICK -period $period [get_ports TICK]
set_clock_groups -asynchronous -group CLK -group TICK
set_clock_uncertainty 0.1 [all_clocks]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set drivers and loads
# TICK, DECA and DECB come from single small inverters in the phase generator and the latch. RUN
# and RUNB drive the phase generator's gates, HYS and HYSB an inverter in each core's sample
# switches, and PG and PGB leave the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CLK EN ENB}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {TICK DECA DECB}]
set_load 0.008 [get_ports {RUN RUNB}]
set_load 0.012 [get_ports {HYS HYSB}]
set_load 0.020 [get_ports {PG PGB}]

# time DECA and DECB against TICK
# Each half of the SR latch holds its decision from before the last DONE of the cycle until its
# next strobe, and TICK follows that DONE after the phase generator's non-overlap of 2.7 ns or more,
# so both are TICK inputs and not false paths. The next strobe comes at the next fall of CLK, at
# least half a period after TICK.
set dec_setup 2.7
set_input_delay -clock TICK -max [expr {$period - $dec_setup}] [get_ports {DECA DECB}]
set_input_delay -clock TICK -min [expr {$period / 2}] [get_ports {DECA DECB}]

# bound the outputs
# HYS, HYSB, PG and PGB must move within 100 ns of a rising TICK, the window of the PG timing rows.
# RUN and RUNB must rise within 100 ns of a rising CLK, because the first transfer phase starts as
# they rise and must end well before CLK falls, and RUNB falls from its TICK flop, which gets the
# same bound. PG falls with EN, and PGB with EN or ENB, through one gate each.
set output_window 100
set_max_delay $output_window -from [get_clocks TICK] -to [get_ports {HYS HYSB PG PGB RUNB}]
set_max_delay $output_window -from [get_clocks CLK] -to [get_ports {RUN RUNB}]
set_max_delay $output_window -from [get_ports EN] -to [get_ports {PG PGB}]
set_max_delay $output_window -from [get_ports ENB] -to [get_ports PGB]

# cut EN and ENB from the flops
# EN clears every flop asynchronously, and EN or ENB low clears channel B's. Each two-flop
# synchroniser takes its release on CLK. TICK stays still until RUN has risen two CLK edges after
# EN, and channel B's vote, held clear at every TICK while RUNB is low, first counts two CLK edges
# after ENB, so no recovery or removal check applies.
set_false_path -from [get_ports {EN ENB}] -to [all_registers]
