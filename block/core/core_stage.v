// core_stage: the core block, a four-bit dual-rail NCL pipeline stage in the
// core cells of ucslice. Structural: the flow places it as written and adds
// only port buffers, tie copies, taps and fillers (block/core/config.mk).
//
// Ports
//   aN_t, aN_f   input bit N, dual-rail (DATA: one rail high; NULL: both low)
//   ki0..ki3     requests for data from the four next stages (high asks for DATA)
//   yN_t, yN_f   output bit N, dual-rail
//   ko           request for data to the previous stage
//   hi, lo       fixed levels for the neighbouring stage's unused gate inputs
//
// The four requests meet in a ucTH44, so the stage asks for DATA or NULL only
// when every next stage does. Each rail is registered by a ucC2 with the
// buffered request and driven out by a ucBUF_X2. The stage's completion
// detector joins this netlist as its gates are drawn; until then ko is the
// joined request taken through the buffer that drives the registers and the
// two inverters that will drive ko.
module core_stage (a0_t, a0_f, a1_t, a1_f, a2_t, a2_f, a3_t, a3_f, ki0, ki1, ki2, ki3,
                   y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f, ko, hi, lo);
  input  a0_t, a0_f, a1_t, a1_f, a2_t, a2_f, a3_t, a3_f, ki0, ki1, ki2, ki3;
  output y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f, ko, hi, lo;

  wire ki, ki_buf, ko_n;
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

  // request: the four joined, a fan-out buffer, and the inverters of ko
  ucTH44   u_join (.A(ki0), .B(ki1), .C(ki2), .D(ki3), .Z(ki));
  ucBUF_X2 u_ki   (.A(ki),     .X(ki_buf));
  ucINV_X1 u_ko_n (.A(ki_buf), .Y(ko_n));
  ucINV_X1 u_ko   (.A(ko_n),   .Y(ko));

  // fixed levels
  ucTIEHI  u_hi (.Y(hi));
  ucTIELO  u_lo (.Y(lo));
endmodule
