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
    input  [2:0] GAP,  // static, bit rate of the bus-idle timeout; 0, 6 and 7 turn it off
    output IDLE,
    output BUSIDLE
);
endmodule
