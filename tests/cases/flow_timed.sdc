###############################################################################
# Created by write_sdc
###############################################################################
current_design controller
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name CLK -period 30517.5781 [get_ports {CLK}]
set_clock_uncertainty 0.1000 CLK
set_propagated_clock [get_clocks {CLK}]
create_clock -name TICK -period 30517.5781 [get_ports {TICK}]
set_clock_uncertainty 0.1000 TICK
set_propagated_clock [get_clocks {TICK}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {CLK}]\
 -group [get_clocks {TICK}]
set_input_delay 15258.7891 -clock [get_clocks {TICK}] -min -add_delay [get_ports {DEC}]
set_input_delay 30514.8770 -clock [get_clocks {TICK}] -max -add_delay [get_ports {DEC}]
set_max_delay\
    -from [get_clocks {CLK}]\
    -to [get_ports {RUN}] 100.0000
set_max_delay\
    -from [get_clocks {TICK}]\
    -to [list [get_ports {HYS}]\
           [get_ports {PG}]] 100.0000
set_max_delay\
    -from [get_ports {EN}]\
    -to [get_ports {PG}] 100.0000
set_false_path\
    -from [get_ports {EN}]\
    -to [list [get_cells {HYS$_DFFE_PN0P_}]\
           [get_cells {RUN$_DFF_PN0_}]\
           [get_cells {disagree_count[0]$_DFF_PN0_}]\
           [get_cells {disagree_count[1]$_DFF_PN0_}]\
           [get_cells {enable_meta$_DFF_PN0_}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0120 [get_ports {HYS}]
set_load -pin_load 0.0200 [get_ports {PG}]
set_load -pin_load 0.0080 [get_ports {RUN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CLK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {DEC}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {TICK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
