// G5 techmap: the generic inverter onto mux2i_1, S and A1 tied low: !(0 ? 0 : A0).
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__mux2i_1 _TECHMAP_REPLACE_ (.A0(A), .A1(1'b0), .S(1'b0), .Y(Y));
endmodule
