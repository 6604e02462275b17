module gouri_logic_tb;
    localparam int RANDOM_CODES = 20000;
    localparam logic [31:0] RANDOM_SEED = 32'h2545_f491;
    localparam int N_FAST = 128;

    logic        clk;
    logic        rst_n;
    logic [9:0]  d;
    logic [62:0] t;
    logic [3:0]  s;
    logic        fast;

    int unsigned failures;
    int unsigned checks;
    logic [9:0]  expected_code;
    int unsigned edges_after_reset;
    int          fall_edge;
    logic [31:0] random_state;

    gouri_logic dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .D     (d),
        .T     (t),
        .S     (s),
        .FAST  (fast)
    );

    // reference model
    function automatic logic [62:0] thermometer(input logic [9:0] code);
        int cells;
        cells = int'(code) / 16;
        return 63'((64'd1 << cells) - 64'd1);
    endfunction

    function automatic logic [3:0] tap(input logic [9:0] code);
        return 4'(int'(code) % 16);
    endfunction

    function automatic logic [31:0] xorshift(input logic [31:0] x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    // every output bit against the model, unknown bits included
    task automatic check(input string step);
        logic [62:0] t_expected;
        logic [3:0]  s_expected;
        logic        fast_expected;
        t_expected = thermometer(expected_code);
        s_expected = tap(expected_code);
        fast_expected = edges_after_reset < N_FAST;
        checks++;
        if (t !== t_expected || s !== s_expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch (%s) at code %0d: T %h S %h, expected T %h S %h",
                         step, expected_code, t, s, t_expected, s_expected);
        end
        if (fast !== fast_expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch (%s) %0d edges after reset: FAST %b, expected %b",
                         step, edges_after_reset, fast, fast_expected);
        end
    endtask

    task automatic count_edge();
        if (rst_n === 1'b1 && edges_after_reset < N_FAST)
            edges_after_reset++;
    endtask

    // D changes while the clock is low, and the outputs must hold until the edge
    task automatic clock_in(input logic [9:0] code);
        d = code;
        #2;
        check("before edge");
        clk = 1'b1;
        #1;
        if (rst_n === 1'b1)
            expected_code = code;
        count_edge();
        check("after edge");
        #2;
        clk = 1'b0;
    endtask

    task automatic assert_reset();
        #1;
        rst_n = 1'b0;
        expected_code = '0;
        edges_after_reset = 0;
        #1;
        check("reset asserted");
    endtask

    task automatic release_reset();
        #1;
        rst_n = 1'b1;
        #1;
        check("reset released");
    endtask

    // the edge after reset on which FAST fell, or -1
    task automatic count_to_fall(input int edges);
        fall_edge = -1;
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            clock_in(10'(edge_index));
            if (fall_edge < 0 && fast === 1'b0)
                fall_edge = edge_index;
        end
    endtask

    task automatic check_fall(input string step);
        checks++;
        if (fall_edge != N_FAST) begin
            failures++;
            $display("count (%s): FAST fell on edge %0d, expected %0d",
                     step, fall_edge, N_FAST);
        end
    endtask

    initial begin
        failures = 0;
        checks = 0;
        clk = 1'b0;
        rst_n = 1'b1;
        d = '0;
        expected_code = '0;
        edges_after_reset = 0;

        // power-up reset
        #1;
        assert_reset();
        clock_in(10'd1023);
        release_reset();

        // the whole count, then FAST stays low
        count_to_fall(N_FAST + 200);
        check_fall("after power-up");

        // a reset in the middle of the count restarts it
        assert_reset();
        release_reset();
        count_to_fall(N_FAST / 2);
        assert_reset();
        clock_in(10'd300);
        release_reset();
        count_to_fall(N_FAST + 20);
        check_fall("reset in the middle of the count");

        // a reset after the count enters the fast mode again
        assert_reset();
        release_reset();

        // every code, up and then down
        for (int code = 0; code < 1024; code++)
            clock_in(10'(code));
        for (int code = 1023; code >= 0; code--)
            clock_in(10'(code));

        // each carry 16j-1 to 16j and back
        for (int j = 1; j < 64; j++) begin
            clock_in(10'(16 * j - 1));
            clock_in(10'(16 * j));
            clock_in(10'(16 * j - 1));
        end

        // major carry and full scale, both ways
        clock_in(10'd511);
        clock_in(10'd512);
        clock_in(10'd511);
        clock_in(10'd0);
        clock_in(10'd1023);
        clock_in(10'd0);

        // reset in mid-stream, held over edges, released between edges
        clock_in(10'd1023);
        assert_reset();
        clock_in(10'd700);
        clock_in(10'd1023);
        release_reset();
        clock_in(10'd700);

        // reset asserted while the clock is high
        d = 10'd1023;
        #2;
        clk = 1'b1;
        expected_code = d;
        #1;
        count_edge();
        check("after edge");
        rst_n = 1'b0;
        expected_code = '0;
        edges_after_reset = 0;
        #1;
        check("reset asserted");
        #1;
        clk = 1'b0;
        release_reset();
        clock_in(10'd1023);

        // seeded random codes, with a reset pulse about once in 256 codes
        random_state = RANDOM_SEED;
        for (int n = 0; n < RANDOM_CODES; n++) begin
            random_state = xorshift(random_state);
            if (random_state[31:24] == 8'd0) begin
                assert_reset();
                release_reset();
            end
            clock_in(random_state[9:0]);
        end

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
