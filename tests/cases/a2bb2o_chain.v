// three sky130_fd_sc_hd__a2bb2o_1 stages through A1_N, with A2_N, B1 and B2 tied low by
// constants, tied low by a conb_1, or free as ports
module a2bb2o_chain_tied (in, out);
  input in;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__a2bb2o_1 u1 (.A1_N(in), .A2_N(1'b0), .B1(1'b0), .B2(1'b0), .X(n1));
  sky130_fd_sc_hd__a2bb2o_1 u2 (.A1_N(n1), .A2_N(1'b0), .B1(1'b0), .B2(1'b0), .X(n2));
  sky130_fd_sc_hd__a2bb2o_1 u3 (.A1_N(n2), .A2_N(1'b0), .B1(1'b0), .B2(1'b0), .X(out));
endmodule

module a2bb2o_chain_tie_cell (in, out);
  input in;
  output out;
  wire n1, n2, low;
  sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(low));
  sky130_fd_sc_hd__a2bb2o_1 u1 (.A1_N(in), .A2_N(low), .B1(low), .B2(low), .X(n1));
  sky130_fd_sc_hd__a2bb2o_1 u2 (.A1_N(n1), .A2_N(low), .B1(low), .B2(low), .X(n2));
  sky130_fd_sc_hd__a2bb2o_1 u3 (.A1_N(n2), .A2_N(low), .B1(low), .B2(low), .X(out));
endmodule

module a2bb2o_chain_free (in, a2_n, b1, b2, out);
  input in, a2_n, b1, b2;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__a2bb2o_1 u1 (.A1_N(in), .A2_N(a2_n), .B1(b1), .B2(b2), .X(n1));
  sky130_fd_sc_hd__a2bb2o_1 u2 (.A1_N(n1), .A2_N(a2_n), .B1(b1), .B2(b2), .X(n2));
  sky130_fd_sc_hd__a2bb2o_1 u3 (.A1_N(n2), .A2_N(a2_n), .B1(b1), .B2(b2), .X(out));
endmodule
