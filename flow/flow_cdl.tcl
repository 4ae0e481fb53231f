# Routed kird_ctrl as a SPICE subcircuit of kit cells

read_db $::env(FLOW_RESULTS)/6_final.odb

# Cells that the flow inserted after the power grid have no supply pins connected yet
global_connect

write_cdl -masters $::env(KIT_SPICE) $::env(OUT)
