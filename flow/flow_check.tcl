# Routed kird_ctrl: slack at the slow and fast corners, then the antenna check

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set platform $::env(FLOW_HOME)/platforms/sky130hd

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc flow/kird_ctrl.sdc

# Parasitics of the routed wires
source $platform/setRC.tcl
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3
    puts "== hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}

puts "== paths"
report_checks -path_delay min_max -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "== antennas"
check_antennas
