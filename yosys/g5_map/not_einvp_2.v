// G5 techmap: the generic inverter onto einvp_2, TE tied high (always driving): Z = !A.
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__einvp_2 _TECHMAP_REPLACE_ (.A(A), .TE(1'b1), .Z(Y));
endmodule
