// gouri_logic: GOURI's input register with its thermometer and tree decoders.
//
// D[9:4] selects how many of the 63 unary current cells sink from SUM:
// T[i] = (D[9:4] > i), i = 0..62 (thermometer, cell i driven by T[i]).
// D[3:0] selects the string tap through the 16:1 tree multiplexer: S = D[3:0].
//
// The decoders sit ahead of the register, so T and S leave straight from
// flip-flops that share one clock edge: no decoding logic follows the
// register, and no decoder hazard reaches the cells at a major carry
// (code 511 to 512 must keep T[30:0] at 1 throughout).
// RST_N (active low, asynchronous) clears the register to code 0.
module gouri_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [62:0] T,
    output logic [3:0]  S
);
    logic [62:0] t_next;

    // Thermometer decoder: one compare a cell.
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
            S <= D[3:0];   // tree decode is done by the binary-weighted mux itself
        end
    end
endmodule
