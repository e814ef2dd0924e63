// G5 proof model: the $tribuf cell that read_liberty makes of a `three_state` output (Y = A while
// EN, high impedance otherwise), written with the gate primitive bufif1, whose high impedance
// Yosys's SAT takes as an undefined value (`sat -enable_undef`). The miter then compares design
// and mapped netlist with $eqx: an output must be undefined exactly where the design's is, and
// equal where it is driven. Yosys's SAT has no model of $tribuf itself.
module \$tribuf (A, EN, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A;
  input EN;
  output [WIDTH-1:0] Y;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : b
      bufif1 g (Y[i], A[i], EN);
    end
  endgenerate
endmodule
