// G5 techmap: the generic inverter onto nand3_1, B and C tied high (A carries the input).
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .C(1'b1), .Y(Y));
endmodule
