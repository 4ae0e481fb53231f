* The cells of bench trip
* kird_att, extracted by Magic
.subckt kird_att canh canl vref_sw vhys taph tapl vss
.ends
* kird_pre, extracted by Magic
.subckt kird_pre vdda vss vbp inp inn outp outn
.ends
* kird_dec, extracted by Magic
.subckt kird_dec vdda vss vref_sw vbp en en_n inp inn vhys out
.ends
* kird_bias
.subckt kird_bias vdda vss vbp
.ends
