// G5 design (the specification, section 5.5) for a written library holding the three-state
// inverter einvp_2: four three-state outputs, each with a single driver (Verilog's gate
// primitives, so no `1'bz` literal): two inverting with an active-high enable, one buffering
// (an inverter in front of the cell) and one buffering with an active-low enable (an inverter
// on the enable too). notif0 is not used: Yosys 0.69's read_verilog reads it as notif1.
// Buses with several drivers are not part of it: Yosys's SAT has no model of their resolution.
module g5_tristate (input [3:0] d, input [3:0] en, output [3:0] y);
  notif1 g0 (y[0], d[0], en[0]);
  notif1 g1 (y[1], d[1], en[1]);
  bufif1 g2 (y[2], d[2], en[2]);
  bufif0 g3 (y[3], d[3], en[3]);
endmodule
