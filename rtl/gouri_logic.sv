module gouri_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [62:0] T,
    output logic [3:0]  S,
    output logic        FAST
);
    localparam int unsigned N_FAST = 128;
    localparam int unsigned COUNT_BITS = $clog2(N_FAST);

    logic [62:0] t_next;
    logic [COUNT_BITS-1:0] count;

    // The decoder sits ahead of the register, so T leaves straight from flip-flops on
    // one clock edge and no decoder hazard reaches the cells at the major carry.
    always_comb begin
        for (int i = 0; i < 63; i++) begin
            t_next[i] = (D[9:4] > 6'(i));
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            T <= '0;
            S <= '0;
        end else begin
            T <= t_next;
            S <= D[3:0];
        end
    end

    // FAST falls on the N_FAST-th edge after reset and the counter then holds.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count <= '0;
            FAST  <= 1'b1;
        end else if (FAST) begin
            if (count == COUNT_BITS'(N_FAST - 1))
                FAST <= 1'b0;
            else
                count <= count + 1'b1;
        end
    end
endmodule
