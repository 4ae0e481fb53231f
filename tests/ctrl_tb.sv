// Self-checking testbench of kird_ctrl, for the RTL and for the routed netlist
`timescale 1ns / 1ps

module ctrl_tb;

    logic pd, done, idle_raw;
    wire en, en_n, idle;
    int failures = 0;
    int unknown_outputs = 0;

    kird_ctrl dut (
        .pd(pd),
        .done(done),
        .idle_raw(idle_raw),
        .en(en),
        .en_n(en_n),
        .idle(idle)
    );

    // Reference model, as {en, en_n, idle}
    function automatic logic [2:0] model(input logic pd, input logic done, input logic idle_raw);
        if (pd)
            return 3'b010;
        else if (done && idle_raw)
            return 3'b101;
        else
            return 3'b100;
    endfunction

    task automatic compare(input string name, input logic actual, input logic wanted);
        if (actual !== wanted) begin
            failures++;
            $display("FAIL %s = %b, expected %b (pd %b, done %b, idle_raw %b)",
                     name, actual, wanted, pd, done, idle_raw);
        end
    endtask

    task automatic compare_all();
        logic [2:0] wanted;
        wanted = model(pd, done, idle_raw);
        compare("en", en, wanted[2]);
        compare("en_n", en_n, wanted[1]);
        compare("idle", idle, wanted[0]);
    endtask

    task automatic count_unknown(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s = %b after power-down with done and idle_raw unknown", name, value);
        end
    endtask

    initial begin
        // Reset: powered down from time zero, the other inputs unknown
        pd = 1'b1;
        done = 1'bx;
        idle_raw = 1'bx;
        #10;
        count_unknown("en", en);
        count_unknown("en_n", en_n);
        count_unknown("idle", idle);
        compare("en", en, 1'b0);
        compare("en_n", en_n, 1'b1);
        compare("idle", idle, 1'b0);

        // Every input combination, then back through them in reverse
        for (int code = 0; code < 8; code++) begin
            {pd, done, idle_raw} = code[2:0];
            #10;
            compare_all();
        end
        for (int code = 7; code >= 0; code--) begin
            {pd, done, idle_raw} = code[2:0];
            #10;
            compare_all();
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
