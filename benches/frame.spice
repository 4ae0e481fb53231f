KIRD BUSIDLE over a stuffed CAN frame and the gap after it, counted by measure.py
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 rate=1e6
.param gap={rate > 5e5 ? 1 : 5} tbit={1/rate} tedge=20n

vvdd vdd 0 {vdd}
vpd pd_drive 0 0

* Standard data frame, identifier 0x1D2, two data bytes 0xFF, with its stuff bits (1 recessive):
*   00011101001000001010111110111110111110111110111110101111
* Five recessive runs of 5 bits in the data field, and the last four CRC bits with the CRC
* delimiter make a sixth. The bus is idle for 3 bits before the start of frame. After the frame
* come the delimiter, the ACK slot (dominant), 20 recessive bits (ACK delimiter, end of frame,
* intermission and idle) and the next start of frame. tests/test_frame.py checks the edges
* below against this bit string.
vdrive drive 0 pwl(0 0
+ {3*tbit} 0 {3*tbit+tedge} 2  {6*tbit} 2 {6*tbit+tedge} 0  {9*tbit} 0 {9*tbit+tedge} 2
+ {10*tbit} 2 {10*tbit+tedge} 0  {11*tbit} 0 {11*tbit+tedge} 2  {13*tbit} 2 {13*tbit+tedge} 0
+ {14*tbit} 0 {14*tbit+tedge} 2  {19*tbit} 2 {19*tbit+tedge} 0  {20*tbit} 0 {20*tbit+tedge} 2
+ {21*tbit} 2 {21*tbit+tedge} 0  {22*tbit} 0 {22*tbit+tedge} 2  {23*tbit} 2 {23*tbit+tedge} 0
+ {28*tbit} 0 {28*tbit+tedge} 2  {29*tbit} 2 {29*tbit+tedge} 0  {34*tbit} 0 {34*tbit+tedge} 2
+ {35*tbit} 2 {35*tbit+tedge} 0  {40*tbit} 0 {40*tbit+tedge} 2  {41*tbit} 2 {41*tbit+tedge} 0
+ {46*tbit} 0 {46*tbit+tedge} 2  {47*tbit} 2 {47*tbit+tedge} 0  {52*tbit} 0 {52*tbit+tedge} 2
+ {53*tbit} 2 {53*tbit+tedge} 0  {54*tbit} 0 {54*tbit+tedge} 2  {55*tbit} 2 {55*tbit+tedge} 0
+ {60*tbit} 0 {60*tbit+tedge} 2  {61*tbit} 2 {61*tbit+tedge} 0  {81*tbit} 0 {81*tbit+tedge} 2
+ {82*tbit} 2 {82*tbit+tedge} 0)

.tran {0.01/rate} {83/rate} 0 {0.1/rate}

.control
save v(busidle) v(idle) v(vdd) v(drive)
run
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(drive) v(busidle) v(idle) supply
.endc
.end
