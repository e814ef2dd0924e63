// G5 techmap: the generic NAND onto mux2i_1, A0 tied low: !(A ? B : 0).
module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__mux2i_1 _TECHMAP_REPLACE_ (.A0(1'b0), .A1(B), .S(A), .Y(Y));
endmodule
