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
    output idle_out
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
        .IDLE(idle_out)
    );

endmodule
