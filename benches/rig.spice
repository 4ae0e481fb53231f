* KIRD bench fixture: reference, PD drive, the macro and its IDLE load

vvref vref_source 0 {vref}
rvref vref_source vref 100
rpd pd_drive pd 1k

xkird canh canl vref pd idle vdd 0 kird

* IDLE load on a supply of its own, so that its current stays out of the macro's
vvload vdd_load 0 {vdd}
xload idle 0 0 vdd_load vdd_load idle_n sky130_fd_sc_hd__inv_4
cload idle 0 50f
