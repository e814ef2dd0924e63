// G5 techmap: the generic NAND onto o22ai_1, A2 and B2 tied low: !((A1|0)&(B1|0)).
module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__o22ai_1 _TECHMAP_REPLACE_ (.A1(A), .A2(1'b0), .B1(B), .B2(1'b0), .Y(Y));
endmodule
