module gouri_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [62:0] T,
    output logic [3:0]  S
);
    logic [62:0] t_next;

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
endmodule
