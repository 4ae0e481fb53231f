// Power-down gating, combinational: IDLE passes only when powered up and awake

module kird_ctrl (
    input  logic pd,
    input  logic done,
    input  logic idle_raw,
    output logic en,
    output logic en_n,
    output logic idle
);

    assign en   = ~pd;
    assign en_n = pd;
    assign idle = idle_raw & done & ~pd;

endmodule
