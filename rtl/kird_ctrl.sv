// Power-down gating and bus-idle decode of KIRD, combinational
//
// en and en_n power the analog chain, and IDLE passes idle_raw only while powered
// up and once the wake timer reports done. The GAP pins select the timeout of
// kird_gap as a thermometer code on sel, and run lets its timer charge while IDLE
// is high. BUSIDLE follows expired only while IDLE is high and GAP names a rate,
// so an off setting drops it at once, whatever expired does.

module kird_ctrl (
    input  logic       pd,
    input  logic       done,
    input  logic       idle_raw,
    input  logic [2:0] gap,
    input  logic       expired,
    output logic       en,
    output logic       en_n,
    output logic       idle,
    output logic       run,
    output logic [4:0] sel,
    output logic       busidle
);

    logic on;

    assign en   = ~pd;
    assign en_n = pd;
    assign idle = idle_raw & done & ~pd;

    // GAP decode
    assign on = gap >= 3'd1 && gap <= 3'd5;

    always_comb begin
        case (gap)
            3'd1:    sel = 5'b11111;
            3'd2:    sel = 5'b11110;
            3'd3:    sel = 5'b11100;
            3'd4:    sel = 5'b11000;
            3'd5:    sel = 5'b10000;
            default: sel = 5'b00000;
        endcase
    end

    // Bus idle
    assign run     = idle;
    assign busidle = idle & expired & on;

endmodule
