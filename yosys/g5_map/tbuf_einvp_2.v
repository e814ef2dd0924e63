// G5 techmap: the generic three-state buffer, Y = E ? A : z, onto einvp_2 (Z = !A while TE is
// high, high impedance while low) after a generic inverter, which the library's inverter then
// maps (an inverter of the design in front of it cancels against it first).
module \$_TBUF_ (input A, input E, output Y);
  wire n;
  \$_NOT_ inv (.A(A), .Y(n));
  sky130_fd_sc_hd__einvp_2 _TECHMAP_REPLACE_ (.A(n), .TE(E), .Z(Y));
endmodule
