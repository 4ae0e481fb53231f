# kird_ctrl synthesis to sky130_fd_sc_hd (run from the repository root with yosys -c)
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/ctrl

read_liberty -lib $lib
read_slang rtl/kird_ctrl.sv

synth -flatten -top kird_ctrl
abc -liberty $lib
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Output drive
# ABC leaves en_n as a wire from pd and picks minimum-size cells for en and idle.
# en_n carries the header gate (about 0.2 pF) and idle the IDLE pin, so each
# output gets its own driver sized for that load.
insbuf -buf sky130_fd_sc_hd__buf_4 A X w:en_n
select -assert-count 1 w:en_n %ci1 t:sky130_fd_sc_hd__buf_4 %i
select -assert-count 1 w:en %ci1 t:sky130_fd_sc_hd__*inv_* %i
chtype -set sky130_fd_sc_hd__inv_2 w:en %ci1 t:sky130_fd_sc_hd__*inv_* %i
select -assert-count 1 w:idle %ci1 t:sky130_fd_sc_hd__and3b_* %i
chtype -set sky130_fd_sc_hd__and3b_2 w:idle %ci1 t:sky130_fd_sc_hd__and3b_* %i

# Checks
select -assert-none t:$*
check -assert
stat -liberty $lib

write_verilog -noattr -noexpr build/ctrl/kird_ctrl.v
