// G5 design (the specification, section 5.5) for a written library whose cells make an XOR and
// an inverter but no NAND (xor2_1 alone): the parity of eight inputs, one inverted XOR, and
// `thru`, an input passed on unchanged (a buffer once insbuf places one).
module g5_parity (input [3:0] a, input [3:0] b, output p, output q, output thru);
  assign p    = ^{a, b};
  assign q    = ~(a[0] ^ b[3]);
  assign thru = a[1];
endmodule
