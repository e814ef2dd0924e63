// G5 techmap: the generic inverter onto o22ai_1, A2 tied low and B1, B2 tied high: !((A1|0)&(1|1)).
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__o22ai_1 _TECHMAP_REPLACE_ (.A1(A), .A2(1'b0), .B1(1'b1), .B2(1'b1), .Y(Y));
endmodule
