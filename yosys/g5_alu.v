// G5 design (the specification, section 5.5): a 4-bit ALU slice that Yosys maps onto a written
// library holding a NAND and an inverter (a cell of its own or one with tied inputs); the mapped
// netlist is then proven equal to this design. op selects the result: 00 the or-and
// (a|b)&{b[2:0],ci}, 01 the and-or (a&b)|ci, 10 the xor a^b, 11 the sum a+b+ci. The adder's
// carries and the and-or give ABC uses for an AOI3, the or-and for an OAI4, the adder and the xor
// for an XOR, the selection for an NMUX; `thru` passes op[1] on unchanged, a buffer once insbuf
// places one.
module g5_alu (input [3:0] a, input [3:0] b, input ci, input [1:0] op,
               output [3:0] y, output co, output thru);
  wire [4:0] sum = a + b + ci;
  wire [3:0] x   = a ^ b;
  wire [3:0] ao  = (a & b) | {4{ci}};
  wire [3:0] oa  = (a | b) & {b[2:0], ci};
  assign y    = op[1] ? (op[0] ? sum[3:0] : x) : (op[0] ? ao : oa);
  assign co   = sum[4];
  assign thru = op[1];
endmodule
