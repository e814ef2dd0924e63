// G5 techmap: the generic OAI4, Y = !((A|B)&(C|D)), onto o22ai_1, every pin a design signal.
module \$_OAI4_ (input A, input B, input C, input D, output Y);
  sky130_fd_sc_hd__o22ai_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .B2(D), .Y(Y));
endmodule
