// KIRD, CAN bus idle detector: black box for placement in a digital flow

(* blackbox *)
module kird (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  CANH,  // analog, CAN bus high line
    input  CANL,  // analog, CAN bus low line
    input  VREF,  // analog, 1.2 V reference
    input  PD,
    output IDLE
);
endmodule
