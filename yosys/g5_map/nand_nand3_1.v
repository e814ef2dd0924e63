// G5 techmap: the generic NAND onto nand3_1, A tied high (B and C carry the inputs).
module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(1'b1), .B(A), .C(B), .Y(Y));
endmodule
