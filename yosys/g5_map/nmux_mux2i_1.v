// G5 techmap: the generic NMUX, Y = !(S ? B : A), onto mux2i_1, every pin a design signal.
module \$_NMUX_ (input A, input B, input S, output Y);
  sky130_fd_sc_hd__mux2i_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule
