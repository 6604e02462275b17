// gouri_cosim: gouri_logic wrapped for ngspice's d_cosim (built by vlnggen).
//
// vlnggen lists a top's ports in the order of Verilator's class header,
// which groups them by width, and its shim reads each port with a 32-bit
// shift, so every port here is one 32-bit word, declared in the order in
// which the d_cosim instance lists its bits (most significant bit first):
//   in_w    = {19'b0, PRESET, RST_N, CLK, D[9:0]}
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
    logic [62:0] t_preset;
    logic [3:0]  s_preset;
    logic        fast_counted;
    logic        fast_preset;
    logic        fast;

    gouri_logic u_logic (
        .CLK   (in_w[10]),
        .RST_N (in_w[11]),
        .D     (in_w[9:0]),
        .T     (t),
        .S     (s),
        .FAST  (fast_counted)
    );

    // Benches that start from an operating point set PRESET, so FAST falls on the
    // first edge after reset. This copy's T and S are left unused.
    gouri_logic #(.COUNT_START(127)) u_preset (
        .CLK   (in_w[10]),
        .RST_N (in_w[11]),
        .D     (in_w[9:0]),
        .T     (t_preset),
        .S     (s_preset),
        .FAST  (fast_preset)
    );

    assign fast = in_w[12] ? fast_preset : fast_counted;

    assign out_t0 = t[31:0];
    assign out_t1 = {1'b0, t[62:32]};
    // d_cosim holds every output low until its first time step, so FAST leaves
    // inverted and the operating point sees the fast mode that reset sets.
    assign out_s  = {27'b0, ~fast, s};

    // in_w[31:13] are tied low by the bench and unused here.
    logic unused;
    assign unused = ^{in_w[31:13], t_preset, s_preset};
endmodule
