// gouri_cosim: gouri_logic wrapped for ngspice's d_cosim (built by vlnggen).
//
// vlnggen lists a top's ports in the order of Verilator's class header,
// which groups them by width, and its shim reads each port with a 32-bit
// shift, so every port here is one 32-bit word, declared in the order in
// which the d_cosim instance lists its bits (most significant bit first):
//   in_w    = {20'b0, RST_N, CLK, D[9:0]}
//   out_t0  = T[31:0]
//   out_t1  = {1'b0, T[62:32]}
//   out_s   = {27'b0, FAST_N, S[3:0]}
module gouri_cosim (
    input  logic [31:0] in_w,
    output logic [31:0] out_t0,
    output logic [31:0] out_t1,
    output logic [31:0] out_s
);
    logic [62:0] t;
    logic [3:0]  s;
    logic        fast;

    gouri_logic u_logic (
        .CLK   (in_w[10]),
        .RST_N (in_w[11]),
        .D     (in_w[9:0]),
        .T     (t),
        .S     (s),
        .FAST  (fast)
    );

    assign out_t0 = t[31:0];
    assign out_t1 = {1'b0, t[62:32]};
    // d_cosim holds every output low until its first time step, so FAST leaves
    // inverted and the operating point sees the fast mode that reset sets.
    assign out_s  = {27'b0, ~fast, s};

    // in_w[31:12] are tied low by the bench and unused here.
    logic unused;
    assign unused = ^in_w[31:12];
endmodule
