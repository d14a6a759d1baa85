// A small mixed-voltage block that uses every logic cell of the library. Two 3.3 V inputs come
// in through hs_lsdn_2, a 1.2 V core works on them and on three 1.2 V inputs, and two results
// leave as 3.3 V outputs through hs_lsup_1 and hs_lsup_4 after isolation under iso (one clamped low
// by hs_isolo_1, one high by hs_isohi_1). The boundary cells are instantiated; the core is RTL.

module hs_block (
    input  wire [1:0] a_h,
    input  wire [1:0] b,
    input  wire       iso,
    output wire [1:0] y,
    output wire [1:0] y_h
);
    wire [1:0] a;
    wire [1:0] core;
    wire [1:0] clamped;

    // 3.3 V inputs
    hs_lsdn_2 down0 (.A(a_h[0]), .Y(a[0]));
    hs_lsdn_2 down1 (.A(a_h[1]), .Y(a[1]));

    // 1.2 V core
    assign core[0] = ~a[0];
    assign core[1] = ~b[0];
    assign y[0] = ~a[1];
    assign y[1] = ~b[1];

    // Isolation while the core's sources are switched off
    hs_isolo_1 clamp_low (.A(core[0]), .ISO(iso), .Y(clamped[0]));
    hs_isohi_1 clamp_high (.A(core[1]), .ISO(iso), .Y(clamped[1]));

    // 3.3 V outputs
    hs_lsup_1 up0 (.A(clamped[0]), .Y(y_h[0]));
    hs_lsup_4 up1 (.A(clamped[1]), .Y(y_h[1]));
endmodule
