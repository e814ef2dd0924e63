// G5 design (the specification, section 5.5) for a written library whose only logic cell is a
// buffer (clkbuf_8 alone): two inputs passed on unchanged, a buffer each once insbuf places them.
module g5_wires (input [1:0] a, output [1:0] y);
  assign y = a;
endmodule
