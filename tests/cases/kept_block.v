// ==============================================================================
// kept_block.v : small netlist for the kept check
// ==============================================================================
// Two registers of a bit, their completion in an EMC gate and the ties. u_lo
// drives the port lo and B of u_or, so the flow's tie repair gives each its own
// new tie.

`timescale 1ns / 1ps

module kept_block (a, req, q, done, hi, lo);
  input  [1:0] a;
  input        req;
  output [1:0] q;
  output       done, hi, lo;

  wire any;

  /* registers */
  ucC2      u_reg0 (.A(a[0]), .B(req), .Z(q[0]));
  ucC2      u_reg1 (.A(a[1]), .B(req), .Z(q[1]));

  // completion
  ucTH12    u_or   (.A(q[0]), .B(lo), .Z(any));
  ucEMC8_SA u_done (.I1(any), .I2(q[1]), .I3(any), .I4(any),
                    .I5(any), .I6(any), .I7(any), .I8(any), .Z(done), .ZN());

  // fixed levels
  ucTIEHI   u_hi   (.Y(hi));
  ucTIELO   u_lo   (.Y(lo));
endmodule
