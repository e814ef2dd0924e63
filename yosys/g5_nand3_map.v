// G5 techmap: generic gates (from `abc -g NAND`) onto sky130_fd_sc_hd__nand3_1 with tied
// inputs. ABC cannot map onto a library of one cell class or without an inverter, so G5
// maps through this generic gate set instead.
// The ties are chosen so that each pin of the cell carries a design signal somewhere: a NAND
// drives B and C (A tied high), an inverter drives A (B and C tied high). A library whose
// nand3_1 function ignores or misstates any pin then fails the proof.
module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(1'b1), .B(A), .C(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .C(1'b1), .Y(Y));
endmodule
