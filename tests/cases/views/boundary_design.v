// Test case: every HASP cell instantiated in a small design, with logic of its own under OWN_LOGIC
module boundary_design (
    input a_h,
    input b,
    input c,
    input iso,
    output y_h,
    output z
);
    wire a, core, low, high;

    hs_lsdn_2 down (.A(a_h), .Y(a));
    hs_inv_1 invert (.A(a), .Y(core));
    hs_isolo_1 clamp_low (.A(core), .ISO(iso), .Y(low));
    hs_isohi_1 clamp_high (.A(b), .ISO(iso), .Y(high));
    hs_lsup_1 up (.A(low), .Y(y_h));

    // Yosys removes an instance that drives nothing unless it is kept
    (* keep *) hs_tap tap ();
    (* keep *) hs_fill_1 fill_1 ();
    (* keep *) hs_fill_2 fill_2 ();
    (* keep *) hs_fill_4 fill_4 ();

`ifdef OWN_LOGIC
    assign z = (high & ~c) | (a ^ b);
`else
    assign z = high;
`endif
endmodule
