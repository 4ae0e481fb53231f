// Self-checking testbench of kird_ctrl, for the RTL and for the routed netlist
`timescale 1ns / 1ps

module ctrl_tb;

    logic pd, done, idle_raw, expired;
    logic [2:0] gap;
    wire en, en_n, idle, run, busidle;
    wire [4:0] sel;
    int failures = 0;
    int unknown_outputs = 0;

    kird_ctrl dut (
        .pd(pd),
        .done(done),
        .idle_raw(idle_raw),
        .gap(gap),
        .expired(expired),
        .en(en),
        .en_n(en_n),
        .idle(idle),
        .run(run),
        .sel(sel),
        .busidle(busidle)
    );

    // Reference model
    function automatic logic rate_selected(input logic [2:0] gap);
        return gap >= 3'd1 && gap <= 3'd5;
    endfunction

    function automatic logic [4:0] thermometer(input logic [2:0] gap);
        if (!rate_selected(gap))
            return 5'b00000;
        return 5'b11111 << (gap - 3'd1);
    endfunction

    function automatic logic idle_model();
        return idle_raw && done && !pd;
    endfunction

    task automatic compare(input string name, input logic [4:0] actual, input logic [4:0] wanted);
        if (actual !== wanted) begin
            failures++;
            $display("FAIL %0d ns: %s = %0b, expected %0b (pd %b, done %b, idle_raw %b, gap %0d, expired %b)",
                     $time, name, actual, wanted, pd, done, idle_raw, gap, expired);
        end
    endtask

    task automatic compare_all();
        compare("en", en, !pd);
        compare("en_n", en_n, pd);
        compare("idle", idle, idle_model());
        compare("run", run, idle_model());
        compare("sel", sel, thermometer(gap));
        compare("busidle", busidle, idle_model() && expired && rate_selected(gap));
    endtask

    task automatic count_unknown(input string name, input logic [4:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s = %0b after power-down with done, idle_raw and expired unknown (gap %0d)",
                     name, value, gap);
        end
    endtask

    task automatic settle_and_compare();
        #10;
        compare_all();
    endtask

    initial begin
        // Reset: powered down from time zero, the analog inputs unknown
        pd = 1'b1;
        done = 1'bx;
        idle_raw = 1'bx;
        expired = 1'bx;
        for (int code = 0; code < 8; code++) begin
            gap = code[2:0];
            #10;
            count_unknown("en", en);
            count_unknown("en_n", en_n);
            count_unknown("idle", idle);
            count_unknown("run", run);
            count_unknown("sel", sel);
            count_unknown("busidle", busidle);
            compare("en", en, 1'b0);
            compare("en_n", en_n, 1'b1);
            compare("idle", idle, 1'b0);
            compare("run", run, 1'b0);
            compare("sel", sel, thermometer(gap));
            compare("busidle", busidle, 1'b0);
        end

        // Every input combination, then back through them in reverse
        for (int code = 0; code < 128; code++) begin
            {gap, pd, done, idle_raw, expired} = code[6:0];
            settle_and_compare();
        end
        for (int code = 127; code >= 0; code--) begin
            {gap, pd, done, idle_raw, expired} = code[6:0];
            settle_and_compare();
        end

        // Each GAP setting while timing and once expired, on seen through busidle
        {pd, done, idle_raw} = 3'b011;
        for (int code = 0; code < 8; code++) begin
            gap = code[2:0];
            expired = 1'b0;
            settle_and_compare();
            compare("run", run, 1'b1);
            compare("sel", sel, thermometer(gap));
            expired = 1'b1;
            settle_and_compare();
            compare("on", busidle, rate_selected(gap));
            if (!rate_selected(gap))
                compare("busidle with GAP off", busidle, 1'b0);
        end

        // GAP moved while busidle is high: to another rate, then to an off value
        for (int from = 1; from <= 5; from++) begin
            for (int to = 0; to < 8; to++) begin
                {pd, done, idle_raw, expired} = 4'b0111;
                gap = from[2:0];
                settle_and_compare();
                compare("busidle before the GAP change", busidle, 1'b1);
                gap = to[2:0];
                settle_and_compare();
                compare("busidle after the GAP change", busidle, rate_selected(gap));
            end
        end

        // Power-down while timing: idle, run and busidle fall with pd
        for (int code = 1; code <= 5; code++) begin
            {pd, done, idle_raw, expired} = 4'b0111;
            gap = code[2:0];
            settle_and_compare();
            compare("busidle before power-down", busidle, 1'b1);
            pd = 1'b1;
            settle_and_compare();
            compare("idle in power-down", idle, 1'b0);
            compare("run in power-down", run, 1'b0);
            compare("busidle in power-down", busidle, 1'b0);
        end

        // expired toggling while IDLE is low, both from idle_raw and from done
        gap = 3'd1;
        for (int cause = 0; cause < 3; cause++) begin
            {pd, done, idle_raw} = cause == 0 ? 3'b010 : cause == 1 ? 3'b001 : 3'b111;
            for (int toggle = 0; toggle < 4; toggle++) begin
                expired = toggle[0];
                settle_and_compare();
                compare("run while IDLE is low", run, 1'b0);
                compare("busidle while IDLE is low", busidle, 1'b0);
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
