// G5 techmap: the generic inverter onto xor2_1, B tied high: A^1.
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .X(Y));
endmodule
