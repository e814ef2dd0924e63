// G5 techmap: the generic XOR onto xor2_1, both pins design signals.
module \$_XOR_ (input A, input B, output Y);
  sky130_fd_sc_hd__xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
