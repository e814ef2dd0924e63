// G5 design (the specification, section 5.5): a small combinational design that Yosys maps
// onto each written library; the mapped netlist is then proven equal to this design.
module g5_adder4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  assign {co, s} = a + b + ci;
endmodule
