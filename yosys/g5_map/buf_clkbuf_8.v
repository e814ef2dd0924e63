// G5 techmap: the generic buffer (from insbuf, on a design input passed on to an output) onto clkbuf_8.
module \$_BUF_ (input A, output Y);
  sky130_fd_sc_hd__clkbuf_8 _TECHMAP_REPLACE_ (.A(A), .X(Y));
endmodule
