* KIRD bench fixture: reference, PD and GAP drives, the macro and its IDLE and BUSIDLE loads

vvref vref_source 0 {vref}
rvref vref_source vref 100
rpd pd_drive pd 1k

* GAP[2:0] from the deck's gap (0 to 7), static levels through 1 kOhm each, as PD
vgap2 gap2_drive 0 {vdd*floor(gap/4)}
vgap1 gap1_drive 0 {vdd*(floor(gap/2) - 2*floor(gap/4))}
vgap0 gap0_drive 0 {vdd*(gap - 2*floor(gap/2))}
rgap2 gap2_drive gap2 1k
rgap1 gap1_drive gap1 1k
rgap0 gap0_drive gap0 1k

xkird canh canl vref pd gap2 gap1 gap0 idle busidle vdd 0 kird

* IDLE and BUSIDLE loads on a supply of their own, so that their current stays out of the macro's
vvload vdd_load 0 {vdd}
xload idle 0 0 vdd_load vdd_load idle_n sky130_fd_sc_hd__inv_4
cload idle 0 50f
xload_busidle busidle 0 0 vdd_load vdd_load busidle_n sky130_fd_sc_hd__inv_4
cload_busidle busidle 0 50f
