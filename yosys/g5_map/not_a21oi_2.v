// G5 techmap: the generic inverter onto a21oi_2, A2 tied high and B1 tied low: !((A1&1)|0).
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(1'b1), .B1(1'b0), .Y(Y));
endmodule
