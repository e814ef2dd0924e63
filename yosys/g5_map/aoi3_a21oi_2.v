// G5 techmap: the generic AOI3, Y = !((A&B)|C), onto a21oi_2, every pin a design signal.
module \$_AOI3_ (input A, input B, input C, output Y);
  sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule
