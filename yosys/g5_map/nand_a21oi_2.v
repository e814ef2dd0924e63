// G5 techmap: the generic NAND onto a21oi_2, B1 tied low: !((A1&A2)|0).
module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(1'b0), .Y(Y));
endmodule
