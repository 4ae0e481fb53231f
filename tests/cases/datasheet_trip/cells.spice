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
* kird_bias, extracted by Magic
.subckt kird_bias vdda vss vbp
.ends
* kird_pwr, extracted by Magic
.subckt kird_pwr vdd vdda vss vref vref_sw vbp en en_n done
.ends
* kird_gap, extracted by Magic
.subckt kird_gap vdda vss vref_sw vbp run sel[4] sel[3] sel[2] sel[1] sel[0] en en_n expired
.ends
