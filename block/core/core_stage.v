// ==============================================================================
// core_stage.v : four-bit dual-rail NCL stage of the core block
// ==============================================================================
// Structural. The flow places it as written and adds only port buffers, tie
// copies, taps and fillers (block/core/config.mk).
//
// The requests ki0..ki11 of the twelve next stages are joined in two levels, as
// a completion tree is built: eight in the ucEMC8_CC, four in the ucTH44, and
// the two results in a ucC2. The stage has no completion detector yet, so ko is
// the joined request taken through the fan-out buffer and two inverters. ZN of
// the EMC gate is left open because nothing here needs the complement.
//
// The hits of four pixels are held in ucHITLAT cells and read out on h0..h3.
// The column read-out clears them with clr once it has taken them in. clr is
// buffered once, because in a column it runs past every pixel's latch.

`timescale 1ns / 1ps

module core_stage (a0_t, a0_f, a1_t, a1_f, a2_t, a2_f, a3_t, a3_f,
                   ki0, ki1, ki2, ki3, ki4, ki5, ki6, ki7, ki8, ki9, ki10, ki11,
                   hit0, hit1, hit2, hit3, clr,
                   y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f, ko, hi, lo,
                   h0, h1, h2, h3);
  input  a0_t, a0_f, a1_t, a1_f, a2_t, a2_f, a3_t, a3_f;
  input  ki0, ki1, ki2, ki3, ki4, ki5, ki6, ki7, ki8, ki9, ki10, ki11;
  input  hit0, hit1, hit2, hit3, clr;
  output y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f, ko, hi, lo;
  output h0, h1, h2, h3;

  wire ki_eight, ki_four, ki, ki_buf, ko_n, clr_buf;
  wire r0_t, r0_f, r1_t, r1_f, r2_t, r2_f, r3_t, r3_f;

  // rail registers
  ucC2 u_reg0_t (.A(a0_t), .B(ki_buf), .Z(r0_t));
  ucC2 u_reg0_f (.A(a0_f), .B(ki_buf), .Z(r0_f));
  ucC2 u_reg1_t (.A(a1_t), .B(ki_buf), .Z(r1_t));
  ucC2 u_reg1_f (.A(a1_f), .B(ki_buf), .Z(r1_f));
  ucC2 u_reg2_t (.A(a2_t), .B(ki_buf), .Z(r2_t));
  ucC2 u_reg2_f (.A(a2_f), .B(ki_buf), .Z(r2_f));
  ucC2 u_reg3_t (.A(a3_t), .B(ki_buf), .Z(r3_t));
  ucC2 u_reg3_f (.A(a3_f), .B(ki_buf), .Z(r3_f));

  // rail drivers
  ucBUF_X2 u_drv0_t (.A(r0_t), .X(y0_t));
  ucBUF_X2 u_drv0_f (.A(r0_f), .X(y0_f));
  ucBUF_X2 u_drv1_t (.A(r1_t), .X(y1_t));
  ucBUF_X2 u_drv1_f (.A(r1_f), .X(y1_f));
  ucBUF_X2 u_drv2_t (.A(r2_t), .X(y2_t));
  ucBUF_X2 u_drv2_f (.A(r2_f), .X(y2_f));
  ucBUF_X2 u_drv3_t (.A(r3_t), .X(y3_t));
  ucBUF_X2 u_drv3_f (.A(r3_f), .X(y3_f));

  // request join
  ucEMC8_CC u_join8 (.I1(ki0), .I2(ki1), .I3(ki2), .I4(ki3), .I5(ki4), .I6(ki5),
                     .I7(ki6), .I8(ki7), .Z(ki_eight), .ZN());
  ucTH44    u_join4 (.A(ki8), .B(ki9), .C(ki10), .D(ki11), .Z(ki_four));
  ucC2      u_join  (.A(ki_eight), .B(ki_four), .Z(ki));

  // fan-out and ko
  ucBUF_X2 u_ki   (.A(ki),     .X(ki_buf));
  ucINV_X1 u_ko_n (.A(ki_buf), .Y(ko_n));
  ucINV_X1 u_ko   (.A(ko_n),   .Y(ko));

  // fixed levels
  ucTIEHI  u_hi (.Y(hi));
  ucTIELO  u_lo (.Y(lo));

  // pixel hit latches
  ucBUF_X2 u_clr  (.A(clr),  .X(clr_buf));
  ucHITLAT u_hit0 (.HIT(hit0), .RST(clr_buf), .Q(h0));
  ucHITLAT u_hit1 (.HIT(hit1), .RST(clr_buf), .Q(h1));
  ucHITLAT u_hit2 (.HIT(hit2), .RST(clr_buf), .Q(h2));
  ucHITLAT u_hit3 (.HIT(hit3), .RST(clr_buf), .Q(h3));
endmodule
