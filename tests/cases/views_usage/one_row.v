// One row of every row cell, for the test of the README's order of LEF files
module one_row (a, a_h, iso, y, y_h);
  input a, a_h, iso;
  output y, y_h;
  wire n_a, n_clamped, n_down;

  hs_inv_1 inverter (.A(a), .Y(n_a));
  hs_isolo_1 clamp_low (.A(n_a), .ISO(iso), .Y(n_clamped));
  hs_lsup_1 up (.A(n_clamped), .Y(y_h));
  hs_lsdn_2 down (.A(a_h), .Y(n_down));
  hs_isohi_1 clamp_high (.A(n_down), .ISO(iso), .Y(y));
  hs_tap tap ();
  hs_fill_1 fill_1 ();
  hs_fill_2 fill_2 ();
  hs_fill_4 fill_4 ();
endmodule
