// The macro as a digital top level places it

module kird_bb_top (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vss,
`endif
    input  bus_h,
    input  bus_l,
    input  reference,
    input  pwr_down,
    input  [2:0] rate,
    output idle_out,
    output gap_out
);

    kird detector (
`ifdef USE_POWER_PINS
        .VDD(vdd),
        .VSS(vss),
`endif
        .CANH(bus_h),
        .CANL(bus_l),
        .VREF(reference),
        .PD(pwr_down),
        .GAP(rate),
        .IDLE(idle_out),
        .BUSIDLE(gap_out)
    );

endmodule
