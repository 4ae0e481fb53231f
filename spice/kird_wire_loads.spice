* KIRD estimated wire loads on the nets between blocks, for runs on the unassembled macro

* Estimated at 0.1 fF/um of metal 1 or 2 over field on a floorplan of about 300 um x 200 um.
* They are plain capacitors, which the kit has no device for, so they stay outside kird, whose
* subcircuit LVS compares; rig.spice instantiates them beside the macro on its inner nets.
* Nets that run only between drawn blocks (taph, tapl, outp, outn, vhys) carry none, because
* each block's extraction holds its own wiring on them.
.subckt kird_wire_loads vref_sw vbp idle_raw done en en_n vdda vss
cw_vref_sw vref_sw vss 20f
cw_vbp vbp vss 30f
cw_idle_raw idle_raw vss 10f
cw_done done vss 10f
cw_en en vss 20f
cw_en_n en_n vss 20f
cw_vdda vdda vss 40f
.ends kird_wire_loads
