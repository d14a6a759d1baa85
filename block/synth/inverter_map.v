// Inversions onto hs_inv_1, the library's only plain logic cell until a two-input cell exists
module \$_NOT_ (input A, output Y);
    hs_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
