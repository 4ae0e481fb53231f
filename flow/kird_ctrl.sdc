# kird_ctrl: combinational, timed against a virtual clock

set period 10.0
set budget 5.0
set io_delay [expr {($period - $budget) / 2}]

create_clock -name virtual -period $period

set_input_delay $io_delay -clock virtual [all_inputs]
set_output_delay $io_delay -clock virtual [all_outputs]

# Input edges
# done and idle_raw come from small inverters in kird_pwr and kird_dec, expired
# from the comparator of kird_gap, and PD and GAP from outside the macro.
set_input_transition 0.4 [all_inputs]

# Output loads, in pF
# en_n drives the header gate and its wire, idle and busidle their pins (an inv_4
# input and 50 fF each), en the enable gates in kird_dec and its wire. run drives
# the reset gate, an inverter and about 150 um of wire in kird_gap, and each sel
# the gate switches of its mirror units.
set_load 0.22 [get_ports en_n]
set_load 0.06 [get_ports idle]
set_load 0.04 [get_ports en]
set_load 0.03 [get_ports run]
set_load 0.02 [get_ports sel*]
set_load 0.06 [get_ports busidle]

# The flow sizes drivers only against slew and capacitance limits, and the
# library's 1.5 ns left minimum cells on en and idle. A 0.5 ns limit at the
# slow corner sizes each output for its load.
set_max_transition 0.5 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
