// Runs in Icarus only, because a two-state simulator never shows the unknown
// outputs that this bench counts.
module gouri_logic_reset_tb;
    logic        clk;
    logic        rst_n;
    logic [9:0]  d;
    logic [62:0] t;
    logic [3:0]  s;
    logic        fast;

    int unsigned unknown_outputs;
    int unsigned failures;

    gouri_logic dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .D     (d),
        .T     (t),
        .S     (s),
        .FAST  (fast)
    );

    // every output bit known, at code 0 and in the fast mode
    task automatic check_cleared(input string step);
        int unknown;
        unknown = 0;
        for (int i = 0; i < 63; i++)
            if ($isunknown(t[i]))
                unknown++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(s[i]))
                unknown++;
        if ($isunknown(fast))
            unknown++;
        unknown_outputs += unknown;
        if (unknown != 0 || t !== '0 || s !== '0 || fast !== 1'b1) begin
            failures++;
            $display("not cleared (%s): T %b S %b FAST %b", step, t, s, fast);
        end
    endtask

    initial begin
        unknown_outputs = 0;
        failures = 0;

        // power-up with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        d = 'x;
        #5;
        rst_n = 1'b0;
        #1;
        check_cleared("power-up");

        // edges under reset with D unknown or floating
        clk = 1'b0;
        #2;
        clk = 1'b1;
        #1;
        check_cleared("edge, D unknown");
        d = 'z;
        clk = 1'b0;
        #2;
        clk = 1'b1;
        #1;
        check_cleared("edge, D floating");
        d = 10'd1023;
        clk = 1'b0;
        #2;
        clk = 1'b1;
        #1;
        check_cleared("edge, D 1023");

        // release between edges
        clk = 1'b0;
        d = 'x;
        #1;
        rst_n = 1'b1;
        #1;
        check_cleared("released");

        // reset from full scale with the clock high
        d = 10'd1023;
        #1;
        clk = 1'b1;
        #1;
        d = 'x;
        rst_n = 1'b0;
        #1;
        check_cleared("from 1023, clock high");

        // reset from an unknown code loaded by an edge
        clk = 1'b0;
        #1;
        rst_n = 1'b1;
        #1;
        clk = 1'b1;
        #1;
        rst_n = 1'b0;
        #1;
        check_cleared("from an unknown code");

        // reset after the clock goes from 0 to unknown, which loads D
        clk = 1'b0;
        #1;
        rst_n = 1'b1;
        #1;
        clk = 1'bx;
        #1;
        rst_n = 1'b0;
        #1;
        check_cleared("clock unknown");

        // the count after reset does not depend on D, so FAST stays known with D
        // unknown and falls on the 128th edge
        clk = 1'b0;
        d = 'x;
        #1;
        rst_n = 1'b1;
        for (int edge_index = 1; edge_index <= 130; edge_index++) begin
            #1;
            clk = 1'b1;
            #1;
            clk = 1'b0;
            if ($isunknown(fast)) begin
                unknown_outputs++;
                failures++;
                $display("FAST unknown on edge %0d", edge_index);
            end else if (fast !== (edge_index < 128)) begin
                failures++;
                $display("FAST %b on edge %0d", fast, edge_index);
            end
        end
        rst_n = 1'b0;
        #1;
        check_cleared("reset after the count");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
