# kird_ctrl pins, fixed where layout/kird.tcl draws its wires to them

# Bottom, met2
place_pin -pin_name en_n -layer met2 -location {25.07 0.242} -force_to_die_boundary
place_pin -pin_name done -layer met2 -location {25.99 0.242} -force_to_die_boundary

# Top, met2
place_pin -pin_name idle_raw -layer met2 -location {25.07 49.757} -force_to_die_boundary
place_pin -pin_name {gap[0]} -layer met2 -location {35.19 49.757} -force_to_die_boundary
place_pin -pin_name {gap[1]} -layer met2 -location {37.03 49.757} -force_to_die_boundary
place_pin -pin_name {gap[2]} -layer met2 -location {38.87 49.757} -force_to_die_boundary

# Left, met3
place_pin -pin_name pd -layer met3 -location {0.4 23.46} -force_to_die_boundary
place_pin -pin_name en -layer met3 -location {0.4 24.82} -force_to_die_boundary

# Right, met3
place_pin -pin_name run -layer met3 -location {49.6 5.78} -force_to_die_boundary
place_pin -pin_name {sel[4]} -layer met3 -location {49.6 7.82} -force_to_die_boundary
place_pin -pin_name {sel[3]} -layer met3 -location {49.6 9.86} -force_to_die_boundary
place_pin -pin_name {sel[2]} -layer met3 -location {49.6 11.9} -force_to_die_boundary
place_pin -pin_name {sel[1]} -layer met3 -location {49.6 13.94} -force_to_die_boundary
place_pin -pin_name {sel[0]} -layer met3 -location {49.6 15.98} -force_to_die_boundary
place_pin -pin_name expired -layer met3 -location {49.6 18.02} -force_to_die_boundary
place_pin -pin_name idle -layer met3 -location {49.6 23.46} -force_to_die_boundary
place_pin -pin_name busidle -layer met3 -location {49.6 27.54} -force_to_die_boundary
